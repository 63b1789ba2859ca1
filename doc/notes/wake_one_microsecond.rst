Wake-up within one microsecond
==============================

The wake-up took 1.572 us from enable to the first valid bit at every corner.
Three things set it: the sequencer's count of 28 cycles, a 200 ns bias phase
in which the 5 uA reference charged the 0.8 pF on vbn, and ready rising
3.4 ns after a bit boundary, so that the bit starting there did not count and
a whole bit was lost. rx_data itself was right much earlier, 0.42 us after
enable at ss_cold.

Fix
---

The sequence now runs as follows.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - Outputs
   * - Enable rises
     - 0
     - bias_en at once, precharge already high
   * - Synchronise enable
     - 2
     - bias_en, precharge
   * - Precharge
     - 4
     - bias_en, precharge, clk_en
   * - Track
     - 9
     - bias_en, track, clk_en
   * - Settle
     - 1
     - bias_en, clk_en; ready from the falling edge before its end

bias_en follows enable through the combined reset and no longer waits for
the synchroniser, so the mirror and the level shifter settle during the two
synchronising cycles. The 0.8 pF is gone from vbn (the note on the restorer's
kickback). Precharge is high in power-down and stays high until tracking
starts, so the tracker's capacitor and ls_out slew down together from the
rail as soon as the sinks conduct. Ready is a flip-flop on the falling clock
edge, so it rises half a cycle before the boundary of the first half-symbol
that it vouches for. The sequencer counts 2 + 4 + 9 + 1 clock edges in all, and
ready rises half a period before the last, 14.5 periods after the first.

The slowest phase of enable was found by a sweep on copies of the tt deck of
``signoff sim signoff/kea_rail.toml wake`` at commit 1a3ee7e (four blocks
extracted). The sequencer's clock is clk AND enable, so enable rising while
clk is high gives a clock edge at once, and that edge is counted in the
co-simulation. Rises at 250.5, 260 and 274.5 ns, while clk is high after its
rising edge at 250 ns, all gave ready at 0.9784 us and the first valid bit
0.823 to 0.847 us after enable. Rises at 275.5 and 276 ns, just after the
falling edge, gave ready at 1.0285 us and 0.922 us, and a rise at 299.5 ns,
just before the next rising edge, 0.898 us. The wake benches therefore raise
enable just after a falling edge, at 275.5 ns, which also puts the sequence's
last boundary in the middle of a bit, so that ready waits a further
half-symbol for a whole bit. In
silicon the immediate edge can be lost when enable rises just after a rising
edge, because the reset lifts with it. The synchroniser's first stage takes
that case, and the first valid bit then comes 25 ns later than the benches
show, 0.948 us after enable.

The count was set against the baseline's settling error at the end of the
track phase. The wake deck of ``signoff sim signoff/kea_rail.toml wake`` at
commit 1a3ee7e (four blocks extracted) was run again with its rail steps cut
to the model bench's smallest decodable step at each corner (63.3, 56.3 and
50.4 mV at ss_cold, tt and ff_hot, ``make curves`` at commit dc38eac, whose
circuits are the same). Every corner decoded with no error after ready, and
the first valid bit came at 0.922 us. The same decks with the droop removed
give the baseline's error against its settled level:

.. list-table::
   :header-rows: 1

   * - Corner
     - End of precharge (mV)
     - End of track (mV)
     - 0.3 us after track (mV)
   * - ss_cold
     - 44.3
     - 10.2
     - 8.1
   * - tt
     - 22.6
     - 3.9
     - 4.2
   * - ff_hot
     - 20.9
     - 2.8
     - 4.3

At ss_cold the tracker's capacitor is still slewing when precharge ends,
because the level shifter's filtered bias line settles through its narrow
bypass, and most of that error is taken out by the track phase, whose time
constant is a third of the tracker's. In a trial on the schematic blocks, before the level shifter was drawn and
with the mirror's capacitor taken out of an uncommitted tree, counts of 8 and
10 track cycles also decoded at the smallest steps of the time at ss_cold
and tt. 10 would put the worst case at 0.997 us and leave no room, so 9 was
kept.

With the new count, the wake and wake_drooped benches read 0.922 us at every
corner and at ss_cold on 1.48 V, with no error after ready (same run).
Rows wake_fast_us and wake_drooped_fast_us hold them to 1.0 us, beside the
specification's 2 us rows.
