* Logic top through d_cosim

* bridge levels
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* Icarus model of the logic top, built by make rtl
* ngspice lowers the case of this path, so every runner copies the .vvp into
* its run folder and names it there by a relative path (signoff does, and so
* does the model bench). A .vvp that does not load gives only a warning in
* ngspice (mismatched co-simulator counts) and leaves every output low, so
* both treat that warning as a failed run.
* The co-simulation runs once per ngspice process, so a deck holds one
* transient analysis and no reset.
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kea_logic.vvp"]

* strap the address to A6 and hold wake_ack low
vaddr_high addr_high vss {vdd}
vaddr_low addr_low vss 0

* read the inputs, a bus most significant bit first
alogic_in [clk_seq rst_n enable listen addr_low rx_data
+ addr_high addr_low addr_high addr_low addr_low addr_high addr_high addr_low]
+ [logic_clk_d logic_rst_n_d logic_enable_d logic_listen_d logic_wake_ack_d logic_rx_data_d
+ logic_addr7_d logic_addr6_d logic_addr5_d logic_addr4_d
+ logic_addr3_d logic_addr2_d logic_addr1_d logic_addr0_d] logic_in

* ports in declaration order, inputs then outputs, as one vector each
alogic [logic_clk_d logic_rst_n_d logic_enable_d logic_listen_d logic_wake_ack_d logic_rx_data_d
+ logic_addr7_d logic_addr6_d logic_addr5_d logic_addr4_d
+ logic_addr3_d logic_addr2_d logic_addr1_d logic_addr0_d]
+ [logic_bias_en_d logic_precharge_d logic_track_d logic_clk_en_d logic_ready_d logic_idle_d
+ logic_wake_cpu_d logic_cmd_valid_d logic_cmd7_d logic_cmd6_d logic_cmd5_d logic_cmd4_d
+ logic_cmd3_d logic_cmd2_d logic_cmd1_d logic_cmd0_d] logic_rtl

* drive the macro's logic nodes and the logic's own outputs
alogic_out [logic_bias_en_d logic_precharge_d logic_track_d logic_clk_en_d logic_ready_d logic_idle_d
+ logic_wake_cpu_d logic_cmd_valid_d logic_cmd7_d logic_cmd6_d logic_cmd5_d logic_cmd4_d
+ logic_cmd3_d logic_cmd2_d logic_cmd1_d logic_cmd0_d]
+ [seq_bias_en seq_precharge seq_track seq_clk_en ready idle
+ wake_cpu cmd_valid cmd7 cmd6 cmd5 cmd4 cmd3 cmd2 cmd1 cmd0] logic_out
