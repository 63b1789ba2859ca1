# Sequencer constraints

set period 50.0

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# port environment inside the macro
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n enable}]
set_load 0.01 [all_outputs]

# asynchronous reset
# rst_n and enable reach only the asynchronous clears, through one AND gate, and
# their release is not timed against clk. At that release every register holds
# the value its input already has, except the first synchroniser stage, which
# is the synchroniser. The path keeps a bound of one fifth of the period, and no
# hold check. The zero input delay only gives the inputs a clock.
set reset_inputs [get_ports {rst_n enable}]
set_input_delay 0.0 -clock clk $reset_inputs
set_max_delay [expr {0.2 * $period}] -ignore_clock_latency -from $reset_inputs
set_false_path -hold -from $reset_inputs

# outputs
# The outputs feed kit buffers inside the macro, and clk_en also the restorer's
# clock gate, which latches it at the next rising edge of clk. A fifth of the
# period is left for those buffers and wires.
set clocked_outputs [get_ports {precharge track clk_en ready}]
set_output_delay -max [expr {0.2 * $period}] -clock clk $clocked_outputs
set_output_delay -min 0.0 -clock clk $clocked_outputs

# bias_en is the combined reset itself, through one AND gate, and switches the
# analog bias on and off. No clock samples it, so its output delay is zero, and
# the resets' bound of a fifth of the period above holds its path, inside which
# the macro's buffer must also fit.
set_output_delay 0.0 -clock clk [get_ports bias_en]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
