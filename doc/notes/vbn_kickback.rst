Restorer kickback on the bias line
==================================

Once every analog block ran from its extraction, the disturb bench read
1.535 mV at tt and 1.664 mV at ff_hot for ls_out less baseline, against
0.148 mV and 0.169 mV at commit ab72fee and a limit of 2 mV (row
ls_disturb_mv). ss_cold read 0.093 mV. The runs are ``signoff sim
signoff/kea_rail.toml disturb --corner CORNER``, at commit 1052201 for tt and
ss_cold, and for ff_hot on the tree just before it, whose tracker segments
were 125 um long rather than 119 um.

Cause
-----

The bench holds the rail still, so the restorer's input sits inside its
decide gap and the restorer keeps resolving on what is left of its own last
decision. At ff_hot rx repeats 1, 0, 0 every 150 ns. Each resolution swings
the restorer's load and output nodes, and two of them couple to vbn on one
side only: out_n by 0.198 fF and m by 0.175 fF in the core's extraction, with
no coupling from vbn to their twins. The kick lands on the shared bias line,
and the level shifter's sinks, whose gates sat on that line, passed vbn to
ls_out at a gain of 1.35 to 1.49 while the baseline stayed put. The kick is
therefore a property of the core's wiring and of the shared line, not of the
level shifter's or the mirror's drawings: swapping the extracted level
shifter, tracker and bias mirror back to their schematics in the same deck
still read 1.70 mV.

The first fix was a 0.8 pF MiM capacitor from vbn to vss in the bias mirror.
It cut the figure to 0.609 mV at tt, 0.688 mV at ff_hot and 0.081 mV at
ss_cold (``.ci/run`` in a fresh clone at commit 034e42b), but it covered the
kick rather than cured it, and the 5 uA reference needed about 200 ns to
charge it, which set a floor on the bias phase.

Fix
---

The level shifter's sinks now take vbn through a low-pass of their own (six
50 um res_high_po_0p35 segments, 304 kOhm at tt, and a 15 by 15 um MiM
capacitor). Precharge closes a bypass across the filter, so the filtered line
follows vbn through power-down and the wake-up, and holds it once the track
phase begins. The note on the level shifter's bias filter gives the sizes and
their figures. The core's couplings to vbn were made nearly equal in the
core's own layout, so that a resolution puts 0.025 fC on vbn where it put
0.40 fC (the note on the restorer's resolutions on the bias line), and the
0.8 pF capacitor is gone from the bias mirror.

From vbn to ls_out the level shifter now has a corner of 0.79 to 1.13 MHz
and a gain at 20 MHz of 0.008 to 0.022, against 1.37 at 20 MHz for a plain
copy of vbn. Row ls_vbn_gain_20mhz in signoff/level_shifter.toml holds that
gain to at most 0.1, and row ls_filter_corner_mhz holds the corner under
2 MHz. At 0.1, a motion of vbn at 20 MHz must reach 20 mV peak to peak before
it fills the 2 mV of row ls_disturb_mv by this path alone. That is 13 times
the still-rail kick without the capacitor (1.48 mV at ff_hot, table below),
and 2.5 times the 7.9 mV that vbn moves inside a half-symbol with data at
ff_hot (a copy of the ff_hot link deck of the same run with vbn saved).

The gain at 20 MHz sits close to a notch. Above about 10 MHz, vbn also
reaches ls_out through the extractor's input pair, whose tail and drains move
with vbn, and that path is in phase opposition to the filtered one. A weaker
filter therefore does not always read a larger figure at 20 MHz: a 20 by
20 um capacitor reads 0.037 where the drawn 15 by 15 um one reads 0.011 (tt,
schematic). The corner row guards the filter itself, so that both rows are
needed. A plain copy reads 1.37 and a filter with a third of the resistance
(corner 2.65 MHz) reads 0.114, and both fail. These last figures come from
copies of the tt deck of ``signoff sim signoff/level_shifter.toml
level_shifter_isolation --corner tt --schematic`` at commit 6aee5af with the
filter edited.

Disturbance with and without the capacitor
-------------------------------------------

All figures are from the disturb bench with the four blocks extracted, at
commit 6aee5af. The column without the capacitor is the macro's sign-off run
(``signoff run signoff/kea_rail.toml -j 2``). The column with it is ``signoff
sim`` of the same bench on a copy of the configuration that takes the bias
mirror's schematic and layout from commit 56939b3, which still hold the
0.8 pF.

.. list-table::
   :header-rows: 1

   * - Corner
     - ls_disturb_mv, 0.8 pF removed (mV)
     - vbn_disturb_mv, removed (mV)
     - ls_disturb_mv, 0.8 pF kept (mV)
     - vbn_disturb_mv, kept (mV)
   * - tt
     - 0.190
     - 0.650
     - 0.124
     - 0.176
   * - ss_cold
     - 0.096
     - 0.070
     - 0.100
     - 0.024
   * - ff_hot
     - 0.290
     - 1.479
     - 0.137
     - 0.542

Without the capacitor the figure is 0.29 mV at ff_hot, below the 0.688 mV of
the capacitor alone, and the filtered line moves 0.037 mV peak to peak while
vbn moves 1.47 mV (a copy of the ff_hot disturb deck of the same run with
vbn_ls saved). What is left of ls_out's motion arrives at the restorer's
resolutions through the core (ls_out couples to outn by 1.36 fF and to the
extractor's tail by 1.10 fF in the core's extraction), and at ss_cold, where
the restorer does not dither in the window, it is the clock edges. The
capacitor would halve the ff_hot figure, which is already a seventh of the
limit, and it would slow the wake-up: with the 0.8 pF put back into the
level_shifter_modes deck of the same commit, vbn settles to 1 mV in 289 ns
at ss_cold (139 ns without) and 352 ns at ss_cold on a 1.48 V rail (219 ns
without). The capacitor is therefore removed.

The power-down bench still reads 174.5 nA at ff_hot and the wake bench
1.5715 us at every corner, with no error after ready (same sign-off run).

With the core's couplings made equal as well (the merge of both changes,
commit cf3e442, ``signoff sim signoff/kea_rail.toml disturb``, four blocks
extracted), the disturb bench reads 0.114 mV at tt, 0.096 mV at ss_cold and
0.142 mV at ff_hot.
