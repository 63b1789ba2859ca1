* bias mirror and its power-down
.include $ROOT/tb/supply.inc
.include $ROOT/spice/bias_mirror.spice
.include $ROOT/spice/level_shifter.spice
.include $ROOT/spice/baseline_tracker.spice
.include $ROOT/spice/core.spice

* rail, reference and one bias_en for the mirror and the core
vrail vdd 0 {vdd}
vgnd vss 0 0
von on vss 1
ven bias_en vss pwl(0 {vdd} 1u {vdd} 1.01u 0)
vpre precharge vss pwl(0 0 1u 0 1.01u {vdd})
vlow low vss 0
xref vdd iref vss on reference
xbias vdd vss iref bias_en vbn bias_mirror

* Every block on vbn as in the macro, with the restorer clock held low as the
* clock gate holds it in power-down. Precharge rises as bias_en falls, as the
* sequencer drives it on power-down entry, so the level shifter's filter
* discharges through vbn's clamp. The level shifter's two sinks return through
* vsink, which meters the mirrored unit current with no extra load on vbn.
vsink vss sink_vss 0
xshift vdd sink_vss vbn precharge bias_en ls_out level_shifter
xtrack vdd vss ls_out baseline precharge low baseline_tracker
xcore vdd vss ls_out baseline vbn low bias_en rx core

* estimated wire loads, as in the macro
cwvbn vbn vss 40f
cwls ls_out vss 20f
cwbase baseline vss 15f
cwrx rx vss 10f
cwbias bias_en vss 20f
cwpre precharge vss 10f

* Sink currents are averaged over a window, because a single time point carries
* the integration's ringing of the junction charge, a few nA either way. The
* level shifter's output still rises after power-down, so the off current also
* holds the charging of the sinks' drain junctions.
.control
set num_threads=1
save v(vbn) i(vsink)
tran 1n 2u
meas tran vbn_on find v(vbn) at=0.9u
meas tran sink_on avg i(vsink) from=0.8u to=0.9u
meas tran vbn_off find v(vbn) at=2u
meas tran sink_off avg i(vsink) from=1.8u to=2u
meas tran fall_start when v(vbn)=0.9*vbn_on fall=1 from=1u
meas tran fall_end when v(vbn)=0.1*vbn_on fall=1 from=1u
meas tran settle when v(vbn)=0.01 fall=1 from=1u
let vbn_on_mv = vbn_on*1000
let unit_ua = -sink_on/2*1e6
let vbn_off_mv = vbn_off*1000
let unit_off_na = -sink_off/2*1e9
let vbn_fall_ns = (fall_end - fall_start)*1e9
let vbn_settle_ns = (settle - 1u)*1e9
print vbn_on_mv unit_ua vbn_off_mv unit_off_na vbn_fall_ns vbn_settle_ns
.endc
.end
