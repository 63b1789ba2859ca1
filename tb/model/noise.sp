* receiver front end noise
.include $ROOT/tb/supply.inc
.include $ROOT/spice/bias_mirror.spice
.include $ROOT/spice/level_shifter.spice
.include $ROOT/spice/baseline_tracker.spice
.include $ROOT/spice/core.spice

* rail with a small-signal source, tracker released, restorer deciding
vrail vdd 0 dc {vdd} ac 1
vgnd vss 0 0
ven bias_en vss {vdd}
vlow low vss 0
xbias vdd vss bias_en vbn bench_bias
xshift vdd vss vbn ls_out level_shifter
xtrack vdd vss ls_out baseline low low baseline_tracker
xcore vdd vss ls_out baseline vbn bias_en bias_en rx core
xbuf rx vss vss vdd vdd rx_data sky130_fd_sc_hd__buf_2

* macro wire loads outside the core
cwvbn vbn vss 40f
cwls ls_out vss 20f
cwbase baseline vss 15f
cwrx rx vss 10f

.control
set num_threads=1
noise v(xcore.xrestore_a, xcore.xrestore_b) vrail dec 20 10k 10g 1
print all > noise_summary.txt
setplot noise1
print onoise_spectrum[0]
setplot noise2
print onoise_total
.endc
.end
