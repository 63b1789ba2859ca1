# Logic top constraints

set period 50.0

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# port environment inside the macro
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n enable wake_ack listen rx_data addr[*]}]
set_load 0.01 [all_outputs]

# asynchronous reset
# rst_n and enable reach only the asynchronous clears, through one AND gate, and
# their release is not timed against clk. At that release every register holds
# the value its input already has, except the first stages of the enable and
# listen synchronisers, which are the synchronisers. The path keeps a bound of
# one fifth of the period, and no hold check. The zero input delay only gives
# the inputs a clock.
# wake_ack is held the same way. It comes from the CPU, asynchronous to clk,
# and reaches only the asynchronous clear of wake_cpu, whose input stays low
# at its release unless a frame is accepted on that very edge.
set reset_inputs [get_ports {rst_n enable wake_ack}]
set_input_delay 0.0 -clock clk $reset_inputs
set_max_delay [expr {0.2 * $period}] -ignore_clock_latency -from $reset_inputs
set_false_path -hold -from $reset_inputs

# strapped address
# addr is strapped at the chip's top and never changes while clk runs, so its
# paths are not timed. The zero input delay only gives the inputs a clock.
set strapped_inputs [get_ports {addr[*]}]
set_input_delay 0.0 -clock clk $strapped_inputs
set_false_path -from $strapped_inputs

# listen synchroniser
# listen enters a two-flop synchroniser and is read only when the listen window
# closes, long after it settled. A false path would leave the first stage with
# no check at all, so the wire to it keeps the resets' bound of a fifth of the
# period instead, and no hold check.
set_input_delay 0.0 -clock clk [get_ports listen]
set_max_delay [expr {0.2 * $period}] -ignore_clock_latency -from [get_ports listen]
set_false_path -hold -from [get_ports listen]

# received data
# The restorer, clocked by clk through the macro's clock gate, changes rx_data
# from a few ns to 14.64 ns after the rising edge (ss_cold, rail at 1.48 V). A
# buf_2 drives it here, whose delay the driving cell above adds. The maximum
# rounds 14.64 ns up to 15 ns, and the minimum of 1 ns lies below the earliest
# change.
set_input_delay -max 15.0 -clock clk [get_ports rx_data]
set_input_delay -min 1.0 -clock clk [get_ports rx_data]

# outputs
# The outputs feed kit buffers inside the macro, and clk_en also the restorer's
# clock gate, which latches it at the next rising edge of clk. A fifth of the
# period is left for those buffers and wires.
set clocked_outputs [get_ports {precharge track clk_en ready}]
set_output_delay -max [expr {0.2 * $period}] -clock clk $clocked_outputs
set_output_delay -min 0.0 -clock clk $clocked_outputs

# The chip's always-on logic takes idle, wake_cpu, cmd_valid and cmd, and
# gets the same fifth of the period for the route out of the macro.
set always_on_outputs [get_ports {idle wake_cpu cmd_valid cmd[*]}]
set_output_delay -max [expr {0.2 * $period}] -clock clk $always_on_outputs
set_output_delay -min 0.0 -clock clk $always_on_outputs

# bias_en is the combined reset gated by the idle register, and switches the
# analog bias on and off. No clock samples it, so its output delay is zero, and
# the resets' bound of a fifth of the period above holds its path from them,
# inside which the macro's buffer must also fit.
set_output_delay 0.0 -clock clk [get_ports bias_en]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
