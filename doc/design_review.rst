Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through it and reported only faults that they could show.
Each row gives the failing case, its severity, the fix taken, and the run or test
that covers it. A run named ``signoff run`` is the whole sign-off of
``signoff/kea_rail.toml`` in CI.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The model subtracted the three-sigma offset and a noise tail, while the
       transistor bisection at tt is one nominal, noiseless die, so the two could
       never agree within 15%.
     - serious
     - The agreement figure evaluates the model for the same die, pattern and
       droop, without offset or noise terms. Offset and noise enter only the
       datasheet curves.
     - Row model_agreement_pct. The model is a later part and stands in
       ``signoff/pending`` as not built.
   * - R2
     - With ls_out at 0.55 to 0.6 of the rail, the extractor tail lost its
       saturation at a 1.48 V rail, ss and -40 C.
     - serious
     - The level shifter load is sized at the binding corner. It is a
       pfet_01v8_lvt because the standard pfet needs a VSG of 1.16 V there.
     - Row tail_margin_mv on the headroom bench, which prints the load's VSG.
   * - R3
     - A tail margin taken from a device probe in the macro would break once the
       core is drawn and its devices renumbered.
     - serious
     - The headroom bench builds the front end from the blocks' own
       subcircuits and reads the extractor tail from its own schematic.
     - Row tail_margin_mv in ``signoff run``.
   * - R4
     - A wake-up during the droop could misread the first bits after ready.
     - serious
     - A track phase of 14 cycles follows precharge. The wake bench raises
       enable with data running and starts the droop at the same instant.
     - Row wake_us at every corner.
   * - R5
     - The sign-off run overran its time budget.
     - serious
     - The model bench has no mismatch run of its own and faults aim at short
       benches. CI prints its elapsed time.
     - The CI log, and the run times in the README.
   * - R6
     - Sampling at the end of the decide window counted late but correct edges
       as errors and never checked the hold phase.
     - moderate
     - Sample 48 ns after the boundary and count any transition inside a hold
       phase.
     - The error counter's tests (late edge, hold-phase glitch).
   * - R7
     - A dead output was said to score 254.
     - moderate
     - A stuck output scores 127 and swapped polarity 254.
     - The error counter's tests.
   * - R8
     - The supply network rings, so the rail spans 1.35 V to 2.03 V.
     - moderate
     - The benches keep the ringing network. The datasheet states the peak.
     - The link and wake benches.
   * - R9
     - Precharge from power-down is slew-limited by the level shifter sink.
     - moderate
     - The tracker capacitor is 1.8 pF.
     - Row wake_us at every corner.
   * - R10
     - A short enable-low pulse could leave ready high over an unbiased chain.
     - moderate
     - Enable low resets the synchroniser and the counter asynchronously.
     - The sequencer's self-checking bench, a later part listed in
       ``signoff/pending``.
   * - R11
     - The pair offset left out the factor of sqrt(2).
     - moderate
     - Each lvt input device is 20 um by 1 um.
     - Row offset_mv, 30 fixed-seed mismatch samples.
   * - R12
     - The delay target was set at the wrong corner.
     - moderate
     - The delay is held at every corner, ff_hot included.
     - Row delay_ns.
   * - R13
     - The sequencer leakage figure measured the clock gate.
     - moderate
     - Measure the synthesised sequencer as kit cells with the clock stopped.
     - Row sequencer_leakage, a later part listed in ``signoff/pending``.
   * - R14
     - A nominal time constant of 0.72 us sat too close to 1 us at the high
       passive corner.
     - moderate
     - A nominal 0.70 us.
     - Row tau_us, and the crossing runs listed in ``signoff/pending``.

Second review
-------------

A second reading of the plan found two more cases. Each was run on the
first-cut transistors.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A wake-up on a rail that has already drooped to 1.48 V, at ss and -40 C,
       leaves the tracker switches little gate drive, so the baseline could
       stall above ls_out. No bench started from a drooped rail.
     - serious
     - The precharge and track switches are transmission gates of lvt devices,
       and a wake bench holds the rail at 1.48 V before enable with data
       running. On the schematic the first valid bit came at 1.57 us, with no
       error after ready (CI run of commit 54f68c7).
     - Project row wake_drooped_us (bench wake_drooped, ss_cold, 1.48 V).
   * - S2
     - With the bench clock running in power-down, the sequencer's flip-flops
       would keep switching and draw microamps from vccd that neither
       power-down figure shows.
     - serious
     - A kit AND gate stops the clock of the sequencer and of the restorer's
       clock gate while enable is low. The power-down bench prints the vccd
       current with the clock running (vccd_clock_na). The sequencer itself
       runs in d_cosim and draws nothing there, so its own leakage waits for
       the synthesised netlist.
     - Project row powerdown_vccd_clock_na (2.7 nA at tt and 4.9 nA at
       ss_cold on the schematic, CI run of commit 54f68c7), and row
       sequencer_leakage, listed as not built.
