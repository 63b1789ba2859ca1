Metal3 round the channel's via2 cuts
====================================

The first whole check of the assembled macro (``signoff run
signoff/macro.toml --only drc,lvs,lef,pex``) matched in LVS and passed the
LEF check, but both DRC decks found 76 errors of one rule: KLayout's m3.4
(metal3 enclosure of via2, 0.065 um) and Magic's met3.4, all in the channel
between the receiver and the logic block, for example at (123.26, 81.975) um.

Cause: layout/kea_rail.py drew each metal3 stub 0.3 um high and its pad over
the column's via2 cut the same height. A 0.2 um cut then has 0.05 um of
metal3 above and below it, short of the kit's 0.065 um.

Fix: stubs and pads are 0.33 um, a 0.2 um cut with 0.065 um on every side,
and the script's check on the spacing of stubs of different nets uses the new
width. The next run was clean in both decks, still matched in LVS (4789
devices, 30 ports) and passed the LEF check.
