* power-down current
.include $ROOT/tb/supply.inc
.include $ROOT/spice/receiver.spice
.include $ROOT/build/macro/kea_logic.spice

* rail, with the logic supply and the logic top measured apart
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

* Pulse rst_n at the start, from the bench side of the meters. Enable low
* clears every register but the command and wake_cpu, which would otherwise
* keep whatever state the operating point gave them.
vrst rst_n vss pwl(0 0 100n 0 101n {vdd})

* The routed logic top as kit cells, as the macro holds it, clocked by the
* macro's gated clock, which stays low with enable. The address straps take
* the macro's A6, highest bit first, the highs from the cells' own supply.
xlogic clk_seq rst_n low low low rx_data
+ vccd_seq vss vccd_seq vss vss vccd_seq vccd_seq vss
+ bias_en precharge track clk_en ready idle wake_cpu cmd_valid
+ cmd_7 cmd_6 cmd_5 cmd_4 cmd_3 cmd_2 cmd_1 cmd_0 vccd_seq vss kea_logic

xdut vdd vccd vss iref clk low bias_en precharge track clk_en rx_data clk_seq receiver

* Average over the last microsecond, after every node has settled from start-up.
.control
set num_threads=1
save i(vana) i(vlogic) i(vseq)
tran 1n 3u
meas tran ianalog avg i(vana) from=2u to=3u
meas tran ilogic avg i(vlogic) from=2u to=3u
meas tran icells avg i(vseq) from=2u to=3u
let ipd_na = ianalog*1e9
let vccd_clock_na = ilogic*1e9
let logic_na = icells*1e9
print ipd_na vccd_clock_na logic_na
.endc
.end
