* core thresholds at its own inputs
.include $ROOT/tb/core_drive.inc

* triangle of +-60 mV about the level shifter's level
vdiff diff vss pwl(0 -0.06 6u 0.06 12u -0.06)

vclk clk vss {vdd}
xcore vdd vss ls_out baseline vbn clk bias_en rx core
xbuf rx vss vss vdd vdd rx_data sky130_fd_sc_hd__buf_2
cwrx rx vss 10f

* Hold the clock high for the decide thresholds, then low for the hold ones.
* The restorer's own limits, 10 mV and 50 mV, are referred to this input by
* the extractor's gain, at most 6 and at least 4, which gives 1.67 mV and 12.5 mV.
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
