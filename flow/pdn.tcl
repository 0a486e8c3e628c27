# Power grid of the clock generator

# Connect the cells to vdd and vss
add_global_connection -net vdd -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net vdd -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net vss -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net vss -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

# Rails on met1, pins on met4 stripes
set_voltage_domain -name CORE -power vdd -ground vss
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 10.0 -offset 3.0
add_pdn_connect -grid grid -layers {met1 met4}
