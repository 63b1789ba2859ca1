Level shifter load fingers
==========================

The schematic's load is one pfet_01v8_lvt of 10 by 0.5 um, and the layout
draws it in fingers that LVS merges. The kit's models are binned by finger
width, so the fingers are not a 10 um device cut in pieces. A diode of four
2.5 um fingers needs 27 mV less VSG at tt and loses 0.0024 of gain at 20 MHz,
a diode of two 5 um fingers 7 mV and 0.0014. The gain at 1 MHz falls by
three quarters as much, so most of the loss is in the devices rather than in
their capacitance.

The figures below are at tt, from ngspice on copies of the tt run deck of
``signoff sim signoff/level_shifter.toml level_shifter --corner tt
--schematic`` at commit 6aee5af, with the load replaced in the schematic
level shifter. They hold devices only and no wiring capacitance.

.. list-table::
   :header-rows: 1

   * - Load
     - VSG (V)
     - Gain at 1 MHz
     - Gain at 20 MHz
   * - one 10 um device (schematic)
     - 0.539
     - 0.9645
     - 0.9600
   * - two 5 um fingers
     - 0.532
     - 0.9634
     - 0.9586
   * - four 2.5 um fingers
     - 0.513
     - 0.9627
     - 0.9576

The load is drawn as two 5 um fingers. On the extraction, the gain at 20 MHz
is 0.9560 at tt, 0.9623 at ss_cold, 0.9505 at ff_hot and 0.9601 at ss_cold
on a 1.48 V rail (``signoff run signoff/level_shifter.toml -j 2`` at commit
6aee5af). The schematic reads 0.9600, 0.9658, 0.9547 and 0.9637 (``signoff
sim`` of the same bench with ``--schematic`` at each corner, same commit).
The VSG stays below the schematic's at every one of these points (0.720 V
against 0.725 V at the bottom of the droop), so ls_out sits higher and the
core's tail keeps at least the schematic's headroom. The headroom bench, on
the extracted level shifter, tracker and bias mirror with its own extractor
schematic, reads a tail margin of 99.1 mV at ss_cold on 1.48 V (``signoff run
signoff/kea_rail.toml -j 2`` at commit 6aee5af).

Earlier figures of this note came from a tree that was never committed. They
described the level shifter before its sinks had a filter of their own, and
the figures above replace them.

The first drawing with 5 um fingers kept the tie strips at the heights set for
2.5 um fingers. The well strip then crossed the fingers' drain columns in
local interconnect, and LVS reported vdd shorted to ls_out. The strip heights
now follow from the generated bodies, and the layout is clean in DRC and
matched in LVS.
