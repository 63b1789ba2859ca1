Kit cells read from two libraries
=================================

layout/kea_rail.py stopped with "two different cells named
sky130_fd_sc_hd__buf_2" when it first read the receiver's GDS and the logic
block's GDS into one library.

Cause: both hold the kit's buf_2 (and the other shared kit cells), the
receiver from the kit's own GDS and the logic block from the stock flow's
GDS. The shapes are the same, but the flow writes their corners with a
different rounding in the last place, so the script's test, which compared
the raw corner coordinates, took them for two cells. Two cells of one name
cannot stand in one GDS, and keeping both under new names would have put two
unlike copies of one kit cell in the macro.

Fix: the test compares each cell's shapes snapped to the 5 nm grid, layer by
layer; cells that still differ stop the script as before. The macro then kept
one copy of each kit cell, and its LVS matched.
