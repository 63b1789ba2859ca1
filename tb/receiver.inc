* Receiver on the rail, logic in d_cosim
.include $ROOT/tb/rail.inc
.include $ROOT/spice/receiver.spice
.include $ROOT/tb/logic.inc

xdut vdd vccd vss iref clk enable seq_bias_en seq_precharge seq_track seq_clk_en rx_data clk_seq receiver
