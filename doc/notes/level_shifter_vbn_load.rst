Level shifter gain with the restorer on vbn
===========================================

The level shifter bench first left the restorer off the bias line. With the
first restorer on vbn as in the macro, the rail coupled into vbn at 20 MHz
through the hold current source, and the level shifter's gain at 20 MHz was
0.883 at ss_cold against the 0.9 row (signoff sim of the loaded bench on a copy
with the first restorer, schematic).

Every block bench now carries every block on vbn and the macro's estimated wire
loads. With the restorer's hold current gone from vbn, the gain at 20 MHz is
0.942 to 0.953 at the three corners and 0.949 at ss_cold on 1.48 V (signoff sim
of the level shifter bench at commit bc4c63d, schematic). Row
ls_gain_20mhz_low holds the low-rail case.

The sinks now take vbn through a filter of their own, so vbn's response to
the rail no longer reaches their gates at 20 MHz. The schematic gain at
20 MHz is 0.955 to 0.966 at the three corners and 0.964 at ss_cold on 1.48 V
(``signoff sim signoff/level_shifter.toml level_shifter --schematic`` at
commit 6aee5af). The note on the level shifter's bias filter gives the
extracted figures.
