v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q reference that follows the drain conductance} 0 -300 0 0 0.6 0.6 {}
T {Two slow loops. The source loop holds the high read-out drain at va by the equal sources PA and PB. The Q loop sets the replica pair's tail so that the low drain sits at vb, which holds the pair's gm times the gate step equal to twice the read-out's drain-step current: gm = N gds with N near 18 (7.5 steps, sinks of one half, and the secant and large-signal terms). The output copies the tail to dac_q's reference in the ratio that puts each core Q finger at the replica finger's current. The read-out pair's offset moves N by 34 to 40 % (sigma over twenty seeds at tt), far over its 5 %, so this cell is not in the macro: see Design failures, section Replica loop for the Q reference.} 0 -250 0 0 0.25 0.25 {}
C {iopin.sym} 20 -100 0 0 {name=p1 lab=ic}
C {iopin.sym} 20 -80 0 0 {name=p2 lab=iq}
C {iopin.sym} 20 -60 0 0 {name=p3 lab=vdd}
C {iopin.sym} 20 -40 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=RL1 w=0.5u l=61.2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=vqb}
T {180k, Q replica gates at 0.70 and 0.66 vdd, high enough for the tail at 1.08 V} 250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=RLG w=0.5u l=8.2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l3 lab=vqb}
C {lab_pin.sym} 600 30 0 0 {name=l4 lab=vqa}
T {24k, gate step of 4 % of vdd} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=RL2 w=0.5u l=2.0u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l5 lab=vqa}
C {lab_pin.sym} 1000 30 0 0 {name=l6 lab=va}
T {6k, high drain at 0.65 vdd} 1050 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 0 0 0 {name=RL3 w=0.5u l=61.2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l7 lab=va}
C {lab_pin.sym} 1400 30 0 0 {name=l8 lab=vb}
T {180k, drain step of 30 % of vdd, 7.5 gate steps} 1450 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 0 0 0 {name=RL4 w=0.5u l=71.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l9 lab=vb}
C {lab_pin.sym} 1800 30 0 0 {name=l10 lab=vss}
T {210k, low drain at 0.35 vdd, above the read-out's saturation at ss, 1.08 V} 1850 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MM l=0.5u w=2.31u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X as=0.4488p ad=0.4488p ps=5.36u pd=5.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 -30 0 0 {name=l11 lab=ic}
C {lab_pin.sym} 2180 0 0 0 {name=l12 lab=ic}
C {lab_pin.sym} 2220 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l14 lab=vss}
T {7 gyrator fingers on dac_f outq, the density of the gyrator master MBN} 2250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MRA l=0.5u w=2.31u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X as=0.4488p ad=0.4488p ps=5.36u pd=5.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 0 {name=l15 lab=a}
C {lab_pin.sym} 180 200 0 0 {name=l16 lab=ic}
C {lab_pin.sym} 220 230 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l18 lab=vss}
T {read-out at the high drain, gyrator fingers at the centre current} 250 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MRB l=0.5u w=2.31u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X as=0.4488p ad=0.4488p ps=5.36u pd=5.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 170 0 0 {name=l19 lab=b}
C {lab_pin.sym} 580 200 0 0 {name=l20 lab=ic}
C {lab_pin.sym} 620 230 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l22 lab=vss}
T {read-out at the low drain; the pair's offset sets the spread} 650 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MQA l=0.5u w=5.52u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=1.0557p ad=1.0557p ps=9.27u pd=9.27u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 170 0 0 {name=l23 lab=qa}
C {lab_pin.sym} 980 200 0 0 {name=l24 lab=vqa}
C {lab_pin.sym} 1020 230 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 1020 200 0 0 {name=l26 lab=vss}
T {8 Q NMOS fingers, each at the Q finger's current (output ratio below)} 1050 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MQB l=0.5u w=5.52u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=1.0557p ad=1.0557p ps=9.27u pd=9.27u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 170 0 0 {name=l27 lab=qb}
C {lab_pin.sym} 1380 200 0 0 {name=l28 lab=vqb}
C {lab_pin.sym} 1420 230 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 1420 200 0 0 {name=l30 lab=vss}
T {8 Q NMOS fingers} 1450 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=QDA l=1u w=40.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=7.65p ad=7.65p ps=48.06u pd=48.06u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l32 lab=qa}
C {lab_pin.sym} 1820 230 0 0 {name=l33 lab=qa}
C {lab_pin.sym} 1820 200 0 0 {name=l34 lab=vdd}
T {diode, holds both pair drains alike so that the drain step misses them} 1850 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=QDB l=1u w=40.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=7.65p ad=7.65p ps=48.06u pd=48.06u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2180 200 0 0 {name=l36 lab=qb}
C {lab_pin.sym} 2220 230 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 2220 200 0 0 {name=l38 lab=vdd}
T {diode} 2250 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=QMA l=1u w=20.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=4.25p ad=4.25p ps=26.7u pd=26.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 370 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l40 lab=qa}
C {lab_pin.sym} 220 430 0 0 {name=l41 lab=sa}
C {lab_pin.sym} 220 400 0 0 {name=l42 lab=vdd}
T {half of the low half's current} 250 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=QMB l=1u w=20.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=4.25p ad=4.25p ps=26.7u pd=26.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l44 lab=qb}
C {lab_pin.sym} 620 430 0 0 {name=l45 lab=sb}
C {lab_pin.sym} 620 400 0 0 {name=l46 lab=vdd}
T {half of the high half's current} 650 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=DSA l=4u w=40.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 370 0 0 {name=l47 lab=sa}
C {lab_pin.sym} 980 400 0 0 {name=l48 lab=sa}
C {lab_pin.sym} 1020 430 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l50 lab=vss}
T {40u/4u, low Vgs at 60 uA and little gds across the drain step} 1050 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=DSB l=4u w=40.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 370 0 0 {name=l51 lab=sb}
C {lab_pin.sym} 1380 400 0 0 {name=l52 lab=sb}
C {lab_pin.sym} 1420 430 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l54 lab=vss}
T {as DSA} 1450 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=SA l=4u w=40.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 370 0 0 {name=l55 lab=a}
C {lab_pin.sym} 1780 400 0 0 {name=l56 lab=sa}
C {lab_pin.sym} 1820 430 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l58 lab=vss}
T {sinks from the high drain, so a larger tail lowers both drains} 1850 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=SB l=4u w=40.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 370 0 0 {name=l59 lab=b}
C {lab_pin.sym} 2180 400 0 0 {name=l60 lab=sb}
C {lab_pin.sym} 2220 430 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2220 400 0 0 {name=l62 lab=vss}
T {sinks from the low drain} 2250 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MT l=0.5u w=5.28u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=0.9537p ad=0.9537p ps=11.39u pd=11.39u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 570 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 180 600 0 0 {name=l64 lab=vt}
C {lab_pin.sym} 220 630 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l66 lab=vss}
T {16 fingers, a low saturation voltage at the largest tail} 250 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=PA l=6u w=300.0u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X as=51.85p ad=51.85p ps=325.74u pd=325.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 570 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l68 lab=vpg}
C {lab_pin.sym} 620 630 0 0 {name=l69 lab=a}
C {lab_pin.sym} 620 600 0 0 {name=l70 lab=vdd}
T {300u/6u, wide for 200 uA at 1.08 V, long so that the drain step moves it little} 650 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=PB l=6u w=300.0u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X as=51.85p ad=51.85p ps=325.74u pd=325.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 570 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l72 lab=vpg}
C {lab_pin.sym} 1020 630 0 0 {name=l73 lab=b}
C {lab_pin.sym} 1020 600 0 0 {name=l74 lab=vdd}
T {as PA; their gates are the source loop's dominant pole} 1050 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=N1 l=1u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 570 0 0 {name=l75 lab=n1d}
C {lab_pin.sym} 1380 600 0 0 {name=l76 lab=a}
C {lab_pin.sym} 1420 630 0 0 {name=l77 lab=n1t}
C {lab_pin.sym} 1420 600 0 0 {name=l78 lab=vss}
T {4 um2, offset of a few mV at the high drain} 1450 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=N2 l=1u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 570 0 0 {name=l79 lab=vpg}
C {lab_pin.sym} 1780 600 0 0 {name=l80 lab=va}
C {lab_pin.sym} 1820 630 0 0 {name=l81 lab=n1t}
C {lab_pin.sym} 1820 600 0 0 {name=l82 lab=vss}
T {as N1} 1850 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=N3 l=1u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2180 600 0 0 {name=l84 lab=n1d}
C {lab_pin.sym} 2220 630 0 0 {name=l85 lab=n1d}
C {lab_pin.sym} 2220 600 0 0 {name=l86 lab=vdd}
T {mirror load} 2250 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=N4 l=1u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 770 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 180 800 0 0 {name=l88 lab=n1d}
C {lab_pin.sym} 220 830 0 0 {name=l89 lab=vpg}
C {lab_pin.sym} 220 800 0 0 {name=l90 lab=vdd}
T {mirror load, drives the source gates} 250 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=N5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 770 0 0 {name=l91 lab=n1t}
C {lab_pin.sym} 580 800 0 0 {name=l92 lab=nb1}
C {lab_pin.sym} 620 830 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l94 lab=vss}
T {a quarter of its master: the low gm sets the crossover near 1 MHz} 650 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=N6 l=2u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 770 0 0 {name=l95 lab=nb1}
C {lab_pin.sym} 980 800 0 0 {name=l96 lab=nb1}
C {lab_pin.sym} 1020 830 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l98 lab=vss}
T {tail master} 1050 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 800 0 0 {name=RB1 w=0.5u l=100.0u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 770 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1400 830 0 0 {name=l100 lab=nb1}
T {300k, about 2.5 uA} 1450 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=P1 l=1u w=8.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 770 0 0 {name=l101 lab=p1t}
C {lab_pin.sym} 1780 800 0 0 {name=l102 lab=b}
C {lab_pin.sym} 1820 830 0 0 {name=l103 lab=p1d}
C {lab_pin.sym} 1820 800 0 0 {name=l104 lab=vdd}
T {PMOS pair, since the low drain is under an NMOS pair's range} 1850 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 800 0 0 {name=P2 l=1u w=8.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 770 0 0 {name=l105 lab=p1t}
C {lab_pin.sym} 2180 800 0 0 {name=l106 lab=vb}
C {lab_pin.sym} 2220 830 0 0 {name=l107 lab=vt}
C {lab_pin.sym} 2220 800 0 0 {name=l108 lab=vdd}
T {as P1} 2250 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=P3 l=1u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 970 0 0 {name=l109 lab=p1d}
C {lab_pin.sym} 180 1000 0 0 {name=l110 lab=p1d}
C {lab_pin.sym} 220 1030 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l112 lab=vss}
T {mirror load} 250 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=P4 l=1u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 970 0 0 {name=l113 lab=vt}
C {lab_pin.sym} 580 1000 0 0 {name=l114 lab=p1d}
C {lab_pin.sym} 620 1030 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l116 lab=vss}
T {mirror load, drives the tail} 650 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=P5 l=2u w=8.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 970 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 980 1000 0 0 {name=l118 lab=pb1}
C {lab_pin.sym} 1020 1030 0 0 {name=l119 lab=p1t}
C {lab_pin.sym} 1020 1000 0 0 {name=l120 lab=vdd}
T {tail} 1050 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=P6 l=2u w=8.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 970 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1380 1000 0 0 {name=l122 lab=pb1}
C {lab_pin.sym} 1420 1030 0 0 {name=l123 lab=pb1}
C {lab_pin.sym} 1420 1000 0 0 {name=l124 lab=vdd}
T {tail master} 1450 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 1000 0 0 {name=RB2 w=0.5u l=136.0u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 970 0 0 {name=l125 lab=pb1}
C {lab_pin.sym} 1800 1030 0 0 {name=l126 lab=vss}
T {400k, about 1.5 uA, a lower gm for a crossover under that of the source loop} 1850 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1000 0 0 {name=CT l=30.0u w=30.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=10.2p ad=10.2p ps=60.68u pd=60.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 970 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2180 1000 0 0 {name=l128 lab=vt}
C {lab_pin.sym} 2220 1030 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 2220 1000 0 0 {name=l130 lab=vss}
T {900 um2 of gate, the Q loop's dominant pole} 2250 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MO l=0.5u w=5.28u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=0.9537p ad=0.9537p ps=11.39u pd=11.39u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1170 0 0 {name=l131 lab=po}
C {lab_pin.sym} 180 1200 0 0 {name=l132 lab=vt}
C {lab_pin.sym} 220 1230 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l134 lab=vss}
T {copy of the tail} 250 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=PO l=2u w=20.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=4.25p ad=4.25p ps=26.7u pd=26.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1170 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 580 1200 0 0 {name=l136 lab=po}
C {lab_pin.sym} 620 1230 0 0 {name=l137 lab=po}
C {lab_pin.sym} 620 1200 0 0 {name=l138 lab=vdd}
T {4 to 7 with PQ: each Q finger in the core then runs at the replica's current} 650 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=PQ l=2u w=35.0u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8p ad=6.8p ps=42.72u pd=42.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 1170 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 980 1200 0 0 {name=l140 lab=po}
C {lab_pin.sym} 1020 1230 0 0 {name=l141 lab=iq}
C {lab_pin.sym} 1020 1200 0 0 {name=l142 lab=vdd}
T {to dac_q iref, long for its drain range} 1050 1180 0 0 0.2 0.2 {}
