* power-down current
.include $ROOT/tb/supply.inc
.include $ROOT/spice/kea_rail.spice

* rail, with the logic supply measured apart
vrail src vss {vdd}
vgnd vss 0 0
xnet src die vss supply_network
vana die vdd 0
vlogic die vccd 0

* reference gated, bench clock running from the bench side of the meters, controls low
von on vss 0
xref die iref vss on reference
xclk die vss clk bench_clock
vlow low vss 0

xdut vdd vccd vss iref clk low low low low low rx_data clk_seq kea_rail

* Average over the last microsecond, after every node has settled from start-up.
.control
set num_threads=1
save i(vana) i(vlogic)
tran 1n 3u
meas tran ianalog avg i(vana) from=2u to=3u
meas tran ilogic avg i(vlogic) from=2u to=3u
let ipd_na = ianalog*1e9
let vccd_clock_na = ilogic*1e9
print ipd_na vccd_clock_na
.endc
.end
