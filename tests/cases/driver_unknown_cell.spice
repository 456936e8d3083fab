* driver netlist with an unknown cell
* written by tests/cases/write_cases.py
xcell a 0 no_such_cell
