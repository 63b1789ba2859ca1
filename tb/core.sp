* core delay from the extractor input
.include $ROOT/tb/core_drive.inc

* +-75 mV differential steps, 2 ns edges
vstep diff vss pwl(0 -0.075 1u -0.075 1.002u 0.075 1.2u 0.075 1.202u -0.075)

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
