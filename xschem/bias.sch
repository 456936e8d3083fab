v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias} -1600 -820 0 0 0.5 0.5 {}
T {start-up} -1240 -560 0 0 0.3 0.3 {}
T {beta multiplier} -440 -560 0 0 0.3 0.3 {}
T {cascode bias} 360 -560 0 0 0.3 0.3 {}
T {outputs} 760 -560 0 0 0.3 0.3 {}
T {estimated wire loads} -1240 480 0 0 0.3 0.3 {}
T {Each MOS overrides the kit format to pass as, ad, ps and pd.
The values use the diffusion lengths of the kit PCell (0.34 um outer, 0.38 um shared).} -1600 -760 0 0 0.2 0.2 {}
C {iopin.sym} -1560 -740 0 0 {name=p1 lab=ibf}
C {iopin.sym} -1560 -710 0 0 {name=p1q lab=ibq}
C {iopin.sym} -1560 -620 0 0 {name=p3 lab=ibuf}
C {iopin.sym} -1560 -590 0 0 {name=p3d lab=ibufd}
C {iopin.sym} -1560 -560 0 0 {name=p4 lab=vdd}
C {iopin.sym} -1560 -530 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -400 0 0 {name=Mpullup
l=20u
w=0.15u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {weak pull-up, 0.2 to 0.5 uA} -1090 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} -1180 -430 0 1 {name=p6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1220 -400 0 0 {name=p7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1180 -370 0 1 {name=p8 sig_type=std_logic lab=startup}
C {lab_pin.sym} -1180 -400 0 1 {name=p9 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 0 0 0 {name=Msense
l=1u
w=1.25u
ng=1
m=1
as=0.425p
ad=0.425p
ps=3.18u
pd=3.18u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {as M1, so it outruns the pull-up
at every corner once the loop runs} -1090 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -1180 -30 0 1 {name=p10 sig_type=std_logic lab=startup}
C {lab_pin.sym} -1220 0 0 0 {name=p11 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -1180 30 0 1 {name=p12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1180 0 0 1 {name=p13 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -200 0 0 {name=Mstart
l=1u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {pulls pgate down while ngate is low} -690 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} -780 -230 0 1 {name=p14 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -820 -200 0 0 {name=p15 sig_type=std_logic lab=startup}
C {lab_pin.sym} -780 -170 0 1 {name=p16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 -200 0 1 {name=p17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=M3
l=4u
w=32u
ng=4
m=1
as=8.48p
ad=6.08p
ps=50.12u
pd=33.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {PMOS unit, low overdrive leaves
room for the cascode at 1.08 V} -290 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -430 0 1 {name=p18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -400 0 0 {name=p19 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -380 -370 0 1 {name=p20 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -380 -400 0 1 {name=p21 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -200 0 0 {name=Mcas
l=2u
w=10u
ng=4
m=1
as=2.65p
ad=1.9p
ps=17.12u
pd=11.52u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {holds the M2 drain still. Without it DIBL of M2
moves the current by 10% from 1.08 to 1.32 V} -290 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -230 0 1 {name=p22 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -420 -200 0 0 {name=p23 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} -380 -170 0 1 {name=p24 sig_type=std_logic lab=cascode_source}
C {lab_pin.sym} -380 -200 0 1 {name=p25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=M2
l=1u
w=5u
ng=4
m=1
as=1.325p
ad=0.95p
ps=9.62u
pd=6.52u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {four fingers of M1 (1:4)} -290 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -30 0 1 {name=p26 sig_type=std_logic lab=cascode_source}
C {lab_pin.sym} -420 0 0 0 {name=p27 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -380 30 0 1 {name=p28 sig_type=std_logic lab=degeneration}
C {lab_pin.sym} -380 0 0 1 {name=p29 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -380 130 0 0 {name=R1
w=1u
l=36.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {10 uA at tt, gm of M1 is 0.84 to 0.88 / (R1 + R1s).
9.50 kohm, lengthened as R1s was cut so that the sum stays 10.2 kohm
and the current at tt moves by under 0.4 %} -290 150 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 100 0 1 {name=p30 sig_type=std_logic lab=degeneration}
C {lab_pin.sym} -380 160 0 1 {name=p31 sig_type=std_logic lab=rmid}
C {sg13g2_pr/rsil.sym} -380 260 0 0 {name=R1s
w=0.5u
l=51u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
T {0.70 kohm of rsil, 7 % of the degeneration. Its +3100 ppm/K sets the current's rise hot.
At ss the centre falls most at 1.08 V and 70 C, so the share is cut until that point
and 1.08 V at 0 C read alike with the codes held (-3.4 % each)} -290 280 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 230 0 1 {name=p30s sig_type=std_logic lab=rmid}
C {lab_pin.sym} -380 290 0 1 {name=p31s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M4
l=4u
w=32u
ng=4
m=1
as=8.48p
ad=6.08p
ps=50.12u
pd=33.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {PMOS unit} 110 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 1 {name=p32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=p33 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -370 0 1 {name=p34 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 -400 0 1 {name=p35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=1u
w=1.25u
ng=1
m=1
as=0.425p
ad=0.425p
ps=3.18u
pd=3.18u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {8 uA/um at L = 1 um, the density and
length of the resonator NMOS} 110 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=p36 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -20 0 0 0 {name=p37 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 30 0 1 {name=p38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=Mcasbias
l=4u
w=32u
ng=4
m=1
as=8.48p
ad=6.08p
ps=50.12u
pd=33.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {PMOS unit} 510 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -430 0 1 {name=p40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=p41 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 420 -370 0 1 {name=p42 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 420 -400 0 1 {name=p43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mshift
l=1u
w=0.8u
ng=1
m=1
as=0.272p
ad=0.272p
ps=2.28u
pd=2.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {narrow diode sets about 0.2 V across M2
and leaves Mcas in saturation at 1.08 V} 510 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=p44 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 380 0 0 0 {name=p45 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 420 30 0 1 {name=p46 sig_type=std_logic lab=shift}
C {lab_pin.sym} 420 0 0 1 {name=p47 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 420 130 0 0 {name=R2
w=1u
l=39.8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {copy of R1, so the cascode gate
follows the drop on R1} 510 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 100 0 1 {name=p48 sig_type=std_logic lab=shift}
C {lab_pin.sym} 420 160 0 1 {name=p49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=Mibf
l=4u
w=32u
ng=4
m=1
as=8.48p
ad=6.08p
ps=50.12u
pd=33.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {plain long L for every output: a cascode
needs two saturation voltages, more than the
0.3 V left at 1.08 V with the pin at vdd - 0.3 V} 760 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -430 0 1 {name=p50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=p51 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 820 -370 0 1 {name=p52 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 820 -400 0 1 {name=p53 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=Mibuf
l=4u
w=32u
ng=4
m=1
as=8.48p
ad=6.08p
ps=50.12u
pd=33.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1620 -430 0 1 {name=p58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -400 0 0 {name=p59 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1620 -370 0 1 {name=p60 sig_type=std_logic lab=ibuf}
C {lab_pin.sym} 1620 -400 0 1 {name=p61 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} -1200 400 0 0 {name=Cw1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -1200 370 0 1 {name=p62 sig_type=std_logic lab=startup}
C {lab_pin.sym} -1200 430 0 1 {name=p63 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1000 400 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -1000 370 0 1 {name=p64 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -1000 430 0 1 {name=p65 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -800 400 0 0 {name=Cw3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -800 370 0 1 {name=p66 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -800 430 0 1 {name=p67 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -600 400 0 0 {name=Cw4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -600 370 0 1 {name=p68 sig_type=std_logic lab=degeneration}
C {lab_pin.sym} -600 430 0 1 {name=p69 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -400 400 0 0 {name=Cw5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -400 370 0 1 {name=p70 sig_type=std_logic lab=cascode_source}
C {lab_pin.sym} -400 430 0 1 {name=p71 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 400 0 0 {name=Cw6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -200 370 0 1 {name=p72 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} -200 430 0 1 {name=p73 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=Cw7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=p74 sig_type=std_logic lab=shift}
C {lab_pin.sym} 0 430 0 1 {name=p75 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=Cw8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=p76 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 200 430 0 1 {name=p77 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=Cw10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=p80 sig_type=std_logic lab=ibuf}
C {lab_pin.sym} 600 430 0 1 {name=p81 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=Mibq
l=4u
w=48u
ng=6
m=1
as=11.52p
ad=9.12p
ps=66.88u
pd=50.28u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2020 -430 0 1 {name=p900 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -400 0 0 {name=p901 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2020 -370 0 1 {name=p902 sig_type=std_logic lab=ibq}
C {lab_pin.sym} 2020 -400 0 1 {name=p903 sig_type=std_logic lab=vdd}
T {1.5 units: fixed part of the Q DAC reference} 2050 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -400 0 0 {name=Mibufd
l=4u
w=32u
ng=4
m=1
as=8.48p
ad=6.08p
ps=50.12u
pd=33.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2820 -430 0 1 {name=p920 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 -400 0 0 {name=p921 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2820 -370 0 1 {name=p922 sig_type=std_logic lab=ibufd}
C {lab_pin.sym} 2820 -400 0 1 {name=p923 sig_type=std_logic lab=vdd}
T {for the buffer dummy on A} 2850 -300 0 0 0.2 0.2 {}
