Poly contact in the hardened logic top
======================================

The first routed block of the logic top for the macro passed LVS and the kit's
KLayout deck, but Magic's full DRC found one error, licon.8a (poly overlap of a
poly contact under 0.08 um in one direction), at (59.48, 47.77) um. It lay
inside instance _275_, a sky130_fd_sc_hd__a2111oi_0, and came from no routed
shape (``signoff run`` with ``--only drc`` on a configuration of kind analog
holding the block alone, 120 by 120 um die at the time).

Cause: the contact sits where the poly bends, with 0.05 um of overlap on its
left and 0.06 um above part of it, so no direction has 0.08 um on both sides.
Magic flags it once the layout is flattened. A window cut from the flattened layout with only the
layers up to li1 kept the error, while the kit cell checked on its own in
Magic, in both orientations, had none.

Fix: the flow keeps sky130_fd_sc_hd__a2111oi_0 out (DONT_USE_CELLS). The next
run used other cells for that logic and passed Magic's DRC with no error and
LVS, with the flow's slack and routing rows still met (1.022 ns slow, 0.163 ns
fast, no routing violation). The whole macro is flattened for its own DRC, so
the error would have returned there.
