v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Floating class-AB active inductor} 0 -260 0 0 0.6 0.6 {}
C {iopin.sym} 20 -60 0 0 {name=p1 lab=p}
C {iopin.sym} 20 -40 0 0 {name=p2 lab=n}
C {iopin.sym} 20 -100 0 0 {name=p7 lab=p2}
C {iopin.sym} 20 -80 0 0 {name=p8 lab=n2}
C {iopin.sym} 20 -20 0 0 {name=p3 lab=vgn}
C {iopin.sym} 20 0 0 0 {name=p4 lab=vgp}
C {iopin.sym} 20 60 0 0 {name=p9 lab=vqn}
C {iopin.sym} 20 80 0 0 {name=p10 lab=vqp}
C {iopin.sym} 20 100 0 0 {name=p11 lab=vref}
C {iopin.sym} 20 120 0 0 {name=p12 lab=icm1}
C {iopin.sym} 20 140 0 0 {name=p13 lab=icm2}
C {iopin.sym} 20 20 0 0 {name=p5 lab=vdd}
C {iopin.sym} 20 40 0 0 {name=p6 lab=vss}
T {Every gm device is built from one finger (NMOS 0.33u, PMOS 1.41u, both L=0.5u, about 7 uA at centre code 32),
so the masters, the gyrator, the self and cross pairs and the common-mode amplifier outputs scale by finger count.
L=0.5u puts centre code 32 near 400 MHz on the extracted core
and no added capacitor. The finger widths put each device where its a3 crosses zero at 6 uA.} 0 -200 0 0 0.3 0.3 {}
T {gyrator, Gm1 from port 1 (p, n) to port 2 (p2, n2)} 600 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 500 0 0 0 {name=R1np w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l25 lab=g1np}
C {lab_pin.sym} 500 30 0 0 {name=l26 lab=vgn}
T {250k, with the coupling capacitor a corner near 4 MHz} 420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1np model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l27 lab=p}
C {lab_pin.sym} 600 30 0 0 {name=l28 lab=g1np}
T {150 fF, about ten times the NMOS gate} 520 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MN1p l=0.5u w=4.29u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X as=0.785p ad=0.785p ps=9.38u pd=9.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -30 0 0 {name=l29 lab=p2}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=g1np}
C {lab_pin.sym} 720 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l32 lab=vss}
T {13 fingers, 88 uA at code 32} 750 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 160 0 0 {name=R1pp w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 130 0 0 {name=l33 lab=g1pp}
C {lab_pin.sym} 500 190 0 0 {name=l34 lab=vgp}
C {sg13g2_pr/cap_cmim.sym} 600 160 0 0 {name=C1pp model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 600 130 0 0 {name=l35 lab=p}
C {lab_pin.sym} 600 190 0 0 {name=l36 lab=g1pp}
T {490 fF, about eight times the PMOS gate} 520 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 160 0 0 {name=MP1p l=0.5u w=18.33u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X as=3.36p ad=3.36p ps=24.5u pd=24.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 130 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 680 160 0 0 {name=l38 lab=g1pp}
C {lab_pin.sym} 720 190 0 0 {name=l39 lab=p2}
C {lab_pin.sym} 720 160 0 0 {name=l40 lab=vdd}
T {13 fingers, returns the NMOS current} 750 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=R1nn w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l41 lab=g1nn}
C {lab_pin.sym} 900 30 0 0 {name=l42 lab=vgn}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C1nn model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l43 lab=n}
C {lab_pin.sym} 1000 30 0 0 {name=l44 lab=g1nn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MN1n l=0.5u w=4.29u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X as=0.785p ad=0.785p ps=9.38u pd=9.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -30 0 0 {name=l45 lab=n2}
C {lab_pin.sym} 1080 0 0 0 {name=l46 lab=g1nn}
C {lab_pin.sym} 1120 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1120 0 0 0 {name=l48 lab=vss}
C {sg13g2_pr/rhigh.sym} 900 160 0 0 {name=R1pn w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 130 0 0 {name=l49 lab=g1pn}
C {lab_pin.sym} 900 190 0 0 {name=l50 lab=vgp}
C {sg13g2_pr/cap_cmim.sym} 1000 160 0 0 {name=C1pn model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 130 0 0 {name=l51 lab=n}
C {lab_pin.sym} 1000 190 0 0 {name=l52 lab=g1pn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 160 0 0 {name=MP1n l=0.5u w=18.33u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X as=3.36p ad=3.36p ps=24.5u pd=24.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 130 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1080 160 0 0 {name=l54 lab=g1pn}
C {lab_pin.sym} 1120 190 0 0 {name=l55 lab=n2}
C {lab_pin.sym} 1120 160 0 0 {name=l56 lab=vdd}
T {gyrator, Gm2 from port 2 back to port 1, outputs crossed} 600 300 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 500 400 0 0 {name=R2np w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 0 {name=l57 lab=g2np}
C {lab_pin.sym} 500 430 0 0 {name=l58 lab=vgn}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C2np model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l59 lab=p2}
C {lab_pin.sym} 600 430 0 0 {name=l60 lab=g2np}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MN2p l=0.5u w=4.29u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X as=0.785p ad=0.785p ps=9.38u pd=9.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 370 0 0 {name=l61 lab=n}
C {lab_pin.sym} 680 400 0 0 {name=l62 lab=g2np}
C {lab_pin.sym} 720 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 720 400 0 0 {name=l64 lab=vss}
C {sg13g2_pr/rhigh.sym} 500 560 0 0 {name=R2pp w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 530 0 0 {name=l65 lab=g2pp}
C {lab_pin.sym} 500 590 0 0 {name=l66 lab=vgp}
C {sg13g2_pr/cap_cmim.sym} 600 560 0 0 {name=C2pp model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 600 530 0 0 {name=l67 lab=p2}
C {lab_pin.sym} 600 590 0 0 {name=l68 lab=g2pp}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 560 0 0 {name=MP2p l=0.5u w=18.33u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X as=3.36p ad=3.36p ps=24.5u pd=24.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 530 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 680 560 0 0 {name=l70 lab=g2pp}
C {lab_pin.sym} 720 590 0 0 {name=l71 lab=n}
C {lab_pin.sym} 720 560 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/rhigh.sym} 900 400 0 0 {name=R2nn w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 0 {name=l73 lab=g2nn}
C {lab_pin.sym} 900 430 0 0 {name=l74 lab=vgn}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=C2nn model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l75 lab=n2}
C {lab_pin.sym} 1000 430 0 0 {name=l76 lab=g2nn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MN2n l=0.5u w=4.29u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X as=0.785p ad=0.785p ps=9.38u pd=9.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 370 0 0 {name=l77 lab=p}
C {lab_pin.sym} 1080 400 0 0 {name=l78 lab=g2nn}
C {lab_pin.sym} 1120 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1120 400 0 0 {name=l80 lab=vss}
C {sg13g2_pr/rhigh.sym} 900 560 0 0 {name=R2pn w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 530 0 0 {name=l81 lab=g2pn}
C {lab_pin.sym} 900 590 0 0 {name=l82 lab=vgp}
C {sg13g2_pr/cap_cmim.sym} 1000 560 0 0 {name=C2pn model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 530 0 0 {name=l83 lab=n2}
C {lab_pin.sym} 1000 590 0 0 {name=l84 lab=g2pn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 560 0 0 {name=MP2n l=0.5u w=18.33u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X as=3.36p ad=3.36p ps=24.5u pd=24.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 530 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1080 560 0 0 {name=l86 lab=g2pn}
C {lab_pin.sym} 1120 590 0 0 {name=l87 lab=p}
C {lab_pin.sym} 1120 560 0 0 {name=l88 lab=vdd}
T {self and cross pairs, port 1} 1500 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 1500 0 0 0 {name=RS1p w=0.5u l=170u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l89 lab=p}
C {lab_pin.sym} 1500 30 0 0 {name=l90 lab=sense1}
T {500k each, common-mode sense} 1420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 0 0 0 {name=RS1n w=0.5u l=170u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l91 lab=n}
C {lab_pin.sym} 1600 30 0 0 {name=l92 lab=sense1}
C {cm_amp.sym} 1760 0 0 0 {name=XA1}
C {lab_pin.sym} 1700 -20 0 0 {name=l93 lab=sense1}
C {lab_pin.sym} 1700 0 0 0 {name=l94 lab=vref}
C {lab_pin.sym} 1700 20 0 0 {name=l95 lab=icm1}
C {lab_pin.sym} 1820 -20 0 0 {name=l96 lab=ctl1}
C {lab_pin.sym} 1820 0 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1820 20 0 0 {name=l98 lab=vss}
C {sg13g2_pr/rhigh.sym} 1900 0 0 0 {name=RH1np w=0.5u l=170u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l99 lab=h1np}
C {lab_pin.sym} 1900 30 0 0 {name=l100 lab=ctl1}
T {500k to the loop output, which sets the NMOS current; with the coupling capacitor it holds the loop crossover under 1 MHz with bcs passives} 1820 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CH1np model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l101 lab=p}
C {lab_pin.sym} 2000 30 0 0 {name=l102 lab=h1np}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MS1np l=0.5u w=2.97u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X as=0.561p ad=0.561p ps=6.7u pd=6.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -30 0 0 {name=l103 lab=p}
C {lab_pin.sym} 2080 0 0 0 {name=l104 lab=h1np}
C {lab_pin.sym} 2120 30 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l106 lab=vss}
T {self, 9 fingers} 2150 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 0 0 0 {name=MX1np l=0.5u w=2.97u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X as=0.561p ad=0.561p ps=6.7u pd=6.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2270 -30 0 0 {name=l107 lab=n}
C {lab_pin.sym} 2230 0 0 0 {name=l108 lab=h1np}
C {lab_pin.sym} 2270 30 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 2270 0 0 0 {name=l110 lab=vss}
T {cross, 9 fingers, equal to the self: the drains and gate networks set the loss at the Q base} 2300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1900 160 0 0 {name=RH1pp w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 130 0 0 {name=l111 lab=h1pp}
C {lab_pin.sym} 1900 190 0 0 {name=l112 lab=vgp}
C {sg13g2_pr/cap_cmim.sym} 2000 160 0 0 {name=CH1pp model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 130 0 0 {name=l113 lab=p}
C {lab_pin.sym} 2000 190 0 0 {name=l114 lab=h1pp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 160 0 0 {name=MS1pp l=0.5u w=12.69u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X as=2.4p ad=2.4p ps=17.5u pd=17.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 130 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2080 160 0 0 {name=l116 lab=h1pp}
C {lab_pin.sym} 2120 190 0 0 {name=l117 lab=p}
C {lab_pin.sym} 2120 160 0 0 {name=l118 lab=vdd}
T {self, 9 fingers} 2150 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 160 0 0 {name=MX1pp l=0.5u w=12.69u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X as=2.4p ad=2.4p ps=17.5u pd=17.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2270 130 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2230 160 0 0 {name=l120 lab=h1pp}
C {lab_pin.sym} 2270 190 0 0 {name=l121 lab=n}
C {lab_pin.sym} 2270 160 0 0 {name=l122 lab=vdd}
T {cross, 9 fingers} 2300 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 0 0 0 {name=RH1nn w=0.5u l=170u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l123 lab=h1nn}
C {lab_pin.sym} 2400 30 0 0 {name=l124 lab=ctl1}
C {sg13g2_pr/cap_cmim.sym} 2500 0 0 0 {name=CH1nn model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l125 lab=n}
C {lab_pin.sym} 2500 30 0 0 {name=l126 lab=h1nn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MS1nn l=0.5u w=2.97u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X as=0.561p ad=0.561p ps=6.7u pd=6.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 -30 0 0 {name=l127 lab=n}
C {lab_pin.sym} 2580 0 0 0 {name=l128 lab=h1nn}
C {lab_pin.sym} 2620 30 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 2620 0 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 0 0 0 {name=MX1nn l=0.5u w=2.97u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X as=0.561p ad=0.561p ps=6.7u pd=6.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2770 -30 0 0 {name=l131 lab=p}
C {lab_pin.sym} 2730 0 0 0 {name=l132 lab=h1nn}
C {lab_pin.sym} 2770 30 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 2770 0 0 0 {name=l134 lab=vss}
C {sg13g2_pr/rhigh.sym} 2400 160 0 0 {name=RH1pn w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 130 0 0 {name=l135 lab=h1pn}
C {lab_pin.sym} 2400 190 0 0 {name=l136 lab=vgp}
C {sg13g2_pr/cap_cmim.sym} 2500 160 0 0 {name=CH1pn model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 130 0 0 {name=l137 lab=n}
C {lab_pin.sym} 2500 190 0 0 {name=l138 lab=h1pn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 160 0 0 {name=MS1pn l=0.5u w=12.69u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X as=2.4p ad=2.4p ps=17.5u pd=17.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 130 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2580 160 0 0 {name=l140 lab=h1pn}
C {lab_pin.sym} 2620 190 0 0 {name=l141 lab=n}
C {lab_pin.sym} 2620 160 0 0 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 160 0 0 {name=MX1pn l=0.5u w=12.69u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X as=2.4p ad=2.4p ps=17.5u pd=17.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2770 130 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 2730 160 0 0 {name=l144 lab=h1pn}
C {lab_pin.sym} 2770 190 0 0 {name=l145 lab=p}
C {lab_pin.sym} 2770 160 0 0 {name=l146 lab=vdd}
T {self and cross pairs, port 2} 1500 500 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 1500 600 0 0 {name=RS2p w=0.5u l=170u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 570 0 0 {name=l147 lab=p2}
C {lab_pin.sym} 1500 630 0 0 {name=l148 lab=sense2}
C {sg13g2_pr/rhigh.sym} 1600 600 0 0 {name=RS2n w=0.5u l=170u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l149 lab=n2}
C {lab_pin.sym} 1600 630 0 0 {name=l150 lab=sense2}
C {cm_amp.sym} 1760 600 0 0 {name=XA2}
C {lab_pin.sym} 1700 580 0 0 {name=l151 lab=sense2}
C {lab_pin.sym} 1700 600 0 0 {name=l152 lab=vref}
C {lab_pin.sym} 1700 620 0 0 {name=l153 lab=icm2}
C {lab_pin.sym} 1820 580 0 0 {name=l154 lab=ctl2}
C {lab_pin.sym} 1820 600 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1820 620 0 0 {name=l156 lab=vss}
C {sg13g2_pr/rhigh.sym} 1900 600 0 0 {name=RH2np w=0.5u l=170u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 570 0 0 {name=l157 lab=h2np}
C {lab_pin.sym} 1900 630 0 0 {name=l158 lab=ctl2}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CH2np model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l159 lab=p2}
C {lab_pin.sym} 2000 630 0 0 {name=l160 lab=h2np}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MS2np l=0.5u w=2.97u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X as=0.561p ad=0.561p ps=6.7u pd=6.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 570 0 0 {name=l161 lab=p2}
C {lab_pin.sym} 2080 600 0 0 {name=l162 lab=h2np}
C {lab_pin.sym} 2120 630 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 2120 600 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 600 0 0 {name=MX2np l=0.5u w=2.97u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X as=0.561p ad=0.561p ps=6.7u pd=6.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2270 570 0 0 {name=l165 lab=n2}
C {lab_pin.sym} 2230 600 0 0 {name=l166 lab=h2np}
C {lab_pin.sym} 2270 630 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2270 600 0 0 {name=l168 lab=vss}
C {sg13g2_pr/rhigh.sym} 1900 760 0 0 {name=RH2pp w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 730 0 0 {name=l169 lab=h2pp}
C {lab_pin.sym} 1900 790 0 0 {name=l170 lab=vgp}
C {sg13g2_pr/cap_cmim.sym} 2000 760 0 0 {name=CH2pp model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 730 0 0 {name=l171 lab=p2}
C {lab_pin.sym} 2000 790 0 0 {name=l172 lab=h2pp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 760 0 0 {name=MS2pp l=0.5u w=12.69u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X as=2.4p ad=2.4p ps=17.5u pd=17.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 730 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 2080 760 0 0 {name=l174 lab=h2pp}
C {lab_pin.sym} 2120 790 0 0 {name=l175 lab=p2}
C {lab_pin.sym} 2120 760 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 760 0 0 {name=MX2pp l=0.5u w=12.69u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X as=2.4p ad=2.4p ps=17.5u pd=17.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2270 730 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 2230 760 0 0 {name=l178 lab=h2pp}
C {lab_pin.sym} 2270 790 0 0 {name=l179 lab=n2}
C {lab_pin.sym} 2270 760 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/rhigh.sym} 2400 600 0 0 {name=RH2nn w=0.5u l=170u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l181 lab=h2nn}
C {lab_pin.sym} 2400 630 0 0 {name=l182 lab=ctl2}
C {sg13g2_pr/cap_cmim.sym} 2500 600 0 0 {name=CH2nn model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 570 0 0 {name=l183 lab=n2}
C {lab_pin.sym} 2500 630 0 0 {name=l184 lab=h2nn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 600 0 0 {name=MS2nn l=0.5u w=2.97u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X as=0.561p ad=0.561p ps=6.7u pd=6.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 570 0 0 {name=l185 lab=n2}
C {lab_pin.sym} 2580 600 0 0 {name=l186 lab=h2nn}
C {lab_pin.sym} 2620 630 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 2620 600 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 600 0 0 {name=MX2nn l=0.5u w=2.97u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X as=0.561p ad=0.561p ps=6.7u pd=6.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2770 570 0 0 {name=l189 lab=p2}
C {lab_pin.sym} 2730 600 0 0 {name=l190 lab=h2nn}
C {lab_pin.sym} 2770 630 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2770 600 0 0 {name=l192 lab=vss}
C {sg13g2_pr/rhigh.sym} 2400 760 0 0 {name=RH2pn w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 730 0 0 {name=l193 lab=h2pn}
C {lab_pin.sym} 2400 790 0 0 {name=l194 lab=vgp}
C {sg13g2_pr/cap_cmim.sym} 2500 760 0 0 {name=CH2pn model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 730 0 0 {name=l195 lab=n2}
C {lab_pin.sym} 2500 790 0 0 {name=l196 lab=h2pn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 760 0 0 {name=MS2pn l=0.5u w=12.69u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X as=2.4p ad=2.4p ps=17.5u pd=17.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 730 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 2580 760 0 0 {name=l198 lab=h2pn}
C {lab_pin.sym} 2620 790 0 0 {name=l199 lab=n2}
C {lab_pin.sym} 2620 760 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 760 0 0 {name=MX2pn l=0.5u w=12.69u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X as=2.4p ad=2.4p ps=17.5u pd=17.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2770 730 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 2730 760 0 0 {name=l202 lab=h2pn}
C {lab_pin.sym} 2770 790 0 0 {name=l203 lab=p2}
C {lab_pin.sym} 2770 760 0 0 {name=l204 lab=vdd}
T {Q cross pairs, biased from the Q DAC} 200 700 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 500 800 0 0 {name=RQ1np w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 770 0 0 {name=l217 lab=q1np}
C {lab_pin.sym} 500 830 0 0 {name=l218 lab=vqn}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CQ1np model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l219 lab=p}
C {lab_pin.sym} 600 830 0 0 {name=l220 lab=q1np}
T {38 fF} 520 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MQ1np l=0.5u w=0.69u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.235p ad=0.235p ps=2.06u pd=2.06u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 770 0 0 {name=l221 lab=n}
C {lab_pin.sym} 680 800 0 0 {name=l222 lab=q1np}
C {lab_pin.sym} 720 830 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 720 800 0 0 {name=l224 lab=vss}
T {1:11.6 to the master, sets the 1/Q span over the Q codes} 750 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 960 0 0 {name=RQ1pp w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 930 0 0 {name=l225 lab=q1pp}
C {lab_pin.sym} 500 990 0 0 {name=l226 lab=vqp}
C {sg13g2_pr/cap_cmim.sym} 600 960 0 0 {name=CQ1pp model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 600 930 0 0 {name=l227 lab=p}
C {lab_pin.sym} 600 990 0 0 {name=l228 lab=q1pp}
T {96 fF} 520 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 960 0 0 {name=MQ1pp l=0.5u w=2.09u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.711p ad=0.711p ps=4.86u pd=4.86u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 930 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 680 960 0 0 {name=l230 lab=q1pp}
C {lab_pin.sym} 720 990 0 0 {name=l231 lab=n}
C {lab_pin.sym} 720 960 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/rhigh.sym} 900 800 0 0 {name=RQ1nn w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 770 0 0 {name=l233 lab=q1nn}
C {lab_pin.sym} 900 830 0 0 {name=l234 lab=vqn}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=CQ1nn model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l235 lab=n}
C {lab_pin.sym} 1000 830 0 0 {name=l236 lab=q1nn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MQ1nn l=0.5u w=0.69u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.235p ad=0.235p ps=2.06u pd=2.06u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 770 0 0 {name=l237 lab=p}
C {lab_pin.sym} 1080 800 0 0 {name=l238 lab=q1nn}
C {lab_pin.sym} 1120 830 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1120 800 0 0 {name=l240 lab=vss}
C {sg13g2_pr/rhigh.sym} 900 960 0 0 {name=RQ1pn w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 930 0 0 {name=l241 lab=q1pn}
C {lab_pin.sym} 900 990 0 0 {name=l242 lab=vqp}
C {sg13g2_pr/cap_cmim.sym} 1000 960 0 0 {name=CQ1pn model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 930 0 0 {name=l243 lab=n}
C {lab_pin.sym} 1000 990 0 0 {name=l244 lab=q1pn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 960 0 0 {name=MQ1pn l=0.5u w=2.09u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.711p ad=0.711p ps=4.86u pd=4.86u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 930 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 1080 960 0 0 {name=l246 lab=q1pn}
C {lab_pin.sym} 1120 990 0 0 {name=l247 lab=p}
C {lab_pin.sym} 1120 960 0 0 {name=l248 lab=vdd}
C {sg13g2_pr/rhigh.sym} 1300 800 0 0 {name=RQ2np w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l249 lab=q2np}
C {lab_pin.sym} 1300 830 0 0 {name=l250 lab=vqn}
C {sg13g2_pr/cap_cmim.sym} 1400 800 0 0 {name=CQ2np model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l251 lab=p2}
C {lab_pin.sym} 1400 830 0 0 {name=l252 lab=q2np}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MQ2np l=0.5u w=0.69u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.235p ad=0.235p ps=2.06u pd=2.06u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 770 0 0 {name=l253 lab=n2}
C {lab_pin.sym} 1480 800 0 0 {name=l254 lab=q2np}
C {lab_pin.sym} 1520 830 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l256 lab=vss}
C {sg13g2_pr/rhigh.sym} 1300 960 0 0 {name=RQ2pp w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 930 0 0 {name=l257 lab=q2pp}
C {lab_pin.sym} 1300 990 0 0 {name=l258 lab=vqp}
C {sg13g2_pr/cap_cmim.sym} 1400 960 0 0 {name=CQ2pp model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 930 0 0 {name=l259 lab=p2}
C {lab_pin.sym} 1400 990 0 0 {name=l260 lab=q2pp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 960 0 0 {name=MQ2pp l=0.5u w=2.09u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.711p ad=0.711p ps=4.86u pd=4.86u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 930 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 1480 960 0 0 {name=l262 lab=q2pp}
C {lab_pin.sym} 1520 990 0 0 {name=l263 lab=n2}
C {lab_pin.sym} 1520 960 0 0 {name=l264 lab=vdd}
C {sg13g2_pr/rhigh.sym} 1700 800 0 0 {name=RQ2nn w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 770 0 0 {name=l265 lab=q2nn}
C {lab_pin.sym} 1700 830 0 0 {name=l266 lab=vqn}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=CQ2nn model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l267 lab=n2}
C {lab_pin.sym} 1800 830 0 0 {name=l268 lab=q2nn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 800 0 0 {name=MQ2nn l=0.5u w=0.69u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.235p ad=0.235p ps=2.06u pd=2.06u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 770 0 0 {name=l269 lab=p2}
C {lab_pin.sym} 1880 800 0 0 {name=l270 lab=q2nn}
C {lab_pin.sym} 1920 830 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1920 800 0 0 {name=l272 lab=vss}
C {sg13g2_pr/rhigh.sym} 1700 960 0 0 {name=RQ2pn w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 930 0 0 {name=l273 lab=q2pn}
C {lab_pin.sym} 1700 990 0 0 {name=l274 lab=vqp}
C {sg13g2_pr/cap_cmim.sym} 1800 960 0 0 {name=CQ2pn model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 930 0 0 {name=l275 lab=n2}
C {lab_pin.sym} 1800 990 0 0 {name=l276 lab=q2pn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 960 0 0 {name=MQ2pn l=0.5u w=2.09u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.711p ad=0.711p ps=4.86u pd=4.86u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 930 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 1880 960 0 0 {name=l278 lab=q2pn}
C {lab_pin.sym} 1920 990 0 0 {name=l279 lab=p2}
C {lab_pin.sym} 1920 960 0 0 {name=l280 lab=vdd}
