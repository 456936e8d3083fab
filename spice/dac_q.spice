* Q current DAC

.subckt dac_q iref b0 b1 b2 b3 b4 outa outb vdd vss

* Reference
* The iref pin doubles as the cascode bias. 3.6 kohm of rppd holds the reference in saturation at 32 uA
* and keeps the pin near 0.7 V at 63.5 uA (ss, 0 C), inside the output window of dac_f.
xr1 iref vbn vss rppd w=0.5u l=6.75u b=0
* 42 fingers of the unit cascode
xm1 vbn iref reference_mid vss sg13_lv_nmos w=168u l=1u ng=42 as=33.5p ad=31.92p ps=195.3u pd=184u
* 42 fingers of the unit device, so each unit carries iref / 42. At 32 fingers the loss left at Q code 31
* read 0.0007 at centre code 0 at ff, 1.32 V, 0 C (loss ledger), under the stability edge.
xm2 reference_mid vbn vss vss sg13_lv_nmos w=84u l=8u ng=42 as=16.75p ad=15.96p ps=106u pd=99.96u

* Base, 4 units always on
* The cross pairs' excess loss is set by finger count, so the base only trims the loss left at code 0
xbase00 psum vdd vbn iref vdd vss idac_unit
xbase01 psum vdd vbn iref vdd vss idac_unit
xbase02 psum vdd vbn iref vdd vss idac_unit
xbase03 psum vdd vbn iref vdd vss idac_unit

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

* Output mirror
* master of 20 fingers of 10u x 5u, outputs of 10 fingers, so each output carries half the sum
xm3 psum psum vdd vdd sg13_lv_pmos w=200u l=5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
xm4 outa psum vdd vdd sg13_lv_pmos w=100u l=5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xm5 outb psum vdd vdd sg13_lv_pmos w=100u l=5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* Wire loads
xc1 psum vss cparasitic c=20f
xc2 vbn vss cparasitic c=15f
xc3 iref vss cparasitic c=15f
xc4 outa vss cparasitic c=10f
xc5 outb vss cparasitic c=10f

.ends dac_q
