Co-simulation traps
===================

ngspice turns the path in the d_cosim model's sim_args into lower case, so a
project root with capitals fails to open the compiled sequencer. When the .vvp
file is missing, ngspice prints "Unable to open input file" and then either
runs with every sequencer output held low or hangs. A second transient analysis
in the same ngspice process also hangs. Each receiver bench therefore runs one
transient, and the build makes the compiled logic before any bench runs
(build/rtl/sequencer.vvp when this was seen, build/rtl/kea_logic.vvp since the
correlator joined the sequencer in the logic top).

Icarus gave unknown outputs when rst_n and enable both started low and the
combined reset was a continuous assignment. The reset is now an always_comb
block, which Icarus evaluates at time zero.
