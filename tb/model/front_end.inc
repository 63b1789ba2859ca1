* receiver front end for the small-signal and noise runs
* vdecided sets the DC difference at the core's input, 0 V unless a deck alters it.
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
xshift vdd vss vbn low bias_en ls_out level_shifter
xtrack vdd vss ls_out baseline low low baseline_tracker
vdecided core_base baseline dc 0
xcore vdd vss ls_out core_base vbn bias_en bias_en rx core
xbuf rx vss vss vdd vdd rx_data sky130_fd_sc_hd__buf_2

* macro wire loads outside the core
cwvbn vbn vss 40f
cwls ls_out vss 20f
cwbase baseline vss 15f
cwrx rx vss 10f
