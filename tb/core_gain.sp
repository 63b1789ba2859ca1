* core extractor gain
.include $ROOT/tb/core_drive.inc

* small signal about the level shifter's level
vdiff diff vss dc 0 ac 1

* restorer deciding, output into the macro's buffer
vclk clk vss {vdd}
xcore vdd vss ls_out baseline vbn clk bias_en rx core
xbuf rx vss vss vdd vdd rx_data sky130_fd_sc_hd__buf_2
cwrx rx vss 10f

* Read the extractor's outputs inside the core, loaded by the restorer's input
* pair and their own extracted wiring.
.control
set num_threads=1
save v(xcore.outp) v(xcore.outn) v(ls_out) v(baseline)
ac dec 10 10k 1meg
let gain = vm(xcore.outp, xcore.outn)/vm(ls_out, baseline)
meas ac extractor_gain find gain at=100k
.endc
.end
