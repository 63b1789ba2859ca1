* restorer decide and hold thresholds
.include $ROOT/tb/supply.inc

* extractor-level input about its common mode, triangle of +-100 mV
vrail vdd 0 {vdd}
vgnd vss 0 0
ven bias_en vss {vdd}
xbias vdd vss bias_en vbn bench_bias
vcm cm vss {vdd-0.15}
vdiff diff vss pwl(0 -0.1 2u 0.1 4u -0.1)
epos inp cm diff vss 0.5
eneg inn cm diff vss -0.5
vclk clk vss {vdd}
xrest vdd vss inp inn clk vbn bias_en rx restorer
crx rx vss 10f

* Hold the clock high for the decide thresholds, then low for the hold ones.
.control
set num_threads=1
save v(rx) v(diff) v(vdd)
tran 2n 4u
let half = v(vdd)/2
meas tran decide_up find v(diff) when v(rx)=half rise=1
meas tran decide_down find v(diff) when v(rx)=half fall=1
let decide_gap_mv = 1000*(decide_up - decide_down)
print decide_gap_mv
alter vclk dc=0
tran 2n 4u
let half = v(vdd)/2
meas tran hold_up find v(diff) when v(rx)=half rise=1
meas tran hold_down find v(diff) when v(rx)=half fall=1
let hold_gap_mv = 1000*(hold_up - hold_down)
print hold_gap_mv
.endc
.end
