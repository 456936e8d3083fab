* Resonator core

.subckt core pa na pb nb ibfa ibfb ibqa ibqb vdd vss

* Resonators
xa pa na ibfa ibqa vdd vss ai
xb pb nb ibfb ibqb vdd vss ai

* Coupling, k = C12 / Cnode near 0.035
xc12p pa pb cap_cmim w=2.7u l=2.7u m=1
xc12n na nb cap_cmim w=2.7u l=2.7u m=1

.ends core
