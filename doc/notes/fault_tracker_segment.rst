Planted fault: a short tracker segment
======================================

The planted circuit fault (tests/faults/tracker_short_segment.patch) draws the
middle segment of the baseline tracker's resistor 12.5 um long where it should
be 125 um, a slip of one digit. The resistor keeps about 70% of its value, and
the time constant falls with it. The tracker bench then reads 0.413 us at
ff_hot, 0.508 us at tt and 0.607 us at ss_cold (signoff sim of a patched copy
at commit 1e252fd), so row tau_us fails at ff_hot, which is the [[fault]]
entry's target.

The time constant is a parameter of the error model, so the fault moves the
model's figures too. Both runs below are the model bench at tt on the
extracted core, the clean one from ``make curves`` at commit 4281e22 and the
faulty one on a patched copy of commit 1e252fd with the model bench of
4281e22. The circuits are the same in both commits.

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
