* extractor gain and bandwidth
.include $ROOT/tb/supply.inc
.include $ROOT/spice/extractor.spice
.include $ROOT/spice/restorer.spice

* The blocks above are schematics, and so are this bench's figures. The drawn
* core is judged in its own configuration and in the macro benches.

* differential input about the level shifter's own operating point, every block on vbn
vrail vdd 0 {vdd}
vgnd vss 0 0
ven bias_en vss {vdd}
vlow low vss 0
xbias vdd vss bias_en vbn bench_bias
xshift vdd vss vbn low bias_en ls_dc level_shifter
vsig ls_out ls_dc dc 0 ac 0.5
vbase ls_dc baseline dc 0 ac 0.5
xext vdd vss ls_out baseline vbn outp outn extractor
xrest vdd vss outp outn low vbn bias_en rx restorer
xtrack vdd vss ls_dc tracked low low baseline_tracker

* estimated wire loads, as in the macro
xwires vss vbn ls_out baseline outp outn rx bench_wires

.control
set num_threads=1
save v(outp) v(outn)
ac dec 20 100k 1g
let gain = vm(outp,outn)
meas ac extractor_gain find gain at=100k
let corner = extractor_gain/sqrt(2)
meas ac pole_hz when gain=corner fall=1
let pole_mhz = pole_hz/1e6
print pole_mhz
.endc
.end
