* driver netlist with a missing file
* written by tests/cases/write_cases.py
.include no_such_file.spice
