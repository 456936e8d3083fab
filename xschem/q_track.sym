v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XQ1"}
V {}
S {}
E {}
L 4 -50 -40 50 -40 {}
L 4 50 -40 50 40 {}
L 4 50 40 -50 40 {}
L 4 -50 40 -50 -40 {}
L 4 -70 -20 -50 -20 {}
L 4 50 -20 70 -20 {}
L 4 -70 20 -50 20 {}
L 4 50 20 70 20 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=ic dir=inout sim_pinnumber=1}
B 5 67.5 -22.5 72.5 -17.5 {name=iq dir=inout sim_pinnumber=2}
B 5 -72.5 17.5 -67.5 22.5 {name=vdd dir=inout sim_pinnumber=3}
B 5 67.5 17.5 72.5 22.5 {name=vss dir=inout sim_pinnumber=4}
T {@name} -45 -55 0 0 0.2 0.2 {}
T {q_track} -25 -5 0 0 0.2 0.2 {}
