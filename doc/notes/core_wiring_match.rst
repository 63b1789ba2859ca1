Core wiring matched as its gates
================================

The first drawing of the core matched the input pair in its gates only. The
four fingers a side were placed ABBA with a dummy at each end, but the wiring
around them was not symmetric, and the extraction showed it:

- Every outp drain stub had a tail_e source stub beside it, while the outn
  drains had each other or a dummy. The outn track was longer, because the
  xinp fingers sit at the centre and at the ends.
- tail_e, outn and outp were stacked in one zone, so tail_e ran beside both
  tracks but its eight source stubs crossed outp alone.
- The outp and outn columns crossed the load row over segments, metal3 lay over
  both outn halves and neither outp half, and the row had no end dummies.
- clk_gated ran from the left edge to the hold switch on the axis, beside b's
  track only.
- There was no ring round the pair, and each li tie strip was joined to its
  supply bar at one end only.

None of these broke a row, but each one adds an offset that the design does
not account for.

Fix
---

- Each xinp finger now faces its source outward and each xinn finger inward,
  so every drain has its own source on one side and an opposite drain on the
  other.
- The pair's sources drop past outp and outn to a tail_e track among the
  tails' own tracks, so every source stub crosses both nets.
- outp and outn span the same width in every channel. Each has the same kind
  of neighbour on each side, with a vss shield track where no supply track
  stood.
- Their metal3 columns pass the pair and load rows in the gaps between bodies,
  so no finger or segment has metal over it.
- The load row has a shorted dummy segment at each end.
- clk_gated leaves the core upwards on metal3 from the hold switch's gate, and
  its stub crosses a and b alike.
- A ptap ring tied to vss closes round the pair and its loads.
- Every tie strip is strapped in metal2 and tied to it about every 2 um,
  wherever no stub crosses.

The core grows from 36.5 by 91.4 um to 36.5 by 94.2 um.

Extracted figures
-----------------

Both columns come from ``signoff extract signoff/core.toml core`` and
tools/net_caps.py (``make core-match``). The first column is the layout
script of commit e931f4a, and the second the one of commit ceccbff. Each
figure is the extracted wiring capacitance of the net, or the coupling
between two nets.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Limit
   * - outp, outn
     - 14.03, 14.87 fF (5.64%)
     - 19.21, 19.48 fF (1.41%)
     - within 2%
   * - tail_e to outp, to outn
     - 4.67, 3.15 fF (32.5%)
     - 1.99, 2.15 fF (7.5%)
     - within 10%
   * - clk_gated to a, to b
     - 0.451, 0.615 fF (26.6%)
     - 0.273, 0.251 fF (8.1%)
     - within 10%
   * - a, b
     - 17.86, 17.26 fF (3.4%)
     - 22.24, 22.15 fF (0.4%)
     -
   * - ls_out, baseline (inside the core)
     - 11.55, 9.94 fF (14.0%)
     - 11.43, 11.57 fF (1.2%)
     -

outp and outn carry about 5 fF more than before, mostly from the shield
tracks and the straps of the tie strips that their stubs cross. The core's rows
still hold on the extraction. ``signoff run signoff/core.toml`` at commit
ceccbff gives a worst delay of 10.43 ns at ss_cold (9.68 ns before), and the
gaps are 0.86 mV (clock high) and 16.07 mV (clock low) at ss_cold.

The clock's couplings depend on the order of a and b in the top channel. The
net whose track lies higher gets about 0.02 fF more, because its gate stub runs
longer beside the clock's column. The order with b below a gives the figures
above.
