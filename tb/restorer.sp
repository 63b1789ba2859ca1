* restorer decide and hold thresholds
.include $ROOT/tb/supply.inc
.include $ROOT/spice/extractor.spice
.include $ROOT/spice/restorer.spice

* The blocks above are schematics, and so are this bench's figures. The drawn
* core is judged in its own configuration and in the macro benches.

* every block on vbn
vrail vdd 0 {vdd}
vgnd vss 0 0
ven bias_en vss {vdd}
vlow low vss 0
xbias vdd vss bias_en vbn bench_bias
xshift vdd vss vbn low bias_en ls_out level_shifter
xtrack vdd vss ls_out baseline low low baseline_tracker

* A balanced extractor sets the input common mode at its real output level, so
* the thresholds are read where the macro puts them at every corner and supply.
xext vdd vss ls_out ls_out vbn cmp cmn extractor
cwcmp cmp vss 15f
cwcmn cmn vss 15f

* triangle of +-300 mV, slow against the decision time
vdiff diff vss pwl(0 -0.3 6u 0.3 12u -0.3)
epos inp_src cmp diff vss 0.5
eneg inn_src cmp diff vss -0.5
rsrcp inp_src inp 22k
rsrcn inn_src inn 22k
cwinp inp vss 15f
cwinn inn vss 15f
vclk clk vss {vdd}
xrest vdd vss inp inn clk vbn bias_en rx restorer
crx rx vss 10f

* Hold the clock high for the decide thresholds, then low for the hold ones.
.control
set num_threads=1
save v(rx) v(diff) v(vdd)
tran 2n 12u
let half = v(vdd)/2
meas tran decide_up find v(diff) when v(rx)=half rise=1
meas tran decide_down find v(diff) when v(rx)=half fall=1
let decide_gap_mv = 1000*(decide_up - decide_down)
print decide_gap_mv
alter vclk dc=0
tran 2n 12u
let half = v(vdd)/2
meas tran hold_up find v(diff) when v(rx)=half rise=1
meas tran hold_down find v(diff) when v(rx)=half fall=1
let hold_gap_mv = 1000*(hold_up - hold_down)
print hold_gap_mv
.endc
.end
