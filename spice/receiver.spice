* Receiver
.include bias_mirror.spice
.include level_shifter.spice
.include baseline_tracker.spice
.include core.spice

.subckt receiver vdd vccd vss iref clk enable bias_en precharge track clk_en rx_data clk_seq

* sequencer clock, stopped while enable is low
xclkand clk enable vss vss vccd vccd clk_seq sky130_fd_sc_hd__and2_1

* control buffers
xbufbias bias_en vss vss vccd vccd bias_en_i sky130_fd_sc_hd__buf_2
xbufpre precharge vss vss vccd vccd precharge_i sky130_fd_sc_hd__buf_2
xbuftrk track vss vss vccd vccd track_i sky130_fd_sc_hd__buf_2
xbufclk clk_en vss vss vccd vccd clk_en_i sky130_fd_sc_hd__buf_2

* restorer clock gate
xclkgate clk_seq clk_en_i vss vss vccd vccd clk_gated sky130_fd_sc_hd__dlclkp_1

* analog chain
xbias vdd vss iref bias_en_i vbn bias_mirror
xshift vdd vss vbn precharge_i bias_en_i ls_out level_shifter
xtrack vdd vss ls_out baseline precharge_i track_i baseline_tracker
xcore vdd vss ls_out baseline vbn clk_gated bias_en_i rx core

* output buffer
xbufrx rx vss vss vccd vccd rx_data sky130_fd_sc_hd__buf_2

.ends
