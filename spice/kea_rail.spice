* kea-rail macro
.subckt kea_rail vdd vccd vss iref clk enable bias_en precharge track clk_en rx_data clk_seq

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

* Estimated wire loads of the nets between blocks, until the macro is
* assembled. Each block's own wiring comes from its extraction, so only the
* routes between them stand here.
cwvbn vbn vss 40f $ mirror to the level shifter's sinks and the core's tails, the longest analog route
cwls ls_out vss 20f $ level shifter to the tracker and the extractor's gate
cwbase baseline vss 15f $ tracker capacitor to the extractor's gate
cwrx rx vss 10f $ core to the output buffer
cwclk clk_gated vss 15f $ clock gate to the hold switch
cwbias bias_en_i vss 20f $ buffer to the mirror and the core
cwpre precharge_i vss 10f $ buffer to the tracker
cwtrk track_i vss 10f $ buffer to the tracker
cwclken clk_en_i vss 5f $ buffer to the clock gate, beside it
.ends
