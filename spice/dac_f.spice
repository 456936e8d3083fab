* Centre-frequency current DAC

.subckt dac_f iref b0 b1 b2 b3 b4 b5 out outq outgm outgmdummy vdd vss

* Reference
* The iref pin doubles as the cascode bias. The 0.15 V drop on 15 kohm of rppd holds the reference device
* about 55 mV above its saturation voltage at every corner.
xr1 iref vbn vss rppd w=0.5u l=29u b=0
* 13 fingers of the unit cascode
xm1 vbn iref reference_mid vss sg13_lv_nmos w=52u l=1u ng=13 as=11.27p ad=9.89p ps=66.6u pd=56.3u
* 13 fingers of the unit device, so 10 uA gives 0.769 uA per unit
xm2 reference_mid vbn vss vss sg13_lv_nmos w=26u l=8u ng=13 as=5.65p ad=4.95p ps=35.8u pd=31.1u

* Base, 38 units always on, for 29.5 uA at code 0 and 78 uA at code 63. The earlier 60 units of 0.556 uA left
* code 0 up to 0.75 % above 400 MHz at ff, 1.32 V, 0 C over 20 samples, and code 63 down to 1.9 % below it at
* ss, 1.08 V, 70 C. Code 0 now reads -2.3 % at most there, and code 63 +0.9 % at least, since at ss and 70 C the
* core's masters run out of range at the top codes and more current buys little centre. The first step is 1.3 %.
xbase00 psum vdd vbn iref vdd vss idac_unit
xbase01 psum vdd vbn iref vdd vss idac_unit
xbase02 psum vdd vbn iref vdd vss idac_unit
xbase03 psum vdd vbn iref vdd vss idac_unit
xbase04 psum vdd vbn iref vdd vss idac_unit
xbase05 psum vdd vbn iref vdd vss idac_unit
xbase06 psum vdd vbn iref vdd vss idac_unit
xbase07 psum vdd vbn iref vdd vss idac_unit
xbase08 psum vdd vbn iref vdd vss idac_unit
xbase09 psum vdd vbn iref vdd vss idac_unit
xbase10 psum vdd vbn iref vdd vss idac_unit
xbase11 psum vdd vbn iref vdd vss idac_unit
xbase12 psum vdd vbn iref vdd vss idac_unit
xbase13 psum vdd vbn iref vdd vss idac_unit
xbase14 psum vdd vbn iref vdd vss idac_unit
xbase15 psum vdd vbn iref vdd vss idac_unit
xbase16 psum vdd vbn iref vdd vss idac_unit
xbase17 psum vdd vbn iref vdd vss idac_unit
xbase18 psum vdd vbn iref vdd vss idac_unit
xbase19 psum vdd vbn iref vdd vss idac_unit
xbase20 psum vdd vbn iref vdd vss idac_unit
xbase21 psum vdd vbn iref vdd vss idac_unit
xbase22 psum vdd vbn iref vdd vss idac_unit
xbase23 psum vdd vbn iref vdd vss idac_unit
xbase24 psum vdd vbn iref vdd vss idac_unit
xbase25 psum vdd vbn iref vdd vss idac_unit
xbase26 psum vdd vbn iref vdd vss idac_unit
xbase27 psum vdd vbn iref vdd vss idac_unit
xbase28 psum vdd vbn iref vdd vss idac_unit
xbase29 psum vdd vbn iref vdd vss idac_unit
xbase30 psum vdd vbn iref vdd vss idac_unit
xbase31 psum vdd vbn iref vdd vss idac_unit
xbase32 psum vdd vbn iref vdd vss idac_unit
xbase33 psum vdd vbn iref vdd vss idac_unit
xbase34 psum vdd vbn iref vdd vss idac_unit
xbase35 psum vdd vbn iref vdd vss idac_unit
xbase36 psum vdd vbn iref vdd vss idac_unit
xbase37 psum vdd vbn iref vdd vss idac_unit

* Bit 0, 1 unit
xbit0_00 psum b0 vbn iref vdd vss idac_unit

* Bit 1, 2 units
xbit1_00 psum b1 vbn iref vdd vss idac_unit
xbit1_01 psum b1 vbn iref vdd vss idac_unit

* Bit 2, 4 units
xbit2_00 psum b2 vbn iref vdd vss idac_unit
xbit2_01 psum b2 vbn iref vdd vss idac_unit
xbit2_02 psum b2 vbn iref vdd vss idac_unit
xbit2_03 psum b2 vbn iref vdd vss idac_unit

* Bit 3, 8 units
xbit3_00 psum b3 vbn iref vdd vss idac_unit
xbit3_01 psum b3 vbn iref vdd vss idac_unit
xbit3_02 psum b3 vbn iref vdd vss idac_unit
xbit3_03 psum b3 vbn iref vdd vss idac_unit
xbit3_04 psum b3 vbn iref vdd vss idac_unit
xbit3_05 psum b3 vbn iref vdd vss idac_unit
xbit3_06 psum b3 vbn iref vdd vss idac_unit
xbit3_07 psum b3 vbn iref vdd vss idac_unit

