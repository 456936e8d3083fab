* Resonator core

* The inner port nodes (p2, n2) of each resonator are ports too, so that benches reach them by one
* name in the schematic and the extraction.
.subckt core pa na pb nb pa2 na2 pb2 nb2 ibfa ibfb ibqa ibqb vdd vss

* Resonators
xa pa na pa2 na2 ibfa ibqa vdd vss ai
xb pb nb pb2 nb2 ibfb ibqb vdd vss ai

* Coupling, 15.9 fF for k = C12 / Cnode near 0.035 on a 0.45 pF node
xc12p pa pb cap_cmim w=3.2u l=3.2u m=1
xc12n na nb cap_cmim w=3.2u l=3.2u m=1

.ends core
