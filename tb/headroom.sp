* extractor tail headroom
.include $ROOT/tb/supply.inc
.include $ROOT/spice/extractor.spice
.include $ROOT/spice/restorer.spice

* The blocks above are schematics, and so are this bench's figures. The drawn
* core is judged in its own configuration and in the macro benches.

* front end from the blocks' own subcircuits, biased as in the macro
vrail vdd 0 {vdd}
vgnd vss 0 0
ven bias_en vss {vdd}
vlow low vss 0
xbias vdd vss bias_en vbn bench_bias
xshift vdd vss vbn low bias_en ls_out level_shifter
xtrack vdd vss ls_out baseline low low baseline_tracker
xext vdd vss ls_out baseline vbn outp outn extractor
xrest vdd vss outp outn low vbn bias_en rx restorer

* The margin is the tail's drain voltage less the vdsat of its four units, read from
* the extractor's own schematic instance, so the bench is unchanged once the core is drawn.
.control
set num_threads=1
op
let vds_tail = v(xext.tail)
let vdsat_tail = @m.xext.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin_mv = (vds_tail - vdsat_tail)*1000
let load_vsg_v = v(vdd) - v(ls_out)
let tail_ua = 4e6*@m.xext.xtail1.msky130_fd_pr__nfet_01v8[id]
print vds_tail vdsat_tail tail_ua
print tail_margin_mv load_vsg_v
.endc
.end
