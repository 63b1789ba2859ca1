* power-down current
.include $ROOT/tb/supply.inc
.include $ROOT/spice/kea_rail.spice
.include $ROOT/build/synth/sequencer_cells.spice

* rail, with the logic supply and the sequencer measured apart
vrail src vss {vdd}
vgnd vss 0 0
xnet src die vss supply_network
vana die vdd 0
vlogic die vccd 0
vseq die vccd_seq 0

* reference gated, bench clock running from the bench side of the meters, enable low
von on vss 0
xref die iref vss on reference
xclk die vss clk bench_clock
vlow low vss 0

* Synthesised sequencer as kit cells, clocked by the macro's gated clock, which
* stays low with enable. rst_n is tied ahead of the meter, so that vseq carries
* the cells' supply current alone.
xseq clk_seq die low bias_en precharge track clk_en ready vccd_seq vss sequencer_cells

xdut vdd vccd vss iref clk low bias_en precharge track clk_en rx_data clk_seq kea_rail

* Average over the last microsecond, after every node has settled from start-up.
.control
set num_threads=1
save i(vana) i(vlogic) i(vseq)
tran 1n 3u
meas tran ianalog avg i(vana) from=2u to=3u
meas tran ilogic avg i(vlogic) from=2u to=3u
meas tran isequencer avg i(vseq) from=2u to=3u
let ipd_na = ianalog*1e9
let vccd_clock_na = ilogic*1e9
let logic_na = isequencer*1e9
print ipd_na vccd_clock_na logic_na
.endc
.end
