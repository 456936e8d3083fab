v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} 0 -260 0 0 0.6 0.6 {}
C {iopin.sym} 20 -60 0 0 {name=p1 lab=inp}
C {iopin.sym} 20 -40 0 0 {name=p2 lab=inn}
C {iopin.sym} 20 -20 0 0 {name=p3 lab=outp}
C {iopin.sym} 20 0 0 0 {name=p4 lab=outn}
C {iopin.sym} 20 20 0 0 {name=p5 lab=ib}
C {iopin.sym} 20 40 0 0 {name=p6 lab=vdd}
C {iopin.sym} 20 60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MB0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 220 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 260 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l4 lab=vss}
T {sink master, 1:10} 290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=Cp model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 500 30 0 0 {name=l6 lab=gp}
C {sg13g2_pr/cap_cmim.sym} 500 120 0 0 {name=Cn model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 500 90 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 500 150 0 0 {name=l8 lab=gn}
T {0.2 pF, ten times the bootstrapped gate load} 420 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=Rp w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=gp}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=vdd}
C {sg13g2_pr/rppd.sym} 400 120 0 0 {name=Rn w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 90 0 0 {name=l11 lab=gn}
C {lab_pin.sym} 400 150 0 0 {name=l12 lab=vdd}
T {gates held at vdd, so the output sits one VGS below it} 320 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MFp l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X as=4.4p ad=3.8p ps=28.4u pd=23.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=gp}
C {lab_pin.sym} 720 30 0 1 {name=l15 lab=outp}
C {lab_pin.sym} 720 0 0 1 {name=l16 lab=vss}
T {gm near 1.3 mS at 100 uA puts the output pole near 1 GHz with 200 fF} 750 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=MFn l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X as=4.4p ad=3.8p ps=28.4u pd=23.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 90 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 680 120 0 0 {name=l18 lab=gn}
C {lab_pin.sym} 720 150 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 720 120 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MSp l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=1.9p ps=22.7u pd=11.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vss}
T {100 uA sink, so the real and dummy buffers stay inside the power row} 1050 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 120 0 0 {name=MSn l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=1.9p ps=22.7u pd=11.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 90 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 980 120 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 1020 150 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 120 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 360 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 330 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 600 390 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 360 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 330 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 700 390 0 0 {name=l32 lab=vss}
T {wire loads to the pads, estimated} 600 260 0 0 0.4 0.4 {}
