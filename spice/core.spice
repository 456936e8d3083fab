* Resonator core

* The inner port nodes (p2, n2) of each resonator are ports too, so that benches reach them by one
* name in the schematic and the extraction.
.subckt core pa na pb nb pa2 na2 pb2 nb2 ibf ibq vdd vss

* Masters of both resonators
* One cell biases A and B, so that the mismatch of its masters moves both alike.
xbias ibf ibq vgn vgp vqp vref icma1 icma2 icmb1 icmb2 vdd vss ai_bias

* Resonators
xa pa na pa2 na2 vgn vgp ibq vqp vref icma1 icma2 vdd vss ai
xb pb nb pb2 nb2 vgn vgp ibq vqp vref icmb1 icmb2 vdd vss ai

* Coupling, 15.9 fF for k = C12 / Cnode near 0.035 on a 0.45 pF node
xc12p pa pb cap_cmim w=3.2u l=3.2u m=1
xc12n na nb cap_cmim w=3.2u l=3.2u m=1

.ends core
