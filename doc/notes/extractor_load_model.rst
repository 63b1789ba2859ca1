Extractor loads in the model that extraction gives
==================================================

Each of the extractor's two loads is drawn as two res_high_po_0p35 segments of
11.85 um in series, and Magic extracts exactly that: four
sky130_fd_pr__res_high_po_0p35 devices of l=11.85, besides the two shorted
dummies. The schematic gave each load as one sky130_fd_pr__res_high_po of
w=0.35 and l=23.7, with a size comment of 23 kOhm. LVS merges series
resistors, so it matched the two, and every schematic figure of the extractor
described a load that was not the drawn one.

In the combined library that signoff loads, the 0p35 model and the plain
model at w=0.35 give the same body, so the difference is in the heads. Each
segment carries its own pair, and two short segments are worth more than one
long one. A plain ngspice operating point on the corner's library gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - One segment, l=23.7
     - Two segments, l=11.85 each
   * - tt, 27 C
     - 24.54 kOhm
     - 25.51 kOhm
   * - ss_cold (res high, -40 C)
     - 23.09 kOhm
     - 24.03 kOhm
   * - ff_hot (res low, 85 C)
     - 26.22 kOhm
     - 27.22 kOhm

Note that the resistor reads highest at ff_hot, because its temperature
coefficient outweighs the low process corner.

Fix
---

spice/extractor.spice now writes each load as the two extracted segments,
xloadp1 and xloadp2 (xloadn1 and xloadn2) of sky130_fd_pr__res_high_po_0p35
with l=11.85, joined at midp (midn), and the size comment gives the values
above. The load was not re-centred, because the gain row holds with margin.

The extractor bench of the macro (``signoff sim signoff/kea_rail.toml extractor
--schematic --corner CORNER``, with ``--at vdd=1.48`` for the 1.48 V rows)
gives, on the tree of commit 9f86711:

.. list-table::
   :header-rows: 1

   * - Corner
     - extractor_gain
   * - tt
     - 5.343
   * - ss_cold
     - 5.895
   * - ff_hot
     - 4.721
   * - ss_cold on 1.48 V
     - 5.369
   * - ff_hot on 1.48 V
     - 4.334

The row is at least 4. With the one-segment schematic of commit 56939b3 the
same bench gives 4.553 at ff_hot. Every block of these runs is a schematic,
because the level shifter's schematic of that commit has ports (precharge,
bias_en) that its layout does not label yet, and signoff refuses to extract
it. The macro benches with extracted blocks could not run in this tree for
that reason.

The core's own rows run on its extraction, which already held the two
segments, so they did not move. ``signoff run signoff/core.toml -j 2`` at
commit 9f86711 gives a worst delay of 10.44 ns, decide gaps of 0.86 mV and
1.29 mV (1.48 V) and hold gaps of 16.07 mV and 17.08 mV (1.48 V), all at
ss_cold, as before the change.
