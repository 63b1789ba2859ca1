Model bench without its sequencer in a folder with capitals
===========================================================

In a clone under a folder whose name held a capital letter, the model bench
ran its own link deck with no sequencer. Every output of the co-simulation
stayed low, the receiver was never enabled, and the deck counted 31 errors in
62 half-symbols even at a 150 mV step. The bisection then stopped with
"bisection has no bracket" and the sign-off ended SIGNOFF FAIL. The link and
wake benches passed in the same clone.

Cause: ngspice lowers the case of every path in a deck, the d_cosim model's
sim_args among them, so the path to build/rtl/sequencer.vvp named a file that
did not exist. A co-simulator that does not load only gives a warning
("mismatched XSPICE/co-simulator counts") and the analysis goes on. The
sign-off copies the .vvp into each of its own run folders under a relative
name, so its plain decks never met the problem, while the model bench writes
its decks itself and kept the absolute path.

Fix: the model bench copies each .vvp into its run folder under a lower-case
name and points d_cosim at it, as the sign-off does
(``kea_rail.model_bench.place_cosimulators``). It reads ngspice's output as it
arrives, and at the first mismatched co-simulator warning, or an "Unable to
open input file" line for a .vvp, it stops ngspice and fails the run. The
tests in tests/test_model_bench.py check the placement and the warning, and
run ngspice twice on a deck in a folder with capitals: it fails with the .vvp
left where it was and loads it once placed. `.ci/run` runs from a clone whose
path holds capitals.
