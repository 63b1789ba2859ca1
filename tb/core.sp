* core delay from the extractor input
.include $ROOT/tb/supply.inc
.include $ROOT/spice/bias_mirror.spice
.include $ROOT/spice/level_shifter.spice

* bias from the bench reference through the macro's mirror
vrail vdd 0 {vdd}
vgnd vss 0 0
ven bias_en vss {vdd}
xbias vdd vss bias_en vbn bench_bias
xshift vdd vss vbn ls_dc level_shifter
cwvbn vbn vss 40f

* +-75 mV differential steps about the level shifter's level, 2 ns edges
* The sources sit behind 6.8 kOhm, the level shifter's output resistance at tt.
vstep diff vss pwl(0 -0.075 1u -0.075 1.002u 0.075 1.2u 0.075 1.202u -0.075)
epos ls_src ls_dc diff vss 0.5
eneg base_src ls_dc diff vss -0.5
rsrcls ls_src ls_out 6.8k
rsrcbase base_src baseline 6.8k
cwls ls_out vss 20f
cwbase baseline vss 15f

* restorer deciding, output into the macro's buffer
vclk clk vss {vdd}
xcore vdd vss ls_out baseline vbn clk bias_en rx core
xbuf rx vss vss vdd vdd rx_data sky130_fd_sc_hd__buf_2
cwrx rx vss 10f

* Time each edge from the middle of its input ramp.
.control
set num_threads=1
save v(rx) v(vdd)
tran 0.1n 1.4u 0.9u
let half = v(vdd)/2
meas tran rise_at when v(rx)=half rise=1 from=1u
meas tran fall_at when v(rx)=half fall=1 from=1.2u
let rise_ns = (rise_at - 1.001u)*1e9
let fall_ns = (fall_at - 1.201u)*1e9
let tpd_ns = max(rise_ns, fall_ns)
print rise_ns fall_ns tpd_ns
.endc
.end
