* driver netlist with a missing file
.include no_such_file.spice
