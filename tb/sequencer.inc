* Wake-up sequencer through d_cosim

* bridge levels
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* Icarus model of the sequencer, built by make rtl
* ngspice lowers the case of this path, so every runner copies the .vvp into
* its run folder and names it there by a relative path (signoff does, and so
* does the model bench). A .vvp that does not load gives only a warning in
* ngspice (mismatched co-simulator counts) and leaves every output low, so
* both treat that warning as a failed run.
* The co-simulation runs once per ngspice process, so a deck holds one
* transient analysis and no reset.
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* read clock, reset and enable
aseq_in [clk_seq rst_n enable] [seq_clk_d seq_rst_n_d seq_enable_d] seq_in

* ports in declaration order, inputs then outputs
aseq [seq_clk_d seq_rst_n_d seq_enable_d]
+ [seq_bias_en_d seq_precharge_d seq_track_d seq_clk_en_d seq_ready_d] seq_rtl

* drive the macro's logic nodes
aseq_out [seq_bias_en_d seq_precharge_d seq_track_d seq_clk_en_d seq_ready_d]
+ [seq_bias_en seq_precharge seq_track seq_clk_en ready] seq_out
