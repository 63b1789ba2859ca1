* Macro on the rail, logic as kit cells
.include $ROOT/tb/rail.inc
.include $ROOT/spice/kea_rail.spice

* strap the address to A6 and hold wake_ack low
vaddr_high addr_high vss {vdd}

xdut vdd vccd vss iref clk enable rst_n listen vss
+ addr_high vss addr_high vss vss addr_high addr_high vss
+ rx_data ready idle wake_cpu cmd_valid cmd7 cmd6 cmd5 cmd4 cmd3 cmd2 cmd1 cmd0 kea_rail
