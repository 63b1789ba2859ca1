* Routed logic top alone on its kit cells, on a quiet supply, with its vccd
* pin measured apart. The including deck defines tx_data, the rail steps that
* give the half-symbol levels, and drives listen.

.include $ROOT/build/macro/kea_logic.spice

vgnd vss 0 0
vbench bench vss {vdd}
vlogic bench vccd 0

* the macro's 20 MHz clock, gated by enable through a kit AND as the receiver
* gates it, both on the bench side of the meter
xclk bench vss clk bench_clock
ven enable_raw vss pwl(0 0 275.5n 0 276.5n {vdd})
xen enable_raw vss vss bench bench enable sky130_fd_sc_hd__buf_2
xgate clk enable vss vss bench bench clk_seq sky130_fd_sc_hd__and2_1
vrst rst_raw vss pwl(0 0 20n 0 21n {vdd})
xrst rst_raw vss vss bench bench rst_n sky130_fd_sc_hd__buf_2

* rx_data as the receiver gives it: each half-symbol's level 15 ns after its
* boundary, inside the clock's high phase, through a digital delay and a kit
* buffer
xtx tx_steps vss tx_data
arx_in [tx_steps] [rx_sampled] rx_adc
.model rx_adc adc_bridge(in_low=0 in_high=0)
arx_delay rx_sampled rx_delayed rx_delay
.model rx_delay d_buffer(rise_delay=15n fall_delay=15n)
arx_out [rx_delayed] [rx_level] rx_dac
.model rx_dac dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
xrx rx_level vss vss bench bench rx_data sky130_fd_sc_hd__buf_2

* address A6, wake_ack low
xlogic clk_seq rst_n enable listen vss rx_data
+ bench vss bench vss vss bench bench vss
+ bias_en precharge track clk_en ready idle wake_cpu cmd_valid
+ cmd7 cmd6 cmd5 cmd4 cmd3 cmd2 cmd1 cmd0 vccd vss kea_logic
