* level shifter through a wake-up and back into power-down
.include $ROOT/tb/supply.inc
.include $ROOT/spice/bias_mirror.spice
.include $ROOT/spice/level_shifter.spice
.include $ROOT/spice/baseline_tracker.spice
.include $ROOT/spice/core.spice

* still rail, reference on
vrail vdd 0 {vdd}
vgnd vss 0 0
von on vss 1
xref vdd iref vss on reference

* Controls in the wake-up order, four bias and six precharge cycles of 50 ns.
* Precharge is high from power-down through the precharge phase, and enable
* low clears bias_en and sets precharge at once.
vbias bias_en vss pwl(0 0 100n 0 101n {vdd} 2500n {vdd} 2501n 0)
vpre precharge vss pwl(0 {vdd} 600n {vdd} 601n 0 2500n 0 2501n {vdd})
vtrk track vss pwl(0 0 600n 0 601n {vdd} 1300n {vdd} 1301n 0)
vlow low vss 0

* every block on vbn as in the macro, restorer clock held low
xbias vdd vss iref bias_en vbn bias_mirror
xshift vdd vss vbn precharge bias_en ls_out level_shifter
xtrack vdd vss ls_out baseline precharge track baseline_tracker
xcore vdd vss ls_out baseline vbn low bias_en rx core

* estimated wire loads, as in the macro
cwvbn vbn vss 40f
cwls ls_out vss 20f
cwbase baseline vss 15f
cwrx rx vss 10f
cwbias bias_en vss 20f
cwpre precharge vss 10f
cwtrk track vss 10f

.control
set num_threads=1
save v(vdd) v(vbn) v(xshift.vbn_ls) v(ls_out) v(baseline)
tran 0.5n 3u

* wake-up: vbn, and the filtered line through the bypass, to within 1 mV
let band = 0.001
meas tran vbn_final find v(vbn) at=2.4u
meas tran vbn_settled when v(vbn)=vbn_final-band rise=1 from=100n
let vbn_settle_ns = (vbn_settled - 101n)*1e9
meas tran vbn_ls_final find v(xshift.vbn_ls) at=2.4u
meas tran vbn_ls_settled when v(xshift.vbn_ls)=vbn_ls_final-band rise=1 from=100n
let vbn_ls_settle_ns = (vbn_ls_settled - 101n)*1e9

* release: the bypass's charge when precharge falls, read 20 ns later, after
* the tracker switches' own spike on ls_out has died away
meas tran vbn_ls_before find v(xshift.vbn_ls) at=598n
meas tran vbn_ls_after find v(xshift.vbn_ls) at=621n
meas tran ls_before find v(ls_out) at=598n
meas tran ls_after find v(ls_out) at=621n
meas tran ls_final find v(ls_out) at=2.4u
let vbn_ls_release_mv = (vbn_ls_after - vbn_ls_before)*1000
let ls_release_mv = (ls_after - ls_before)*1000
let ls_drift_mv = (ls_final - ls_before)*1000

* power-down entry: the clamp takes ls_out to the rail
let near_rail = v(vdd) - v(ls_out)
meas tran clamp_at when near_rail=0.01 fall=last from=2.5u
let ls_clamp_ns = (clamp_at - 2.501u)*1e9
meas tran vbn_ls_off find v(xshift.vbn_ls) at=3u
let vbn_ls_off_mv = vbn_ls_off*1000
print vbn_settle_ns vbn_ls_settle_ns vbn_ls_release_mv ls_release_mv ls_drift_mv ls_clamp_ns vbn_ls_off_mv
.endc
.end
