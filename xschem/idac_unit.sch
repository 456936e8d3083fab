v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Series switch under the cascode. The codes are static, so a steering pair would only add a local inverter
and draw the current of every unit that is off. The switch source sits near vss, which gives it full gate drive
at every corner, and the cascode keeps the switch out of the output impedance.} -320 -330 0 0 0.3 0.3 {}
T {cascode, W/L = 4 for a low gate-source voltage, so the dac_q reference pin stays near 0.7 V at 2 uA} 120 -150 0 0 0.25 0.25 {}
T {switch, minimum length, under 5 mV drop at 2 uA} 120 -30 0 0 0.25 0.25 {}
T {unit, 2u x 8u for 1.4% current mismatch at 0.5 uA and 0.2 V saturation voltage at 2 uA} 120 80 0 0 0.25 0.25 {}
T {vdd is unused with a series switch} -320 240 0 0 0.25 0.25 {}
C {iopin.sym} -280 -220 0 0 {name=p1 lab=out}
C {iopin.sym} -280 -190 0 0 {name=p2 lab=sel}
C {iopin.sym} -280 -160 0 0 {name=p3 lab=vbn}
C {iopin.sym} -280 -130 0 0 {name=p4 lab=vbc}
C {iopin.sym} -280 -100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -280 -70 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=M1
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=out}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=vbc}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=cascode_source}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=cascode_source}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=sel}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=unit_drain}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M3
l=8u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 90 0 1 {name=l9 lab=unit_drain}
C {lab_pin.sym} -20 120 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 20 150 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l12 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 -220 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 -250 0 1 {name=l13 lab=out}
C {lab_pin.sym} 400 -190 0 1 {name=l14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 -220 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 480 -250 0 1 {name=l15 lab=sel}
C {lab_pin.sym} 480 -190 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 -220 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 560 -250 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} 560 -190 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 -220 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 640 -250 0 1 {name=l19 lab=vbc}
C {lab_pin.sym} 640 -190 0 1 {name=l20 lab=vss}
