v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Floating class-AB active inductor} 0 -260 0 0 0.6 0.6 {}
T {Cnode per node, tt, centre code 32 (estimate from the operating-point Cgg, the drawn caps and the junction areas):
  port 1 (p, n): driven gates through 0.3 pF coupling 47 fF, sense cap Cb 137 fF, drain junctions 12 fF,
    drain overlaps 19 fF, rppd sense arm 4 fF, wiring 6 fF: 225 fF; measured by make ai-bench: 266 fF.
    In the macro, C12 (11 fF), the gm_in or dummy drains and the buf or dummy input add about 20 fF.
  port 2 (p2, n2): the same items plus the Q cell (drain 3 fF, opposite gate 6 fF, PMOS source 9 fF): 245 fF;
    measured: 315 fF. The rest of each measured value is Miller charge of the pair overlaps.
There is no added capacitor.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} 20 -60 0 0 {name=p1 lab=p}
C {iopin.sym} 20 -40 0 0 {name=p2 lab=n}
C {iopin.sym} 20 -20 0 0 {name=p3 lab=ibf}
C {iopin.sym} 20 0 0 0 {name=p4 lab=ibq}
C {iopin.sym} 20 20 0 0 {name=p5 lab=vdd}
C {iopin.sym} 20 40 0 0 {name=p6 lab=vss}
T {bias masters} 200 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MB0 l=0.5u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.612p ad=0.612p ps=4.28u pd=4.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 -30 0 1 {name=l1 lab=ibf}
C {lab_pin.sym} 220 0 0 0 {name=l2 lab=ibf}
C {lab_pin.sym} 260 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l4 lab=vss}
T {pair NMOS master, 1:1.67 to each pair NMOS} 290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 120 0 0 {name=MB1 l=0.5u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.612p ad=0.612p ps=4.28u pd=4.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 90 0 1 {name=l5 lab=nbp}
C {lab_pin.sym} 220 120 0 0 {name=l6 lab=ibf}
C {lab_pin.sym} 260 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 260 120 0 1 {name=l8 lab=vss}
T {copies ibf into the PMOS master} 290 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 240 0 0 {name=MB2 l=0.5u w=8.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.79p ad=1.56p ps=17.8u pd=9.0u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 270 0 1 {name=l9 lab=nbp}
C {lab_pin.sym} 220 240 0 0 {name=l10 lab=nbp}
C {lab_pin.sym} 260 210 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 260 240 0 1 {name=l12 lab=vdd}
T {pair PMOS master, 1:1.41 to each pair PMOS} 290 220 0 0 0.2 0.2 {}
T {gyrator, Gm1 from port 1 (p, n) to port 2 (p2, n2)} 600 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MN1p l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -30 0 1 {name=l13 lab=p2}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=g1np}
C {lab_pin.sym} 720 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l16 lab=vss}
T {L=0.5u keeps fT near 20 f0, so the excess phase stays small} 750 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 120 0 0 {name=MP1p l=0.5u w=11.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.94p ad=2.2p ps=24.6u pd=12.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 150 0 1 {name=l17 lab=p2}
C {lab_pin.sym} 680 120 0 0 {name=l18 lab=g1pp}
C {lab_pin.sym} 720 90 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 720 120 0 1 {name=l20 lab=vdd}
T {W sized for the NMOS current} 750 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1np model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l21 lab=p}
C {lab_pin.sym} 600 30 0 0 {name=l22 lab=g1np}
C {sg13g2_pr/cap_cmim.sym} 600 120 0 0 {name=C1pp model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 600 90 0 0 {name=l23 lab=p}
C {lab_pin.sym} 600 150 0 0 {name=l24 lab=g1pp}
T {0.29 pF, ten times the gate} 520 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R1np w=0.5u l=250u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l25 lab=g1np}
C {lab_pin.sym} 500 30 0 0 {name=l26 lab=ibf}
C {sg13g2_pr/rppd.sym} 500 120 0 0 {name=R1pp w=0.5u l=250u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 90 0 0 {name=l27 lab=g1pp}
C {lab_pin.sym} 500 150 0 0 {name=l28 lab=nbp}
T {130k with 0.3 pF, corner under f0/100} 420 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MN1n l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -30 0 1 {name=l29 lab=n2}
C {lab_pin.sym} 1080 0 0 0 {name=l30 lab=g1nn}
C {lab_pin.sym} 1120 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 120 0 0 {name=MP1n l=0.5u w=11.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.94p ad=2.2p ps=24.6u pd=12.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 150 0 1 {name=l33 lab=n2}
C {lab_pin.sym} 1080 120 0 0 {name=l34 lab=g1pn}
C {lab_pin.sym} 1120 90 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1120 120 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C1nn model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l37 lab=n}
C {lab_pin.sym} 1000 30 0 0 {name=l38 lab=g1nn}
C {sg13g2_pr/cap_cmim.sym} 1000 120 0 0 {name=C1pn model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 90 0 0 {name=l39 lab=n}
C {lab_pin.sym} 1000 150 0 0 {name=l40 lab=g1pn}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1nn w=0.5u l=250u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l41 lab=g1nn}
C {lab_pin.sym} 900 30 0 0 {name=l42 lab=ibf}
C {sg13g2_pr/rppd.sym} 900 120 0 0 {name=R1pn w=0.5u l=250u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 90 0 0 {name=l43 lab=g1pn}
C {lab_pin.sym} 900 150 0 0 {name=l44 lab=nbp}
T {gyrator, Gm2 from port 2 back to port 1, outputs crossed} 600 260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 360 0 0 {name=MN2p l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 330 0 1 {name=l45 lab=n}
C {lab_pin.sym} 680 360 0 0 {name=l46 lab=g2np}
C {lab_pin.sym} 720 390 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 360 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 480 0 0 {name=MP2p l=0.5u w=11.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.94p ad=2.2p ps=24.6u pd=12.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 510 0 1 {name=l49 lab=n}
C {lab_pin.sym} 680 480 0 0 {name=l50 lab=g2pp}
C {lab_pin.sym} 720 450 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 720 480 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 600 360 0 0 {name=C2np model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 600 330 0 0 {name=l53 lab=p2}
C {lab_pin.sym} 600 390 0 0 {name=l54 lab=g2np}
C {sg13g2_pr/cap_cmim.sym} 600 480 0 0 {name=C2pp model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 600 450 0 0 {name=l55 lab=p2}
C {lab_pin.sym} 600 510 0 0 {name=l56 lab=g2pp}
C {sg13g2_pr/rppd.sym} 500 360 0 0 {name=R2np w=0.5u l=250u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 330 0 0 {name=l57 lab=g2np}
C {lab_pin.sym} 500 390 0 0 {name=l58 lab=ibf}
C {sg13g2_pr/rppd.sym} 500 480 0 0 {name=R2pp w=0.5u l=250u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 450 0 0 {name=l59 lab=g2pp}
C {lab_pin.sym} 500 510 0 0 {name=l60 lab=nbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 360 0 0 {name=MN2n l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 330 0 1 {name=l61 lab=p}
C {lab_pin.sym} 1080 360 0 0 {name=l62 lab=g2nn}
C {lab_pin.sym} 1120 390 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1120 360 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 480 0 0 {name=MP2n l=0.5u w=11.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.94p ad=2.2p ps=24.6u pd=12.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 510 0 1 {name=l65 lab=p}
C {lab_pin.sym} 1080 480 0 0 {name=l66 lab=g2pn}
C {lab_pin.sym} 1120 450 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1120 480 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1000 360 0 0 {name=C2nn model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 330 0 0 {name=l69 lab=n2}
C {lab_pin.sym} 1000 390 0 0 {name=l70 lab=g2nn}
C {sg13g2_pr/cap_cmim.sym} 1000 480 0 0 {name=C2pn model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 450 0 0 {name=l71 lab=n2}
C {lab_pin.sym} 1000 510 0 0 {name=l72 lab=g2pn}
C {sg13g2_pr/rppd.sym} 900 360 0 0 {name=R2nn w=0.5u l=250u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 330 0 0 {name=l73 lab=g2nn}
C {lab_pin.sym} 900 390 0 0 {name=l74 lab=ibf}
C {sg13g2_pr/rppd.sym} 900 480 0 0 {name=R2pn w=0.5u l=250u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 450 0 0 {name=l75 lab=g2pn}
C {lab_pin.sym} 900 510 0 0 {name=l76 lab=nbp}
T {common-mode cell, port 1} 1400 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=Rs1p w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l77 lab=p}
C {lab_pin.sym} 1400 30 0 0 {name=l78 lab=cm1}
C {sg13g2_pr/rppd.sym} 1400 120 0 0 {name=Rs1n w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 90 0 0 {name=l79 lab=n}
C {lab_pin.sym} 1400 150 0 0 {name=l80 lab=cm1}
T {78k, 1/Q share about 0.01} 1320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=Cb1p model=cap_cmim w=9.5u l=9.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l81 lab=p}
C {lab_pin.sym} 1500 30 0 0 {name=l82 lab=cm1}
C {sg13g2_pr/cap_cmim.sym} 1500 120 0 0 {name=Cb1n model=cap_cmim w=9.5u l=9.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 90 0 0 {name=l83 lab=n}
C {lab_pin.sym} 1500 150 0 0 {name=l84 lab=cm1}
T {0.14 pF, five times the midpoint gate load} 1460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=Mc1p l=0.3u w=33u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=8.75p ad=6.27p ps=51.6u pd=34.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 -30 0 1 {name=l85 lab=p}
C {lab_pin.sym} 1680 0 0 0 {name=l86 lab=cm1}
C {lab_pin.sym} 1720 30 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=l88 lab=vss}
T {moderate inversion, gm 1.7 times the pair} 1750 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 120 0 0 {name=Mc1n l=0.3u w=33u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=8.75p ad=6.27p ps=51.6u pd=34.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 90 0 1 {name=l89 lab=n}
C {lab_pin.sym} 1680 120 0 0 {name=l90 lab=cm1}
C {lab_pin.sym} 1720 150 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1720 120 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=Ms1p l=0.5u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.1p ad=2.85p ps=31.4u pd=15.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 30 0 1 {name=l93 lab=p}
C {lab_pin.sym} 1880 0 0 0 {name=l94 lab=nbp}
C {lab_pin.sym} 1920 -30 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1920 0 0 1 {name=l96 lab=vdd}
T {1.3 times the pair current} 1950 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 120 0 0 {name=Ms1n l=0.5u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.1p ad=2.85p ps=31.4u pd=15.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 150 0 1 {name=l97 lab=n}
C {lab_pin.sym} 1880 120 0 0 {name=l98 lab=nbp}
C {lab_pin.sym} 1920 90 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1920 120 0 1 {name=l100 lab=vdd}
T {common-mode cell, port 2} 1400 260 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1400 360 0 0 {name=Rs2p w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 330 0 0 {name=l101 lab=p2}
C {lab_pin.sym} 1400 390 0 0 {name=l102 lab=cm2}
C {sg13g2_pr/rppd.sym} 1400 480 0 0 {name=Rs2n w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 450 0 0 {name=l103 lab=n2}
C {lab_pin.sym} 1400 510 0 0 {name=l104 lab=cm2}
C {sg13g2_pr/cap_cmim.sym} 1500 360 0 0 {name=Cb2p model=cap_cmim w=9.5u l=9.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 330 0 0 {name=l105 lab=p2}
C {lab_pin.sym} 1500 390 0 0 {name=l106 lab=cm2}
C {sg13g2_pr/cap_cmim.sym} 1500 480 0 0 {name=Cb2n model=cap_cmim w=9.5u l=9.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 450 0 0 {name=l107 lab=n2}
C {lab_pin.sym} 1500 510 0 0 {name=l108 lab=cm2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 360 0 0 {name=Mc2p l=0.3u w=33u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=8.75p ad=6.27p ps=51.6u pd=34.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 330 0 1 {name=l109 lab=p2}
C {lab_pin.sym} 1680 360 0 0 {name=l110 lab=cm2}
C {lab_pin.sym} 1720 390 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1720 360 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 480 0 0 {name=Mc2n l=0.3u w=33u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=8.75p ad=6.27p ps=51.6u pd=34.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 450 0 1 {name=l113 lab=n2}
C {lab_pin.sym} 1680 480 0 0 {name=l114 lab=cm2}
C {lab_pin.sym} 1720 510 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1720 480 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 360 0 0 {name=Ms2p l=0.5u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.1p ad=2.85p ps=31.4u pd=15.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 390 0 1 {name=l117 lab=p2}
C {lab_pin.sym} 1880 360 0 0 {name=l118 lab=nbp}
C {lab_pin.sym} 1920 330 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1920 360 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 480 0 0 {name=Ms2n l=0.5u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.1p ad=2.85p ps=31.4u pd=15.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 510 0 1 {name=l121 lab=n2}
C {lab_pin.sym} 1880 480 0 0 {name=l122 lab=nbp}
C {lab_pin.sym} 1920 450 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1920 480 0 1 {name=l124 lab=vdd}
T {Q cell on port 2, gates AC-coupled so the cross pair cannot latch at DC} 200 660 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 760 0 0 {name=MQ0 l=0.3u w=16.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.37p ad=3.14p ps=26.9u pd=18.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 730 0 1 {name=l125 lab=ibq}
C {lab_pin.sym} 220 760 0 0 {name=l126 lab=ibq}
C {lab_pin.sym} 260 790 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 260 760 0 1 {name=l128 lab=vss}
T {ratio 0.36 keeps code 31 short of oscillation at tt and ff} 290 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 880 0 0 {name=MQ1 l=0.3u w=16.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.37p ad=3.14p ps=26.9u pd=18.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 850 0 1 {name=l129 lab=nqp}
C {lab_pin.sym} 220 880 0 0 {name=l130 lab=ibq}
C {lab_pin.sym} 260 910 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 260 880 0 1 {name=l132 lab=vss}
T {copy of the Q master current into the PMOS master} 290 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1000 0 0 {name=MQ2 l=0.5u w=55u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=12.5p ad=10.5p ps=72.4u pd=58.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 1030 0 1 {name=l133 lab=nqp}
C {lab_pin.sym} 220 1000 0 0 {name=l134 lab=nqp}
C {lab_pin.sym} 260 970 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 260 1000 0 1 {name=l136 lab=vdd}
T {PMOS master, 1:0.36 to each Q source so that it returns the Q pair current} 290 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 760 0 0 {name=MQp l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=2.04p ps=12.7u pd=12.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 730 0 1 {name=l137 lab=p2}
C {lab_pin.sym} 680 760 0 0 {name=l138 lab=gqp}
C {lab_pin.sym} 720 790 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 720 760 0 1 {name=l140 lab=vss}
T {strong inversion, so its gm follows the loss over the centre code} 750 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 760 0 0 {name=MQn l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=2.04p ps=12.7u pd=12.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 730 0 1 {name=l141 lab=n2}
C {lab_pin.sym} 1080 760 0 0 {name=l142 lab=gqn}
C {lab_pin.sym} 1120 790 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1120 760 0 1 {name=l144 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 760 0 0 {name=CQp model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 600 730 0 0 {name=l145 lab=n2}
C {lab_pin.sym} 600 790 0 0 {name=l146 lab=gqp}
C {sg13g2_pr/cap_cmim.sym} 1000 760 0 0 {name=CQn model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 730 0 0 {name=l147 lab=p2}
C {lab_pin.sym} 1000 790 0 0 {name=l148 lab=gqn}
C {sg13g2_pr/rppd.sym} 500 760 0 0 {name=RQp w=0.5u l=300u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 730 0 0 {name=l149 lab=gqp}
C {lab_pin.sym} 500 790 0 0 {name=l150 lab=ibq}
C {sg13g2_pr/rppd.sym} 900 760 0 0 {name=RQn w=0.5u l=300u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 730 0 0 {name=l151 lab=gqn}
C {lab_pin.sym} 900 790 0 0 {name=l152 lab=ibq}
T {156k with 0.25 pF, corner under f0/100} 420 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 900 0 0 {name=MQsp l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.3p ad=3.8p ps=32.1u pd=21.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 930 0 1 {name=l153 lab=p2}
C {lab_pin.sym} 680 900 0 0 {name=l154 lab=nqp}
C {lab_pin.sym} 720 870 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 720 900 0 1 {name=l156 lab=vdd}
T {returns the Q pair current} 750 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 900 0 0 {name=MQsn l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.3p ad=3.8p ps=32.1u pd=21.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 930 0 1 {name=l157 lab=n2}
C {lab_pin.sym} 1080 900 0 0 {name=l158 lab=nqp}
C {lab_pin.sym} 1120 870 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1120 900 0 1 {name=l160 lab=vdd}
T {wire loads, estimated} 1400 660 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 1400 760 0 0 {name=Cw1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1400 730 0 0 {name=l161 lab=p}
C {lab_pin.sym} 1400 790 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 760 0 0 {name=Cw2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1500 730 0 0 {name=l163 lab=n}
C {lab_pin.sym} 1500 790 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 760 0 0 {name=Cw3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1600 730 0 0 {name=l165 lab=p2}
C {lab_pin.sym} 1600 790 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 760 0 0 {name=Cw4 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1700 730 0 0 {name=l167 lab=n2}
C {lab_pin.sym} 1700 790 0 0 {name=l168 lab=vss}
T {six fF per node for the wiring of about 60 um on Metal2} 1400 820 0 0 0.2 0.2 {}
