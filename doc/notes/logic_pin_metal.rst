Pin metal of the hardened logic top
===================================

The block passed DRC and LVS, but signoff's LEF check found every signal pin
off its own net's metal3, for example addr[0] at (0.23, 10.54) um (``signoff
run`` with ``--only lef`` on a configuration of kind analog holding the block
and its LEF).

Cause: the flow's GDS writer puts each pin's rectangle on the metal3 pin
purpose (70/16) only. The drawn metal3 (70/20) is the router's wire, which
began at x = 0.46 um, so the first 0.46 um of every pin, the part at the die
edge, had no drawn metal. Magic reads the pin purpose as metal, so LVS saw
the pins joined, but a mask has no such layer and a track of the macro ending
at the block's edge would have been open.

Fix: a step just before the flow's final report adds a metal3 wire of the
pin's net over each pin rectangle. The router had already kept that shape
clear as pin metal, so no new spacing arises. The next run passed the LEF
check with all 32 pins, DRC and LVS, and the flow's rows were unchanged
(1.023 ns slow, 0.165 ns fast, no routing violation).
