v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input transconductor} 0 -260 0 0 0.6 0.6 {}
C {iopin.sym} 20 -60 0 0 {name=p1 lab=inp}
C {iopin.sym} 20 -40 0 0 {name=p2 lab=inn}
C {iopin.sym} 20 -20 0 0 {name=p3 lab=outp}
C {iopin.sym} 20 0 0 0 {name=p4 lab=outn}
C {iopin.sym} 20 20 0 0 {name=p5 lab=ib}
C {iopin.sym} 20 40 0 0 {name=p6 lab=vdd}
C {iopin.sym} 20 60 0 0 {name=p7 lab=vss}
T {bias} 200 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MB0 l=0.5u w=0.66u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.2244p ad=0.1122p ps=2.68u pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 220 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 260 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l4 lab=vss}
T {master, two of the gyrator's 0.33u/0.5u fingers, 1:1 to each input device.
ib is 6/20 of the centre DAC current, 1.05 times the gyrator's current per finger} 290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 120 0 0 {name=MB1 l=0.5u w=0.66u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.2244p ad=0.1122p ps=2.68u pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 90 0 1 {name=l5 lab=nbp}
C {lab_pin.sym} 220 120 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 260 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 260 120 0 1 {name=l8 lab=vss}
T {copy of the input device current} 290 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 240 0 0 {name=MB2 l=1u w=6.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.28p ad=2.28p ps=14.1u pd=14.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 270 0 1 {name=l9 lab=nbp}
C {lab_pin.sym} 220 240 0 0 {name=l10 lab=nbp}
C {lab_pin.sym} 260 210 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 260 240 0 1 {name=l12 lab=vdd}
T {PMOS return master, 1:1 to each return, L=1u for a low drain conductance on the resonator node} 290 220 0 0 0.2 0.2 {}
T {input pair and current returns} 600 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=Cp model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 500 30 0 0 {name=l14 lab=gp}
C {sg13g2_pr/cap_cmim.sym} 500 120 0 0 {name=Cn model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 500 90 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 500 150 0 0 {name=l16 lab=gn}
T {0.2 pF, so the 100 ohm source is not loaded} 420 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=Rp w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=gp}
C {lab_pin.sym} 400 30 0 0 {name=l18 lab=ib}
C {sg13g2_pr/rppd.sym} 400 120 0 0 {name=Rn w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 90 0 0 {name=l19 lab=gn}
C {lab_pin.sym} 400 150 0 0 {name=l20 lab=ib}
T {100k, input corner at 8 MHz} 320 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MP l=0.5u w=0.66u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.2244p ad=0.1122p ps=2.68u pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -30 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 680 0 0 0 {name=l22 lab=gp}
C {lab_pin.sym} 720 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l24 lab=vss}
T {two gyrator fingers at about its current per finger, so their gm follows the gyrator's over corners
and the trimmed gain does not follow the centre code. Two fingers give 101 uS at tt and centre code 22
(the earlier 2u/2u pair gave 117 uS), for a trimmed peak gain of 1.4 dB. The pair's a3/a1 is -0.05 to -0.16 /V^2 (differential gate volts),
so with its drains held its own IM3 is near -70 dBc or lower at 50 mV per tone} 750 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=MN l=0.5u w=0.66u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.2244p ad=0.1122p ps=2.68u pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 90 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 680 120 0 0 {name=l26 lab=gn}
C {lab_pin.sym} 720 150 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 720 120 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MSp l=1u w=6.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.28p ad=2.28p ps=14.1u pd=14.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 30 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 980 0 0 0 {name=l30 lab=nbp}
C {lab_pin.sym} 1020 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l32 lab=vdd}
T {returns the drain current, so the resonator common-mode cell only trims the difference} 1050 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 120 0 0 {name=MSn l=1u w=6.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.28p ad=2.28p ps=14.1u pd=14.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 150 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 980 120 0 0 {name=l34 lab=nbp}
C {lab_pin.sym} 1020 90 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1020 120 0 1 {name=l36 lab=vdd}
T {wire loads, estimated} 600 260 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 600 360 0 0 {name=Cw1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 600 330 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 600 390 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 360 0 0 {name=Cw2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 700 330 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 700 390 0 0 {name=l40 lab=vss}
