# Clock generator timing, one corner and one clk edge

set results $::env(FLOW_RESULTS)
set edge $::env(FLOW_EDGE)

# Read the routed block with one Liberty
read_liberty $::env(FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design clkgen

# Read the parasitics
read_spef $results/6_final.spef

# Cut the loop where the edge cannot pass
# On the hold edge (clk falling) p2_delayed stays low until after p2 rises, and
# on the track edge p1_delayed stays low until after p1 rises, so each edge's
# paths miss one NOR input. Disconnect that input: set_disable_timing does not
# steer the timer's own loop cut, which may fall on the other NOR.
if {$edge eq "hold"} {
  disconnect_pin p2_delayed track_gate/B
  set from -fall_from
} elseif {$edge eq "track"} {
  disconnect_pin p1_delayed hold_gate/B
  set from -rise_from
} else {
  error "FLOW_EDGE must be hold or track, not $edge"
}

# Read the constraints
read_sdc $::env(FLOW_SDC)
if {[info exists ::env(FLOW_NO_DERATE)]} {
  unset_timing_derate
}

# Report the edge's paths
report_disabled_edges
foreach port {p1 p1b p1e p2 p2b} {
  set ends [find_timing_paths -path_delay max $from [get_ports clk] -to [get_ports $port]]
  if {[llength $ends] != 1} {
    error "no constrained path from clk to $port"
  }
  set end [lindex $ends 0]
  report_checks -path_delay max $from [get_ports clk] -to [get_ports $port] -fields {slew cap}
  puts "${port}_arrival_ns = [get_property [lindex [get_property $end points] end] arrival]"
  puts "${port}_slack_ns = [get_property $end slack]"
}

# Write the SDF when asked
if {[info exists ::env(FLOW_SDF)]} {
  write_sdf -no_timestamp -no_version -include_typ -digits 4 $::env(FLOW_SDF)
}
