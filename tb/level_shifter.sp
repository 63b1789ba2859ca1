* level shifter gain to 20 MHz
.include $ROOT/tb/supply.inc
.include $ROOT/spice/bias_mirror.spice
.include $ROOT/spice/level_shifter.spice
.include $ROOT/spice/baseline_tracker.spice
.include $ROOT/spice/extractor.spice
.include $ROOT/spice/restorer.spice

* signoff replaces the copies above of every cell that the configuration lists,
* with its extraction where the configuration gives a layout. The extractor and
* restorer stay schematics here, because the drawn core joins them in one cell.

* rail with a small-signal source, every block on vbn as in the macro
vrail vdd 0 dc {vdd} ac 1
vgnd vss 0 0
ven bias_en vss {vdd}
vlow low vss 0
xbias vdd vss bias_en vbn bench_bias
xshift vdd vss vbn low bias_en ls_out level_shifter
xtrack vdd vss ls_out baseline low low baseline_tracker
xext vdd vss ls_out baseline vbn outp outn extractor
xrest vdd vss outp outn low vbn bias_en rx restorer

* estimated wire loads, as in the macro
xwires vss vbn ls_out baseline outp outn rx bench_wires

.control
set num_threads=1
op
let ls_ratio = v(ls_out)/v(vdd)
let load_vsg_v = v(vdd) - v(ls_out)
print ls_ratio load_vsg_v
save v(ls_out) v(vdd)
ac dec 20 100k 100meg
meas ac ls_gain_20mhz find vm(ls_out) at=20meg
meas ac ls_gain_1mhz find vm(ls_out) at=1meg
.endc
.end
