Planted fault: a short extractor load
=====================================

The planted fault (tests/faults/core_short_load.patch) writes and draws each
segment of the extractor's loads 5.925 um long where it should be 11.85 um, as
if 11.85 um were the whole load. The patch changes the four segments in
spice/extractor.spice, adds a 5.925 um body to layout/core_bodies.tcl and
gives it to LOAD_BODY in layout/core.py, so the slip is the same in the
schematic and in the layout and LVS still matches. The kit's generator draws
the body 5.93 um long, inside LVS's 1%. Each load falls from 25.5 to 13.7 kOhm
at tt, and the extractor's gain with it.

The core's configuration runs the fault with ``build = "make layout"``, and row
core_extractor_gain catches it on the extraction of the faulty layout. The row
comes from tb/core_gain.sp, which drives the core's inputs with a small signal
at 100 kHz and reads outp and outn inside the core. The layout names those two
nets with text labels, because a bench under a layout fault can probe only the
inner nets that the top cell labels. The limit is the 4 of the macro's row
extractor_gain.

.. list-table::
   :header-rows: 1

   * - Corner
     - core_extractor_gain, clean
     - with the fault
   * - tt
     - 5.247
     - 2.903
   * - ss_cold
     - 5.774
     - 3.208
   * - ff_hot
     - 4.651
     - 2.565

Both columns come from ``signoff run signoff/core.toml -j 2`` at commit
a1d73d5 on the extracted core, the clean one from its spec check and the
faulty one from its faults check.

Effect on the model
-------------------

The extractor's gain is a parameter of the error model, so the fault moves
the model's figures. The runs are the model bench at tt,
``signoff sim CONFIG model --corner tt``, where CONFIG is a copy of
signoff/kea_rail.toml without the level shifter's layout key. The level
shifter's schematic of this tree has ports that its layout does not label yet,
and signoff refuses to extract it, so the level shifter is its schematic and
the bias mirror, tracker and core are extracted. The clean run is on the tree
of commit 3bf8adc, and the faulty one on a copy of that tree with the patch
applied and ``make all`` run in it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Clean
     - With the fault
   * - extractor_gain (small-signal run)
     - 5.247
     - 2.903
   * - hold_gap_mv (at the core's input)
     - 19.54
     - 34.31
   * - vmin_model_mv (model, nominal die)
     - 58.10
     - 59.58
   * - vmin_mv (transistors, bisection)
     - 56.25
     - 58.59
   * - error_pct
     - 3.28
     - 1.69

The model's smallest decodable step moves by 1.48 mV (2.5%) with the fault,
although the gain falls by 45%. The model takes its margins at the
extractor's input, and extractor_gain itself enters no margin. The fault acts
through the decide path's response at the 33 MHz ripple: with half the load,
the extractor's pole moves from 126 to 248 MHz, and the decide path's
response at 33 MHz, relative to its low-frequency gain, grows from 0.817 to
0.845 in magnitude. Swapping one parameter of the clean run for the faulty
run's value at a time, in kea_rail.model on the two runs' model.json, moves
the step by 1.59 mV for decide_response and by at most 0.15 mV for every
other parameter. The hold gap at the core's input grows from 19.5 to 34.3 mV,
which the hold phase can only use as margin.

A fault that halves the gain is therefore caught by its own row, not by the
model's figures, which stay inside their rows (at most 15% apart, and at most
75 mV for the stretch goal).
