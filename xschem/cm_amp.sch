v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode error amplifier} 0 -260 0 0 0.6 0.6 {}
C {iopin.sym} 20 -60 0 0 {name=p1 lab=inp}
C {iopin.sym} 20 -40 0 0 {name=p2 lab=inn}
C {iopin.sym} 20 -20 0 0 {name=p3 lab=out}
C {iopin.sym} 20 0 0 0 {name=p4 lab=ib}
C {iopin.sym} 20 20 0 0 {name=p5 lab=vdd}
C {iopin.sym} 20 40 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=M0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 220 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 260 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l4 lab=vss}
T {tail master} 290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 120 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 90 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 220 120 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 260 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 260 120 0 0 {name=l8 lab=vss}
T {tail} 290 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=d1}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {2u/1u: gm low enough that the port loop crosses under 1 MHz at ff} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=d2}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M3 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 170 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 620 230 0 0 {name=l19 lab=d1}
C {lab_pin.sym} 620 200 0 0 {name=l20 lab=vdd}
T {diode loads keep the gain low, so the loop needs no capacitor; 6u/1u keeps the input pair out of triode at ss, 1.08 V, 70 C} 650 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M4 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 170 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l22 lab=d2}
C {lab_pin.sym} 920 230 0 0 {name=l23 lab=d2}
C {lab_pin.sym} 920 200 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M6 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l26 lab=d1}
C {lab_pin.sym} 1220 230 0 0 {name=l27 lab=out}
C {lab_pin.sym} 1220 200 0 0 {name=l28 lab=vdd}
T {1:1 copy of the inp side} 1250 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M7 l=0.5u w=0.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.112p ad=0.112p ps=1.34u pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -30 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l30 lab=out}
C {lab_pin.sym} 1220 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l32 lab=vss}
T {one finger of the self and cross NMOS, so the loop output is their master} 1250 -20 0 0 0.2 0.2 {}
