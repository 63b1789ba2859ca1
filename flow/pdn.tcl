# Logic top power grid

# supply nets
add_global_connection -net vccd -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net vccd -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net vss -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net vss -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power vccd -ground vss

# rails and straps
# The chip's metal5 grid crosses the macro, so the grid stops at metal4. The
# straps run to the die's edge, where the macro extends them to its own.
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -pitch 5.44 -offset 0 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.14 -offset 13.57 -extend_to_boundary
add_pdn_connect -grid grid -layers {met1 met4}
