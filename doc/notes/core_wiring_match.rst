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

Bias line
---------

vbn feeds the tails of the extractor and the restorer, and each net that
moves when the restorer resolves puts a little charge on it. The line then
carries one decision into the next. Nets that swing in opposite directions
(a and b, out_n and rx, outp and outn) must couple to vbn alike, and the
output stage, whose m and out swing by very different amounts, should not
couple to it at all.

In the drawing of commit ceccbff, vbn rose at the left edge and ran to the
tails' gates in the channel below the restorer's nmos row, between the outp
and outn tracks. The gate stubs of xo2n (out_n), xbinvn, xclampo, xmout (m)
and xinp crossed it on their way down, and so did the out_n column, all on the
left of the axis.

vbn now climbs the left edge only to the channel between the load row and the
restorer, where it runs farthest from the load row and reaches past both the
outp and the outn column. A short metal3 bridge on the axis takes it up between
the gates of xinp and xinn to a track of its own nearest the nmos row, which
holds nothing but the tails' gates. No stub of another net crosses vbn, and a
vdd shield lies between its lower track and the restorer's channel. m still
crosses the axis under the bridge, because the gates of xmout and xmdiode both
face down. The core grows from 36.48 by 94.20 um to 36.48 by 95.41 um.

``make core-match`` prints vbn's couplings pair by pair and in full. The first
column below is the layout of commit 56939b3 and the second that of commit
3bf8adc.

.. list-table::
   :header-rows: 1

   * - Coupling to vbn
     - Before
     - After
   * - a, b
     - 0, 0
     - 0, 0
   * - m, out
     - 0.175, 0 fF
     - 0.136, 0 fF
   * - out_n, rx
     - 0.198, 0 fF
     - 0.004, 0 fF
   * - outp, outn
     - 0.585, 0.630 fF (7.2%)
     - 0.356, 0.366 fF (2.6%)
   * - ls_out, baseline
     - 0.069, 0.058 fF
     - 0.069, 0.058 fF
   * - tail_e (extractor), tail_r (restorer)
     - 1.118, 0.552 fF
     - 1.118, 0.552 fF

outp and outn now total 19.79 and 19.76 fF (0.16% apart, 1.41% before); a, b
and the other pairs of the table above are unchanged.

The charge that one resolution puts on vbn is the sum of each coupling times
its net's swing. At ff_hot out_n and rx swing 1.9 V, m 0.13 V and a and b
0.36 V, so the sum falls from 0.40 fC (0.38 fC of it through out_n) to
0.025 fC. Equal couplings to m and out would not cancel, because out swings
fifteen times as far as m. A trial that turned xmout upside down, so that m
crossed the axis above the row, brought m to 0.066 fF but gave out 0.018 fF
and 3.1 fF more wiring, and the decide gap at ss_cold on 1.48 V rose from 1.29
to 1.45 mV against the 1.67 mV row, so it was not kept.

The tails have no twins. Each follows vbn and the common mode of outp and outn,
and couples to vbn through the tail units' gate overlap as well as through its
wiring. Their share of a resolution's charge is below 0.003 fC before the
change and 0.0003 fC after (doc/notes/core_vbn_coupling.rst), so nothing was
changed for them.
