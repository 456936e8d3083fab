Dynamic range, attempt 1: first cut
===================================

Schematic, tt, sign-off run of the first cut: 21.3 dB against 38 dB. The passband noise was
1.12 mV rms, IM3 reached -40 dBc at about 18 mV per tone, and the raw Q in the macro was near 3,
so the Q cell cancelled about 90 % of the loss. The design failures of that cut are in
``doc/failures.rst``.
