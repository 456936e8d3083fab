v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist cm_amp"
template="name=XA1"}
V {}
S {}
E {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 40 0 {}
L 4 -40 40 40 0 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 40 0 60 0 {}
L 4 40 20 60 20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inp dir=inout sim_pinnumber=1}
B 5 -62.5 -2.5 -57.5 2.5 {name=inn dir=inout sim_pinnumber=2}
B 5 57.5 -22.5 62.5 -17.5 {name=out dir=inout sim_pinnumber=3}
B 5 -62.5 17.5 -57.5 22.5 {name=ib dir=inout sim_pinnumber=4}
B 5 57.5 -2.5 62.5 2.5 {name=vdd dir=inout sim_pinnumber=5}
B 5 57.5 17.5 62.5 22.5 {name=vss dir=inout sim_pinnumber=6}
T {@name} -35 -55 0 0 0.2 0.2 {}
T {cm_amp} -30 -5 0 0 0.2 0.2 {}
