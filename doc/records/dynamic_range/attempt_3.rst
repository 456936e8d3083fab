Dynamic range, attempt 3: cascoded self and cross NMOS, and the analysis
========================================================================

Extracted core with a cascode on every self and cross NMOS finger (scratch copy, dr bench at tt):
23.5 dB, since the cascode sat near saturation and the loss rise grew to 5.73 uS. Scaling every
element of the core and gm_in by two gave 28.1 dB at 6.19 mW, +3.0 dB per doubling, so 38 dB needs
about 19 times the resonator, near 50 mW. An ideal noiseless common-mode conductance in place of the
self and cross pairs (schematic what-if, tt) gave about 34 dB at about 2.6 mW. A real common-mode
structure needs a conductance above the gyrator gm, from devices of about the gyrator's current and
noise, which at 4 mW leaves an estimated 31 to 33 dB. The row is out of reach within the power row.
