# Keep every cell and net

# Protect the netlist from the flow's resizer and buffering: each cell is one of
# the SPICE netlist's, which LVS matches one for one.
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
