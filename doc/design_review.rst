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
     - Row model_agreement_pct on the model bench, which bisects the
       extracted core at tt and evaluates ``kea_rail.model.nominal`` of the
       same corner's parameters on the same pattern and droop (52.73 mV on
       transistors, 57.19 mV from the model, 8.46% apart, at commit 1e252fd).
       ``tests/test_model.py`` reproduces a hand-computed margin and checks
       that the nominal die drops both terms. ``make curves`` adds the offset
       of a 30-sample mismatch run and the noise, labelled as model figures.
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
     - The sequencer bench (``tb/sequencer_tb.sv``), rows sequencer_failures
       and sequencer_reset_unknown. It drops enable for 1, 30 and 120 ns after
       every count of clock edges from 0 to 42, at four offsets against the
       edge, and compares every output with a cycle model of the sequence
       after every edge and input change. The planted fault
       ``sequencer_counter_rst_only``, whose counter ignores enable, is
       caught by it.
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
     - Measure the logic as kit cells with the clock stopped.
     - Row sequencer_leakage. The powerdown bench runs the routed logic
       top's kit cells on its own meter, clocked by the macro's gated clock,
       which stays low with enable, and prints logic_na apart from the clock
       gate's vccd_clock_na.
   * - R14
     - A nominal time constant of 0.72 us sat too close to 1 us at the high
       passive corner.
     - moderate
     - A nominal 0.70 us, moved to 0.72 us once the crossings showed that
       res_high_po moves 14% from -40 C to 85 C, not 3% (case X1).
     - Row tau_us, and ``make crossings`` (0.513 to 0.970 us).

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

Review of the first cut
-----------------------

A reading of the first-cut netlists and benches, with the shortest simulation
for each suspicion, found three faults that no row showed and four lesser
points. Each was run again on the schematic before and after its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The restorer's hold gap followed the supply, because its latch current
       flowed through an nfet pair stacked under load nodes one lvt VSG below
       the rail. At ss_cold on a 1.48 V rail the hold gap was 38.0 mV on the
       restorer bench fed at the extractor's output level.
     - serious
     - The hold hysteresis comes from a cross-coupled lvt pfet pair switched to
       the rail while the clock is low, set by width ratio. The restorer bench
       is fed from a balanced extractor's output level and sweeps +-300 mV.
       Hold gap 85.2 mV at ss_cold on 1.48 V (schematic).
     - Rows hold_gap_mv and decide_gap_mv at the three corners, and
       hold_gap_low_mv and decide_gap_low_mv at ss_cold on 1.48 V. On the
       drawn core, rows core_hold_gap_mv, core_decide_gap_mv and their
       1.48 V twins in the core configuration.
   * - D2
     - The clocked 10 uA hold current kicked vbn, and through the level
       shifter's sink ls_out. The disturb bench read 23.1 mV peak to peak on
       ls_out less baseline at tt with a still rail.
     - serious
     - The restorer takes no clocked current from vbn (see D1), which saves
       10 uA. The same bench reads 0.074 mV at tt (schematic). The clock net
       drives one switch gate in the core and no inverse of it, and in the
       drawn core it runs in the top channel while vbn stays in the lower
       ones, so the two never cross.
     - Row ls_disturb_mv (2 mV at every corner) on the disturb bench, a macro
       bench that simulates the extracted core.
   * - D3
     - The level shifter's gain bench left the restorer off vbn. With the
       first restorer there, the gain at 20 MHz was 0.883 at ss_cold.
     - serious
     - Every block bench carries every block on vbn and the macro's wire
       loads. The gain is 0.942 to 0.953 at the corners and 0.949 at ss_cold
       on 1.48 V (schematic).
     - Rows ls_gain_20mhz and ls_gain_20mhz_low.
   * - L1
     - The extractor bench had no output wire loads, so its pole read high.
     - minor
     - The bench carries the restorer and 15 fF on each output. The pole is
       169 to 207 MHz on the schematic, so the 33 MHz ripple passes the
       extractor unfiltered. A pole below the ripple would need about 0.4 pF
       on each 22 kOhm load and add an 8 ns time constant to the decision at
       every corner. It is not placed, because the 10 mV clock kick that D2
       removed leaves the ripple's 13.5 mV inside the margin, and the delay
       budget is kept for the extracted core.
     - Row errors at every corner, with the full ripple.
   * - L2
     - The extractor tail carries 9% less than its 20 uA at 1.48 V and
       ss_cold, because its units see 0.17 V where the mirror diode sees
       0.71 V.
     - minor
     - Not mended, and stated. The headroom bench prints 17.9 uA there, and
       the extractor gain falls from 5.68 at 1.7 V to 5.17 at 1.48 V at
       ss_cold, still above the row's 4 (schematic, signoff run and signoff
       sim at commit 55a9764).
     - Rows tail_margin_mv and errors at ss_cold through the droop.
   * - L3
     - ls_out sits at 0.57 of the rail at ss_cold and 0.81 at ff_hot, which a
       user must know.
     - minor
     - The level shifter bench prints ls_ratio, and the README states it.
     - The level shifter bench.
   * - X1
     - The crossings found three misses on the schematic: the extractor gain
       at ff, 85 C on a 1.48 V rail (3.98), the tracker time constant at ss,
       -40 C with low passives (0.499 us), and a bias line figure that the
       sign-off tool took for a missing unit prefix.
     - moderate
     - Longer extractor loads (23.7 um), longer tracker segments (125 um), and
       as_printed for the bias line figure. Each has a design note.
     - ``make crossings``, recorded with its run in the crossings record.
   * - L4
     - idd_ua reads the analog pin alone.
     - minor
     - The link bench also prints the logic pin's current (vccd_ua) and the
       bench reference's (reference_ua), and the README says so.
     - The link bench.

