* level shifter isolation from the bias line
.include $ROOT/tb/supply.inc
.include $ROOT/spice/bias_mirror.spice
.include $ROOT/spice/level_shifter.spice
.include $ROOT/spice/baseline_tracker.spice
.include $ROOT/spice/extractor.spice
.include $ROOT/spice/restorer.spice

* still rail, every block on vbn as in the macro, tracker released
vrail vdd 0 {vdd}
vgnd vss 0 0
ven bias_en vss {vdd}
vlow low vss 0
xbias vdd vss bias_en vbn bench_bias
xshift vdd vss vbn low bias_en ls_out level_shifter
xtrack vdd vss ls_out baseline low low baseline_tracker
xext vdd vss ls_out baseline vbn outp outn extractor
xrest vdd vss outp outn low vbn bias_en rx restorer
xwires vss vbn ls_out baseline outp outn rx bench_wires

* A small-signal current into vbn stands for the core's kicks on the shared
* line. The figures are ratios to vbn itself, so the current's size drops out.
ikick vss vbn dc 0 ac 1u

.control
set num_threads=1
save v(ls_out) v(vbn)
ac dec 40 10k 100meg
let vbn_gain = vm(ls_out)/vm(vbn)
meas ac ls_vbn_gain_20mhz find vbn_gain at=20meg
meas ac ls_vbn_gain_10khz find vbn_gain at=10k
let vbn_shape = vbn_gain/ls_vbn_gain_10khz
meas ac corner when vbn_shape=0.7071 fall=1
let ls_vbn_corner_mhz = corner/1e6
print ls_vbn_corner_mhz
.endc
.end
