* Resonator core

.subckt core pa na pb nb ibfa ibfb ibqa ibqb vdd vss

* Resonators
xa pa na ibfa ibqa vdd vss ai
xb pb nb ibfb ibqb vdd vss ai

* Coupling, 15.9 fF for k = C12 / Cnode near 0.035 on a 0.45 pF node
xc12p pa pb cap_cmim w=3.2u l=3.2u m=1
xc12n na nb cap_cmim w=3.2u l=3.2u m=1

.ends core
