Dynamic range, attempt 2: second cut
====================================

Extracted core, sign-off run of the second cut: 24.1 dB (ff) to 25.6 dB (ss) at 27 C and 24.4 dB at
ff and 70 C, against 38 dB. Noise 1.03 to 1.13 mV rms over the trimmed band, 56 % of it from the
self and cross pairs. Resonator A's loss rose by 4.94 uS from 20 to 172 mV on the nodes, 4.34 uS of
it from the self and cross pairs' drain conductance following their mean current.
