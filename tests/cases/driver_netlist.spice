* driver netlist
* written by tests/cases/write_cases.py
.subckt driver_probe vdd t
rhot vdd t 1k tc1=0.01
rcold t 0 1k
.ends
