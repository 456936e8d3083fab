v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shared bias masters of both resonators} 0 -260 0 0 0.6 0.6 {}
C {iopin.sym} 20 -100 0 0 {name=p1 lab=ibf}
C {iopin.sym} 20 -80 0 0 {name=p2 lab=ibq}
C {iopin.sym} 20 -60 0 0 {name=p3 lab=vgn}
C {iopin.sym} 20 -40 0 0 {name=p4 lab=vgp}
C {iopin.sym} 20 -20 0 0 {name=p5 lab=vqp}
C {iopin.sym} 20 0 0 0 {name=p6 lab=vref}
C {iopin.sym} 20 20 0 0 {name=p7 lab=icma1}
C {iopin.sym} 20 40 0 0 {name=p8 lab=icma2}
C {iopin.sym} 20 60 0 0 {name=p9 lab=icmb1}
C {iopin.sym} 20 80 0 0 {name=p10 lab=icmb2}
C {iopin.sym} 20 100 0 0 {name=p11 lab=vdd}
C {iopin.sym} 20 120 0 0 {name=p12 lab=vss}
T {One cell holds the masters of A and B, so that their mismatch moves both resonators alike and the centre code takes it out.
The gyrator masters run with their drains at vref, where their copies' drains sit, by a slow loop each:
the copies' current then does not follow the supply through their drain conductance.} 0 -200 0 0 0.3 0.3 {}
T {gyrator NMOS master, drain held at vref} 200 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MBN l=0.5u w=2.31u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X as=0.4488p ad=0.4488p ps=5.36u pd=5.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 -30 0 0 {name=lMBNd lab=ibf}
C {lab_pin.sym} 220 0 0 0 {name=lMBNg lab=vgn}
C {lab_pin.sym} 260 30 0 0 {name=lMBNs lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=lMBNb lab=vss}
T {7 fingers at the centre DAC current, about 7.7 uA each at the typical trimmed code} 290 -20 0 0 0.2 0.2 {}
C {cm_amp.sym} 240 140 0 0 {name=XAN}
C {lab_pin.sym} 180 120 0 0 {name=lXANa lab=ibf}
C {lab_pin.sym} 180 140 0 0 {name=lXANb lab=vref}
C {lab_pin.sym} 180 160 0 0 {name=lXANc lab=icmn}
C {lab_pin.sym} 300 120 0 0 {name=lXANd lab=vgn}
C {lab_pin.sym} 300 140 0 0 {name=lXANe lab=vdd}
C {lab_pin.sym} 300 160 0 0 {name=lXANf lab=vss}
T {drives the gate line; its output diode is one more finger} 330 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 240 420 0 0 {name=RSN w=0.5u l=54u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 390 0 0 {name=lRSNa lab=ibf}
C {lab_pin.sym} 240 450 0 0 {name=lRSNb lab=vgn}
T {160k: a DC path that starts the loop and its tails, and lets the operating point converge at ss; under 0.1 uA flows in it} 280 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 280 0 0 {name=CN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 240 250 0 0 {name=lCNa lab=vgn}
C {lab_pin.sym} 240 310 0 0 {name=lCNb lab=ibf}
T {Miller capacitor across the master, 1 pF: the heavy gate line becomes the dominant pole and the DAC node the far one} 280 260 0 0 0.2 0.2 {}
T {gyrator PMOS master, drain held at vref} 860 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MBC l=0.5u w=0.66u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.2244p ad=0.1122p ps=2.68u pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 0 {name=lMBCd lab=dp}
C {lab_pin.sym} 880 0 0 0 {name=lMBCg lab=vgn}
C {lab_pin.sym} 920 30 0 0 {name=lMBCs lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=lMBCb lab=vss}
T {two-finger copy of the NMOS master at the same drain voltage, to save current} 950 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 0 {name=MBP l=0.5u w=2.82u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=0.9588p ad=0.4794p ps=7u pd=3.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 90 0 0 {name=lMBPd lab=vdd}
C {lab_pin.sym} 880 120 0 0 {name=lMBPg lab=vgp}
C {lab_pin.sym} 920 150 0 0 {name=lMBPs lab=dp}
C {lab_pin.sym} 920 120 0 0 {name=lMBPb lab=vdd}
T {two fingers, the PMOS line of both resonators} 950 100 0 0 0.2 0.2 {}
C {cm_amp.sym} 900 260 0 0 {name=XAP}
C {lab_pin.sym} 840 240 0 0 {name=lXAPa lab=vref}
C {lab_pin.sym} 840 260 0 0 {name=lXAPb lab=dp}
C {lab_pin.sym} 840 280 0 0 {name=lXAPc lab=icmp}
C {lab_pin.sym} 960 240 0 0 {name=lXAPd lab=vx}
C {lab_pin.sym} 960 260 0 0 {name=lXAPe lab=vdd}
C {lab_pin.sym} 960 280 0 0 {name=lXAPf lab=vss}
T {inputs swapped: a high dp lowers the sink below} 990 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MX l=0.5u w=0.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1122p ad=0.1122p ps=1.34u pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 370 0 0 {name=lMXd lab=vgp}
C {lab_pin.sym} 880 400 0 0 {name=lMXg lab=vx}
C {lab_pin.sym} 920 430 0 0 {name=lMXs lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=lMXb lab=vss}
T {one finger, mirrors the amplifier output diode} 950 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=MPD l=0.5u w=1.41u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.4794p ad=0.4794p ps=3.5u pd=3.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 490 0 0 {name=lMPDd lab=vdd}
C {lab_pin.sym} 880 520 0 0 {name=lMPDg lab=vgp}
C {lab_pin.sym} 920 550 0 0 {name=lMPDs lab=vgp}
C {lab_pin.sym} 920 520 0 0 {name=lMPDb lab=vdd}
T {one finger, gives the gate line its DC level} 950 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 640 0 0 {name=CP model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 900 610 0 0 {name=lCPa lab=vgp}
C {lab_pin.sym} 900 670 0 0 {name=lCPb lab=dp}
T {Miller capacitor across the PMOS master, 1 pF, as on the NMOS side} 940 620 0 0 0.2 0.2 {}
T {common-mode amplifier tails} 1560 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MT1 l=0.5u w=0.66u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.2244p ad=0.1122p ps=2.68u pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -30 0 0 {name=lMT1d lab=vt}
C {lab_pin.sym} 1580 0 0 0 {name=lMT1g lab=vgn}
C {lab_pin.sym} 1620 30 0 0 {name=lMT1s lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=lMT1b lab=vss}
T {two fingers, about 13 uA} 1650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 120 0 0 {name=MT2 l=0.5u w=2.82u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=0.9588p ad=0.4794p ps=7u pd=3.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 90 0 0 {name=lMT2d lab=vdd}
C {lab_pin.sym} 1580 120 0 0 {name=lMT2g lab=vt}
C {lab_pin.sym} 1620 150 0 0 {name=lMT2s lab=vt}
C {lab_pin.sym} 1620 120 0 0 {name=lMT2b lab=vdd}
T {tail master} 1650 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 240 0 0 {name=MTA1 l=0.5u w=2.82u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=0.9588p ad=0.4794p ps=7u pd=3.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 210 0 0 {name=lMTA1d lab=vdd}
C {lab_pin.sym} 1580 240 0 0 {name=lMTA1g lab=vt}
C {lab_pin.sym} 1620 270 0 0 {name=lMTA1s lab=icma1}
C {lab_pin.sym} 1620 240 0 0 {name=lMTA1b lab=vdd}
T {A, port 1} 1650 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 360 0 0 {name=MTA2 l=0.5u w=2.82u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=0.9588p ad=0.4794p ps=7u pd=3.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 330 0 0 {name=lMTA2d lab=vdd}
C {lab_pin.sym} 1580 360 0 0 {name=lMTA2g lab=vt}
C {lab_pin.sym} 1620 390 0 0 {name=lMTA2s lab=icma2}
C {lab_pin.sym} 1620 360 0 0 {name=lMTA2b lab=vdd}
T {A, port 2} 1650 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=MTB1 l=0.5u w=2.82u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=0.9588p ad=0.4794p ps=7u pd=3.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 450 0 0 {name=lMTB1d lab=vdd}
C {lab_pin.sym} 1580 480 0 0 {name=lMTB1g lab=vt}
C {lab_pin.sym} 1620 510 0 0 {name=lMTB1s lab=icmb1}
C {lab_pin.sym} 1620 480 0 0 {name=lMTB1b lab=vdd}
T {B, port 1} 1650 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MTB2 l=0.5u w=2.82u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=0.9588p ad=0.4794p ps=7u pd=3.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 570 0 0 {name=lMTB2d lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=lMTB2g lab=vt}
C {lab_pin.sym} 1620 630 0 0 {name=lMTB2s lab=icmb2}
C {lab_pin.sym} 1620 600 0 0 {name=lMTB2b lab=vdd}
T {B, port 2} 1650 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 720 0 0 {name=MTN l=0.5u w=2.82u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=0.9588p ad=0.4794p ps=7u pd=3.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 690 0 0 {name=lMTNd lab=vdd}
C {lab_pin.sym} 1580 720 0 0 {name=lMTNg lab=vt}
C {lab_pin.sym} 1620 750 0 0 {name=lMTNs lab=icmn}
C {lab_pin.sym} 1620 720 0 0 {name=lMTNb lab=vdd}
T {NMOS master loop} 1650 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 840 0 0 {name=MTP l=0.5u w=2.82u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=0.9588p ad=0.4794p ps=7u pd=3.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 810 0 0 {name=lMTPd lab=vdd}
C {lab_pin.sym} 1580 840 0 0 {name=lMTPg lab=vt}
C {lab_pin.sym} 1620 870 0 0 {name=lMTPs lab=icmp}
C {lab_pin.sym} 1620 840 0 0 {name=lMTPb lab=vdd}
T {PMOS master loop} 1650 820 0 0 0.2 0.2 {}
T {Q masters} -40 -96.0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MQN l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08p ad=2.72p ps=26.04u pd=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 -30 0 0 {name=lMQNd lab=ibq}
C {lab_pin.sym} 2280 0 0 0 {name=lMQNg lab=ibq}
C {lab_pin.sym} 2320 30 0 0 {name=lMQNs lab=vss}
C {lab_pin.sym} 2320 0 0 0 {name=lMQNb lab=vss}
T {Q master of both resonators} 2350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 120 0 0 {name=MQC l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08p ad=2.72p ps=26.04u pd=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 90 0 0 {name=lMQCd lab=vqp}
C {lab_pin.sym} 2280 120 0 0 {name=lMQCg lab=ibq}
C {lab_pin.sym} 2320 150 0 0 {name=lMQCs lab=vss}
C {lab_pin.sym} 2320 120 0 0 {name=lMQCb lab=vss}
T {copies the Q current into the PMOS Q master} 2350 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 240 0 0 {name=MQP l=0.5u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=10.2p ad=8.16p ps=63.4u pd=50.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 210 0 0 {name=lMQPd lab=vdd}
C {lab_pin.sym} 2280 240 0 0 {name=lMQPg lab=vqp}
C {lab_pin.sym} 2320 270 0 0 {name=lMQPs lab=vqp}
C {lab_pin.sym} 2320 240 0 0 {name=lMQPb lab=vdd}
T {PMOS Q master} 2350 220 0 0 0.2 0.2 {}
T {mid-supply reference} 2860 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 2900 0 0 0 {name=RR1 w=0.5u l=135u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 -30 0 0 {name=lRR1a lab=vdd}
C {lab_pin.sym} 2900 30 0 0 {name=lRR1b lab=vref}
T {400k, the vdd/2 reference} 2940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 0 0 0 {name=RR2 w=0.5u l=135u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -30 0 0 {name=lRR2a lab=vref}
C {lab_pin.sym} 3000 30 0 0 {name=lRR2b lab=vss}
T {400k} 3040 -20 0 0 0.2 0.2 {}
