Tracker re-centred without the plate's metal4
=============================================

The baseline tracker is three res_high_po segments of 123.8 um, tapped at one
third, and a 30 by 30 um cap_mim_m3_1. Each segment is 124.1 kOhm and the
capacitor 1.82 pF at tt and 27 C. Row tau_us holds the time constant to 0.5 to
1 us at the macro's three corners, and rows tau_passives_low_us and
tau_passives_high_us hold it at the two crossings where the passives move
against the transistors. Those two crossings bound the time constant, and the
segments are sized so that both sit the same fraction inside the row.

Cause
-----

Magic counted the metal4 that the kit's generator draws over the whole MiM
plate as wiring capacitance from baseline to the bottom plate, although the
capacitor's model already holds that area (see the note on the capacitor plate
overlap). The extracted baseline carried 98.35 fF to vss, 79 fF of it this
double count (``signoff extract signoff/baseline_tracker.toml
baseline_tracker`` at commit 56939b3), and the segments had been sized on
that extraction. With the
count taken out, the time constant at ss, -40 C, low passives and 1.7 V is
0.495 us, below the 0.5 us floor.

The schematic also gave sky130_fd_pr__res_high_po with w=0.35, while Magic
extracts sky130_fd_pr__res_high_po_0p35. In the combined library that the
sign-off loads, the second is a wrapper of the first with w=0.35, so the two
simulate alike (119.36 kOhm for l=119 at tt and 27 C), and the size comment's
110 kOhm was wrong.

Fix
---

The capacitor body is drawn with ``ccov +10`` in
layout/baseline_tracker_bodies.tcl, so its metal4 is a 2.97 um strip over the
top-plate contacts at the plate's left edge, and the baseline's metal4 strap
from the metal3 column ends on that strip. The kit's body, generated and
extracted alone in Magic with ``ext2spice cthresh 0``, reads 79.0 fF between
its plates with metal4 over the whole plate and 10.3 fF with the strip, so
68.7 fF of the 79 fF is gone. In the extracted block
(build/extracted/baseline_tracker.spice), the capacitance from baseline to vss
falls from 98.35 fF to 28.24 fF with ``ccov +10`` alone and the segments still
at 119 um (uncommitted tree on top of 56939b3). The other 1.4 fF of that
70.1 fF fall is the top plate's smaller metal4 over the substrate. With the
123.8 um segments it is 28.70 fF (commit 73385ae).

The schematic now writes sky130_fd_pr__res_high_po_0p35 l=123.8, as
extraction gives it.

The segments were lengthened from 119 um to 123.8 um. The capacitor was left at
30 by 30 um, because a larger one slows the precharge from power-down (case R9
of the design review), and it already reaches 2.04 pF with high passives. The
spread from the low crossing to the high one is 1.89 to 1 on the extraction.
Because the passives' corners scale the time constant by a factor, the two
ends are set the same fraction inside the row, 2.94% above 0.5 us and 2.91% below 1 us
(14.7 ns and 29.1 ns).

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, extracted (us)
     - Metal4 strip only, extracted (us)
     - Now, schematic (us)
     - Now, extracted (us)
   * - tt
     - 0.718
     - 0.692
     - 0.708
     - 0.719
   * - ss_cold
     - 0.851
     - 0.824
     - 0.845
     - 0.857
   * - ff_hot
     - 0.586
     - 0.563
     - 0.574
     - 0.585
   * - ss_cold_passives_low
     - 0.516
     - 0.495
     - 0.505
     - 0.515
   * - ff_hot_passives_high
     - 0.965
     - 0.935
     - 0.957
     - 0.971

The last column comes from ``signoff run signoff/baseline_tracker.toml -j 2``
at commit 73385ae, and again at 1dc8711 with the same figures, each ending
SIGNOFF PASS with the planted short segment caught. The schematic column comes
from ``signoff sim signoff/baseline_tracker.toml tracker --corner CORNER
--schematic`` at commit 73385ae. The first two columns are from ``signoff sim
signoff/baseline_tracker.toml tracker --corner CORNER`` on uncommitted trees on
top of 56939b3 with the two crossing corners added to the configuration, the
first with the design as it was and the second with ``ccov +10`` alone. The
schematic holds the macro's estimated wire loads but not the tracker's own
wiring, so it reads 1.4% to 1.8% below the extraction.

At the bottom of the droop the extracted figures hardly move. On a 1.48 V rail
the tracker reads 0.855 us at ss_cold and 0.514 us at ss_cold_passives_low
(``signoff sim signoff/baseline_tracker.toml tracker --corner CORNER --at
vdd=1.48``, commit 73385ae).

Each segment and the capacitor were also simulated alone in ngspice, on a
scratch deck with the model lines of the sign-off run's deck for each corner
(0.1 mV across a segment at 1.0 V, and the capacitor at 1 MHz):

==========================  ==========  ==========
Corner                      Segment     MiM cap
==========================  ==========  ==========
tt                          124.1 kOhm  1.818 pF
ss_cold                     132.8 kOhm  2.040 pF
ff_hot                      113.2 kOhm  1.608 pF
ss_cold_passives_low        99.5 kOhm   1.608 pF
ff_hot_passives_high        151.1 kOhm  2.040 pF
==========================  ==========  ==========

Waveforms
---------

The baseline, the tap and ls_out were read at both crossings, in ngspice on
copies of the decks of the sign-off run at 73385ae with those nodes written
out. Apart from its first few nanoseconds, the baseline settles on the step as
one pole, with 0.01 mV (low crossing) and 0.21 mV (high crossing) of clock
ripple left after 7 us. About 1.9 mV of the 49 mV step reaches the baseline
within 5 ns, ahead of the RC response, so the decay from 2.5 to 3.5 us
is about 3% slower than the 63% figure (0.530 against 0.515 us, and 0.995
against 0.971 us). The rows judge the 63% figure, as before. At the high
crossing the baseline still sits 0.86 mV above ls_out when the step arrives,
left over from the track switch's release at 1.25 us. That offset decays with
the same time constant, so it does not move the 63% figure.
