Restorer resolutions on the bias line
=====================================

On a still rail the restorer keeps resolving, and every resolution moved vbn
by the same amount in the direction of the decision. The extraction of the
core showed why: vbn coupled 0.198 fF to out_n and 0.175 fF to m, and nothing
to rx or out, because the wiring of the output stage crossed vbn on one side
of the axis only. The level shifter then passed vbn to ls_out, which closed a
loop from each decision to the next (see the note on the restorer's kickback,
doc/notes/vbn_kickback.rst).

Still-rail runs
---------------

The runs are plain ngspice runs of copies of the core bench's decks from
``signoff run signoff/core.toml -j 2`` (extracted core), with the input held
at zero and the 20 MHz bench clock, through a kit buffer, on clk_gated, for
2 us. vbn is averaged over the last 10 ns of each clock period, and the
periods are split by the state that rx reaches. The before column uses the
decks of commit 56939b3 and the after column those of commit 1880ab8.

.. list-table::
   :header-rows: 1

   * - Corner
     - vbn peak to peak, before
     - after
     - vbn step between the two states, before
     - after
   * - ff_hot
     - 0.560 mV
     - 0.036 mV
     - -0.282 mV
     - -0.016 mV
   * - tt
     - 0.149 mV
     - 0.025 mV
     - (rx holds)
     - (rx holds)
   * - ss_cold
     - 0.024 mV
     - 0.020 mV
     - (rx holds)
     - (rx holds)

At tt and ss_cold this bench holds rx at one state, and vbn moves only at the
clock edges. At ff_hot rx alternates every period. The step of -0.28 mV is
of the size that the extraction predicts, since 0.40 fC on roughly 1.1 pF
(the bias mirror's 0.8 pF and the gates of seven mirror units) is 0.36 mV.

The step also moved the extractor's tail current, so outp and outn rose
together by about 1 mV in one state (tail_r by 1.12 mV, tail_e by 0.24 mV).
After the fix these are 0.11 mV and 0.013 mV. The tails have no twin, and
their charge on vbn through the tail units' gate overlap (about 2.5 fF for the
restorer's pair of units) and their wiring is below 0.003 fC before the fix
and 0.0003 fC after.

Fix
---

vbn is routed clear of the restorer's output stage, as described in the note
on the core's wiring (doc/notes/core_wiring_match.rst, section Bias line),
which gives the extracted couplings before and after. The core's rows are
unchanged: ``signoff run signoff/core.toml -j 2`` at commit 1880ab8 gives a
worst delay of 10.43 ns, decide gaps of 0.86 mV and 1.29 mV (1.48 V) and hold
gaps of 16.07 mV and 17.08 mV (1.48 V), all at ss_cold.

The restorer still alternates at ff_hot on a still rail, with vbn now flat to
0.02 mV, so that memory is inside the restorer. Its load nodes a and b, 372 mV
apart when the clock rises, are 4.0 mV apart 19 ns later and 0.3 mV apart the
other way when the clock falls, and the restorer resolves to that side. The
alternation no longer reaches vbn. The macro's disturb bench, which would show
whether it still reaches ls_out, was not run here.
