# Logic top views for the macro

foreach name {VIEWS_ODB VIEWS_LEF VIEWS_VERILOG} {
  if { ![info exists ::env($name)] } {
    puts stderr "error: $name is not set"
    exit 1
  }
}
if { ![file readable $::env(VIEWS_ODB)] } {
  puts stderr "error: cannot read $::env(VIEWS_ODB)"
  exit 1
}
read_db $::env(VIEWS_ODB)

# write the routed block as a LEF macro
# Obstructions keep the routed shapes as drawn rather than one block a layer,
# which would also cover the metal3 pins at the west edge.
write_abstract_lef $::env(VIEWS_LEF)

# write the netlist with every cell placed
# The flow's own netlist leaves out the antenna diodes, taps and fillers,
# and a diode is a device that LVS counts.
write_verilog -include_pwr_gnd $::env(VIEWS_VERILOG)
