* driver netlist with an unknown cell
xcell a 0 no_such_cell
