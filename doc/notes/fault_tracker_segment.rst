Planted fault: a short tracker segment
======================================

The planted fault (tests/faults/tracker_short_segment.patch) draws the middle
segment of the baseline tracker's resistor 12.38 um long where it should be
123.8 um, a slip of one digit in the layout's body list. The patch adds a
12.38 um body to layout/baseline_tracker_bodies.tcl and gives it to xr2 in
layout/baseline_tracker.py. The layout script aligns the segments at their
bottom ends and runs each top terminal to its track, so the short segment is
still wired between mid and tap, and the layout stays clean in DRC. The
resistor keeps about 70% of its value, and the time constant falls with it.

The tracker's configuration runs the fault with ``build = "make layout"``, so
row tau_us is simulated on the extraction of the faulty layout. It fails at
ff_hot:

.. list-table::
   :header-rows: 1

   * - Corner
     - tau_us, clean (us)
     - tau_us, with the fault (us)
   * - tt
     - 0.719
     - 0.511
   * - ss_cold
     - 0.857
     - 0.608
   * - ff_hot
     - 0.585
     - 0.416

Both columns come from ``signoff run signoff/baseline_tracker.toml -j 2`` on
the extracted tracker at commit 73385ae (123.8 um segments), the clean one
from its spec check and the faulty one from its faults check. The fault runs
row tau_us only, so the crossings were not run with it.

LVS refuses the faulty layout as well. Series resistors are merged before
the match, and the merged xr2 and xr3 read 136.18 um against the schematic's
247.6 um (``signoff extract signoff/baseline_tracker.toml baseline_tracker``
on a copy of commit 73385ae with the patch applied, where ``signoff run
signoff/baseline_tracker.toml --only drc`` passed). The [[fault]] entry still aims at row tau_us,
because the faults check runs only the named row.

The time constant is a parameter of the error model, so the fault moves the
model's figures too. The runs below are the model bench at tt on the
extracted core, with the earlier schematic form of the fault (xr2 at 12.5 um
of 125 um in spice/baseline_tracker.spice). The clean one is from ``make curves`` at
commit 4281e22 and the faulty one from a patched copy of commit 1e252fd with
the model bench of 4281e22. The model bench has not been run with the fault
in the drawn tracker.

.. list-table::
   :header-rows: 1

   * - Figure
     - Clean
     - With the fault
   * - tau_us (model bench's small-signal run)
     - 0.7217
     - 0.5066
   * - vmin_model_mv (model, nominal die)
     - 57.34
     - 49.07
   * - vmin_mv (transistors, bisection)
     - 52.73
     - 43.36
   * - error_pct
     - 8.74
     - 13.18

A shorter time constant lowers the smallest decodable step at this droop,
because the droop lag falls with tau faster than the baseline wander grows on
a pattern with at most two equal half-symbols in a row. It is still a fault,
because it takes the tracker outside the 0.5 to 1 us that the specification
sets. The wake-up and link benches were not run with it.