* Bit 4, 16 units
xbit4_00 psum b4 vbn iref vdd vss idac_unit
xbit4_01 psum b4 vbn iref vdd vss idac_unit
xbit4_02 psum b4 vbn iref vdd vss idac_unit
xbit4_03 psum b4 vbn iref vdd vss idac_unit
xbit4_04 psum b4 vbn iref vdd vss idac_unit
xbit4_05 psum b4 vbn iref vdd vss idac_unit
xbit4_06 psum b4 vbn iref vdd vss idac_unit
xbit4_07 psum b4 vbn iref vdd vss idac_unit
xbit4_08 psum b4 vbn iref vdd vss idac_unit
xbit4_09 psum b4 vbn iref vdd vss idac_unit
xbit4_10 psum b4 vbn iref vdd vss idac_unit
xbit4_11 psum b4 vbn iref vdd vss idac_unit
xbit4_12 psum b4 vbn iref vdd vss idac_unit
xbit4_13 psum b4 vbn iref vdd vss idac_unit
xbit4_14 psum b4 vbn iref vdd vss idac_unit
xbit4_15 psum b4 vbn iref vdd vss idac_unit

* Bit 5, 32 units
xbit5_00 psum b5 vbn iref vdd vss idac_unit
xbit5_01 psum b5 vbn iref vdd vss idac_unit
xbit5_02 psum b5 vbn iref vdd vss idac_unit
xbit5_03 psum b5 vbn iref vdd vss idac_unit
xbit5_04 psum b5 vbn iref vdd vss idac_unit
xbit5_05 psum b5 vbn iref vdd vss idac_unit
xbit5_06 psum b5 vbn iref vdd vss idac_unit
xbit5_07 psum b5 vbn iref vdd vss idac_unit
xbit5_08 psum b5 vbn iref vdd vss idac_unit
xbit5_09 psum b5 vbn iref vdd vss idac_unit
xbit5_10 psum b5 vbn iref vdd vss idac_unit
xbit5_11 psum b5 vbn iref vdd vss idac_unit
xbit5_12 psum b5 vbn iref vdd vss idac_unit
xbit5_13 psum b5 vbn iref vdd vss idac_unit
xbit5_14 psum b5 vbn iref vdd vss idac_unit
xbit5_15 psum b5 vbn iref vdd vss idac_unit
xbit5_16 psum b5 vbn iref vdd vss idac_unit
xbit5_17 psum b5 vbn iref vdd vss idac_unit
xbit5_18 psum b5 vbn iref vdd vss idac_unit
xbit5_19 psum b5 vbn iref vdd vss idac_unit
xbit5_20 psum b5 vbn iref vdd vss idac_unit
xbit5_21 psum b5 vbn iref vdd vss idac_unit
xbit5_22 psum b5 vbn iref vdd vss idac_unit
xbit5_23 psum b5 vbn iref vdd vss idac_unit
xbit5_24 psum b5 vbn iref vdd vss idac_unit
xbit5_25 psum b5 vbn iref vdd vss idac_unit
xbit5_26 psum b5 vbn iref vdd vss idac_unit
xbit5_27 psum b5 vbn iref vdd vss idac_unit
xbit5_28 psum b5 vbn iref vdd vss idac_unit
xbit5_29 psum b5 vbn iref vdd vss idac_unit
xbit5_30 psum b5 vbn iref vdd vss idac_unit
xbit5_31 psum b5 vbn iref vdd vss idac_unit

* Output mirror
* Every PMOS is 20 fingers of 10u x 5u. The length holds each output within 1% from 0.3 V to vdd - 0.35 V
* at 1.08 V, and the 1000 um2 area holds out against outq to a sigma of 0.2%.
xm3 psum psum vdd vdd sg13_lv_pmos w=200u l=5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
xm4 out psum vdd vdd sg13_lv_pmos w=200u l=5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
xm6 outq psum vdd vdd sg13_lv_pmos w=200u l=5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
* 6 fingers each for gm_in and its dummy, 6/20 of the DAC current. On gm_in's two-finger master that is 1.05 times
* the gyrator's current per finger, and its pair's gm sets the trimmed gain near where the constant-gm bias had it.
xm7 outgm psum vdd vdd sg13_lv_pmos w=60u l=5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xm8 outgmdummy psum vdd vdd sg13_lv_pmos w=60u l=5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* Wire loads
xc1 psum vss cparasitic c=40f
xc2 vbn vss cparasitic c=30f
xc3 iref vss cparasitic c=30f
xc4 out vss cparasitic c=10f
xc6 outq vss cparasitic c=10f
xc7 outgm vss cparasitic c=10f
xc8 outgmdummy vss cparasitic c=10f

.ends dac_f