Review of the drawn core, the model and the logic
-------------------------------------------------

With the specification built, a designer read the netlists and the link's
inner waveforms on the extracted core, a second reader the layout and its
extraction, and a third traced the documents' figures to their runs. They
found four faults that no row showed (E1 to E4) and three lesser points (L5 to
L7). The drawing of the level shifter, the baseline tracker and the bias
mirror came in the same round, so every macro bench now runs the four
analog blocks from their extractions.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - ngspice lowers the case of the d_cosim .vvp path. In a clone under a
       folder with a capital letter, the model bench ran its own link deck
       with no sequencer (31 errors in 62 half-symbols at 150 mV, "bisection
       has no bracket"), and the sign-off ended SIGNOFF FAIL. A co-simulator
       that did not load only gave a warning.
     - serious
     - The model bench copies each .vvp into its run folder under a
       lower-case name and points d_cosim at it, as the sign-off does for its
       own decks. It reads ngspice's output as it runs and fails the run, and
       stops ngspice, at the first mismatched co-simulator warning.
     - ``tests/test_model_bench.py``: test_place_cosimulators_* and
       test_cosimulator_failed_reads_the_warnings, and two runs of ngspice on
       a deck in a folder with capitals, which fails with the .vvp left in
       place and loads it once placed. ``.ci/run`` from a clone whose path
       holds capitals.
   * - E2
     - The model bench counted half-symbols 40 to 101 (2.0 to 5.1 us) of a
       droop ramp that runs from 2 to 12 us, so the smallest-step figure,
       model_agreement_pct and the "0.22 V droop" curves stopped 68 mV into
       the droop.
     - serious
     - The bench counts half-symbols 40 to 261 (2.0 to 13.1 us): the whole
       ramp and 1.1 us of its bottom, at every corner it runs. The model's
       droop lag now stops growing at the end of the 10 us ramp and decays
       with the tracker's time constant. At tt the transistors decode down
       to 57.42 mV and the model gives 58.59 mV, 2.03% apart (``.ci/run`` at
       commit 034e42b, four blocks extracted).
     - Rows model_agreement_pct and sensitivity_stretch on the model bench,
       whose window the README, the datasheet and the plots' titles state.
       ``tests/test_model_bench.py``: test_window_reaches_the_droop_bottom,
       and ``tests/test_model.py``: test_droop_lag_decays_at_the_bottom.
   * - E3
     - The datasheet gave ss_cold low and ff_hot high res and cap, the
       reverse of what ran, and its dotted "nominal die" curves kept the
       .noise term, while the circles they stood beside are silent dies.
     - moderate
     - The datasheet states the corners as they ran (ss_cold high res and
       cap, ff_hot low). The dotted curves are the model's nominal die with
       no offset and no noise (``kea_rail.model.nominal``), and are labelled
       so.
     - ``make curves``, whose run the datasheet names.
   * - E4
     - The core was matched in its gates only: outn's drain stubs were
       longer and crossed tail_e and outp (outp 14.03 fF, outn 14.87 fF;
       tail_e coupling 4.67 against 3.15 fF), the load row had no end
       dummies and metal3 crossed both outn segments and neither outp one,
       the clock ran beside b only (0.451 against 0.615 fF), there was no
       ring, and each tie strip was tied at one end.
     - moderate
     - Symmetric drain, source and clock tracks, a dummy segment at each end
       of the load row and no metal over any segment, a ptap ring round the
       pair and its loads, and tie strips strapped and tied about every
       2 um. outp and outn now read 19.21 and 19.48 fF (1.41%), their
       couplings to tail_e 1.99 and 2.15 fF (7.5%), and the clock's to a and
       b 0.273 and 0.251 fF (8.1%). The core's design note gives the figures
       before and after.
     - ``make core-match`` (tools/net_caps.py on the core's extraction, with
       ``tests/test_net_caps.py``), and the core configuration's rows and
       LVS in ``signoff run``.
   * - L5
     - At ss_cold the instantaneous rail falls to 1.35 V at the droop bottom
       with the supply network's ringing, and the extractor tail to 0.14 V,
       while row tail_margin_mv is a DC figure at 1.48 V.
     - minor
     - Not mended, and stated in the datasheet's operating conditions. The
       link bench runs through that ringing at every corner with its
       transistors, and the dips last a few nanoseconds at each step.
     - Rows errors and delay_ns at ss_cold, through the droop bottom.
   * - L6
     - With a near-zero input the restorer resolves only after the clock
       falls, 6 to 9 ns into the hold phase. On a still rail it then
       toggles every clock period once the core's clock track couples to a
       and b alike (E4), and its kick on vbn reaches ls_out through the
       level shifter's sinks: row ls_disturb_mv read 1.535 mV at tt and
       1.664 mV at ff_hot.
     - moderate
     - A 0.8 pF MiM capacitor from vbn to vss in the bias mirror holds the
       bias line. The disturb bench reads 0.609 mV at tt and 0.688 mV at
       ff_hot (the note on the restorer's kickback). The late resolution
       itself is not mended: with data on the rail the input is far outside
       the gap and the restorer decides early in the clock-high phase.
     - Row ls_disturb_mv on the disturb bench, at every corner.
   * - L7
     - Entering power-down from active, the tracker's capacitor recharges
       towards ls_out for about 2 us (631 nA falling to 208 nA at ff_hot),
       which the power-down bench, starting in power-down, does not see.
     - minor
     - Not mended, and stated in the datasheet: the power-down figure holds
       from about 2 us after enable falls.
     - Not covered by a row. The figures are the review's; no bench of the
       project enters power-down from active, and none was run for it.

Review of the four drawn blocks
-------------------------------

With the level shifter, the tracker and the bias mirror drawn, two designers
read the new layouts, their extractions and the link's inner nodes at ss_cold
and ff_hot, and entered power-down from active operation, and a reader
traced the records. They found five faults (F2 to F6), a gap in the pending
list (F1) and stale records (F7). The wake-up was also brought within 1 us of
enable in the same round. A figure below names the run that made it, and the
notes named give the rest.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The specification names the address-match correlator as later work,
       yet signoff/pending was empty and the README said that nothing was
       open.
     - minor
     - signoff/pending lists the correlator under the key ``correlator``,
       which names no check, until it is built. The README says what the
       list holds.
     - ``.ci/run`` prints the list.
   * - F2
     - Once the tracker's planted fault moved into its layout, only the
       restorer's hold diodes remained as a planted circuit fault, and no
       planted fault moved a figure that the model takes.
     - moderate
     - A second circuit fault, tests/faults/core_short_load.patch: each
       extractor load segment written and drawn 5.925 um instead of 11.85 um,
       so LVS still matches. It halves the extractor's gain, which the model
       takes (5.247 to 2.903 at tt), and moves the model's smallest step by
       1.48 mV at tt (the note on the short-load fault).
     - Row core_extractor_gain (at least 4) in the core's configuration, on
       a new bench of the extracted core, tb/core_gain.sp. The fault's entry
       rebuilds the layout and the row catches it at every corner.
   * - F3
     - The schematics gave res_high_po with w=0.35 where extraction gives
       res_high_po_0p35, and the extractor's loads as one 23.7 um segment
       where two 11.85 um segments are drawn.
     - moderate
     - Every schematic writes res_high_po_0p35 as extracted, and the
       extractor writes its two segments (25.5 kOhm at tt against 24.5 kOhm
       for one). In the combined library that the sign-off loads the two
       spellings give one resistor, 119.36 kOhm for l = 119 um at tt. The
       review's 132.1 against 116.6 kOhm come from the PDK's other ngspice
       library, which the datasheet now mentions (notes on the resistor
       model and the extractor's load model).
     - LVS of every drawn block, and row extractor_gain, whose bench runs
       the extractor's schematic.
   * - F4
     - The 0.8 pF on vbn covered the restorer's kick instead of curing it.
       Each resolution reached vbn through couplings on one side of the
       restorer (out_n 0.198 fF, m 0.175 fF), and the level shifter's sinks
       passed vbn to ls_out at a gain near 1.1 while the baseline stayed.
     - moderate
     - The level shifter's sinks take vbn through a low-pass of their own
       (304 kOhm and 0.46 pF at tt, corner 0.79 to 1.13 MHz), bypassed by
       precharge. vbn's couplings in the core were rewired, so that a
       resolution puts 0.025 fC on vbn where it put 0.40 fC (out_n 0.004 fF,
       m 0.136 fF, rx and out none). The 0.8 pF is removed. The disturb
       bench reads 0.142 mV at ff_hot, where it read 0.688 mV with the
       capacitor (notes on the restorer's kickback and on vbn's couplings in
       the core).
     - Rows ls_disturb_mv at every corner, and ls_vbn_gain_20mhz (at most
       0.1) and ls_filter_corner_mhz (at most 2 MHz) in the level shifter's
       configuration. ``make core-match`` prints vbn's couplings.
   * - F5
     - Entering power-down from active at ff_hot, the vdd pin stayed above
       200 nA for about 3.7 us, because ls_out and the tracker's capacitor
       recharged through the diode load. No bench entered power-down from
       active.
     - moderate
     - A pfet clamps ls_out to the rail while bias_en is low, and the
       sequencer holds precharge high in power-down, so the tracker's switch
       ties the baseline to it. The tracker's inverter pfets went from 0.15
       to 0.35 um, because the precharge inverter's leaked 44.8 nA at ff_hot
       once precharge stayed high (the note on the power-down entry).
     - Row entry_na (at most 200 nA at every corner) on the new bench
       powerdown_entry, and row ls_clamp_ns in the level shifter's
       configuration.
   * - F6
     - Magic counted the metal4 over the tracker's MiM plate as 79 fF to the
       bottom plate, which the model already holds. Without it tau was
       0.496 us at the slow, cold, low-passives crossing, and neither
       crossing was a row.
     - moderate
     - The plate's metal4 is a contact strip (68.7 of the 79 fF gone), and
       the segments are 123.8 um, which puts both crossings 2.9% inside the
       row (0.515 and 0.971 us on the extraction). The level shifter's new
       MiM is drawn the same way (the note on the tracker's re-centring).
     - Rows tau_passives_low_us and tau_passives_high_us at two corners of
       the tracker's configuration, ss_cold_passives_low on 1.7 V and
       ff_hot_passives_high on 1.9 V, beside tau_us at the three corners.
   * - F7
     - The layout plot showed old drawings, the README counted the offset
       bench among those with every block extracted (it has no tracker), and
       the level shifter's note gave figures from an uncommitted tree. E1
       and E2 had no design note.
     - minor
     - The plot is drawn again from the blocks' GDS, the README's sentence
       is corrected, the level shifter's notes name their runs, and E1 and
       E2 have notes (the model bench's co-simulator path and its window).
     - The records, with the run each figure names.
   * - W1
     - The wake-up took 1.572 us: a count of 28 cycles, a 200 ns bias phase
       set by the 0.8 pF, and ready rising 3.4 ns after a bit boundary, which
       lost a whole bit.
     - minor
     - bias_en follows enable at once, precharge holds from power-down
       through the synchronising cycles, the counts are 4 cycles of
       precharge, 9 of track and 1 to settle, and ready rises on the falling
       edge before the boundary it vouches for. The first valid bit comes
       0.922 us after enable at every corner (the note on the one-microsecond
       wake-up).
     - Rows wake_fast_us and wake_drooped_fast_us (at most 1.0 us) beside
       the specification's 2 us rows; the sequencer's testbench checks ready
       at the falling edge.

Review of the correlator and the listen mode
--------------------------------------------

The plan of the correlator and the listen mode was worked through case by case
before its logic was written, on the half-symbol streams of the frames that it
must accept and refuse. Each row is a case that fails in the simplest design
the plan allows.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A sync word of valid Manchester bits, searched for only while no frame
       is being decoded, misses a clean frame. A false match in the noise
       before the preamble, at the right phase, decodes the preamble of ones
       (valid at either phase) as an address, and the real sync arrives as the
       command. Searching in every state instead restarts on a sync word that
       a frame's own address or command happens to contain.
     - serious
     - The sync is 16 half-symbols with runs of three, which valid Manchester
       never has, at a distance of at least four from every window of data
       and of the preamble. It is searched for in every state and restarts
       the decoding, so no clean frame can hide or break it, and one or two
       corrupted half-symbols cannot make it.
     - Rows missed_frames and false_wakes (correlator bench, both phases,
       every single and pair of corrupted half-symbols, random data), and a
       test of the distances in tests/test_frames.py.
   * - C2
     - wake_ack cleared wake_cpu at a clock edge, but the clock is enable AND
       clk and stops when the timer drops enable. A CPU that acknowledges
       after the timer has powered the receiver down leaves wake_cpu high.
     - moderate
     - wake_ack clears wake_cpu asynchronously, and the flow treats it as it
       treats the resets.
     - The correlator bench's acknowledge cases with enable low.
   * - C3
     - An idle state that only dropped bias_en left precharge low, so the
       tracker's capacitor recharged through the level shifter's diode load
       for microseconds, the fault that the power-down entry once had.
     - moderate
     - Idle puts the chain into the power-down state: bias_en, clk_en, track
       and ready low, precharge high.
     - The sequencer's testbench checks every output in idle, and the listen
       bench reads the vdd pin 1 us after idle.
   * - C4
     - The frames bench's first command, C3, and the address A5 read the same
       with their bits reversed, so a cmd or addr bus wired in the wrong order
       in the co-simulation would still pass.
     - minor
     - The macro's address is A6 and the command 4B, and the other frame's
       address, 26, differs from it in the top bit alone.
     - Rows frame_missed and frame_false at every corner.

Review of the assembled macro
-----------------------------

The assembly of the receiver and the top was read against the earlier
entries, and the drawn macro now covers several of them on its own
extraction. D3 loaded every block bench with the macro's wire loads, which
were estimates. The receiver's extraction replaces them in every bench that
instantiates it (tracker, disturb, power-down, wake, link, frames, listen
and the model), and no estimated wire load is left in spice/. R13 measured
the logic as kit cells with its clock stopped. The row macro_errors now runs
those kit cells, as the flow routed them, on vccd through a whole wake-up
with the analog chain. The plan's hard macro asked for a GDS, a LEF and a
pin plan, which were missing. The rows below are the cases the assembly
found.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The block benches carry estimated wire loads on vbn, ls_out, the
       baseline and rx (40, 20, 15 and 10 fF), which no layout gave.
     - minor
     - The receiver's extraction, less its four leaves', adds 17.0, 13.5,
       1.0 and 4.5 fF to those nets, so the estimates are heavier than the
       drawn wiring. The macro benches run the extraction. The block
       benches, which drive a leaf or a part of the chain alone, keep the
       heavier estimates, and the datasheet says so.
     - Every macro bench of ``signoff run``, and row receiver_tau_us on
       the receiver's own configuration.
   * - M2
     - The logic top only ever met the analog chain through d_cosim, whose
       gates switch with 1 ns edges from ideal levels, so a fault between
       the routed logic and the receiver (a port in the wrong order, the
       gated clock's load, the logic's supply) could not show.
     - serious
     - The macro's schematic instantiates the receiver and the logic top
       from the flow's netlist, and row macro_errors runs the whole
       extraction through the wake bench's enable, droop and data with the
       logic as kit cells on vccd and no d_cosim.
     - Row macro_errors (at most 0) at tt, ss_cold and ff_hot,
       0 at each in the CI run at commit ba4860d.
   * - M3
     - A clock or logic net run beside ls_out, the baseline or vbn couples
       straight into the comparison.
     - serious
     - The receiver keeps those nets away from every clock and logic net,
       passes the logic bus under the tracker below a vss shield track, and
       takes bias_en across ls_out once, in metal1 under a grounded metal2
       plate. No clock
       or logic input couples to ls_out or the baseline in the extraction,
       and the buffered controls couple at most 0.787 fF, to nets that stay
       still during reception.
     - ``make receiver-match`` (outside CI) and row ls_disturb_mv on the
       receiver's extraction.
   * - M4
     - Both DRC decks found the macro channel's via2 cuts with 0.05 um of
       metal3 round them, short of the kit's 0.065 um.
     - moderate
     - Stubs and pads are 0.33 um high (the note on the channel's via2
       cuts).
     - DRC of the macro's configuration.
   * - M5
     - The whole extraction ran about 34 minutes a simulated microsecond
       with ngspice's Sparse solver, so a corner of macro_errors would take
       over two and a half hours.
     - moderate
     - The macro benches solve with KLU, about five times faster a step on
       the same time points (the note on the whole extraction's run time).
     - The bench times in the README (3868 to 4202 s a corner in the CI
       run at commit ba4860d, beside the other configurations).
   * - M6
     - The logic top clocked all 79 flip-flops every cycle: 129.1 uA at tt.
     - serious
     - Clock gates on each register group, a lighter clock tree.
     - Row macro_active_ua (at most 90 uA at tt), 83.22 uA, CI at f8fbbab.
