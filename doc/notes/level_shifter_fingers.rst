Level shifter load fingers
==========================

The schematic's load is one pfet_01v8_lvt of 10 by 0.5 um, and the layout
draws it in fingers that LVS merges. The kit's models are binned by finger
width, so the fingers are not a 10 um device cut in pieces. A diode of four
2.5 um fingers needs 27 mV less VSG at tt and loses 0.0031 of gain at 20 MHz,
a diode of two 5 um fingers 7 mV and 0.0018. The gain at 1 MHz falls by
about two thirds as much, so most of the loss is in the devices, and the
extracted wiring takes another 0.0012 at tt.

The figures below are at tt, from ngspice on a copy of the tt run deck of
``signoff sim signoff/level_shifter.toml level_shifter --corner tt`` with the
block replaced, devices only and no wiring capacitance (uncommitted tree on
top of f6cb6d5).

.. list-table::
   :header-rows: 1

   * - Load
     - VSG (V)
     - Gain at 1 MHz
     - Gain at 20 MHz
   * - one 10 um device (schematic)
     - 0.539
     - 0.9624
     - 0.9473
   * - two 5 um fingers
     - 0.532
     - 0.9613
     - 0.9455
   * - four 2.5 um fingers
     - 0.513
     - 0.9605
     - 0.9442

The load is drawn as two 5 um fingers. With its 5.3 fF of extracted wiring on
ls_out, the gain at 20 MHz is 0.9443 at tt, 0.9506 at ss_cold, 0.9390 at
ff_hot and 0.9462 at ss_cold on a 1.48 V rail (``signoff run
signoff/level_shifter.toml -j 2``, extracted, same tree). The schematic reads
0.9473, 0.9533, 0.9419 and 0.9489 (``signoff sim`` of the same bench with
``--schematic`` at each corner). The VSG stays below the schematic's at
every one of these points (0.720 V against 0.725 V at the bottom of the
droop), so ls_out sits higher and the core's tail keeps at least the
schematic's headroom. The headroom bench, run later on the extracted level
shifter, tracker and bias mirror with its own extractor schematic, reads a
VSG of 0.720 V and a tail margin of 99.1 mV at ss_cold on 1.48 V (``.ci/run``
in a fresh clone at commit 034e42b).

The first drawing with 5 um fingers kept the tie strips at the heights set for
2.5 um fingers. The well strip then crossed the fingers' drain columns in
local interconnect, and LVS reported vdd shorted to ls_out. The strip heights
now follow from the generated bodies, and the layout is clean in DRC and
matched in LVS.
