Bus order of the frames bench
=============================

The frames bench runs the logic top in d_cosim, and its eight address straps
and eight command outputs reach the co-simulation as two ordered lists of
nodes. A small Icarus module with a four-bit input and a four-bit output, run
through d_cosim in ngspice 45, showed that both lists run from the most
significant bit to the least (the first input node drove a[3], and the output
4'b0001 came out on the last node). tb/logic.inc lists addr[7:0] and cmd[7:0]
in that order.

Cause
-----

The bench's first frames used the address A5 and the command C3. Both read the
same with their bits reversed, so a bus listed in the wrong order in
tb/logic.inc would still have matched the strap and shown the expected
command, and frame_missed and frame_false would have stayed at 0.

Fix
---

The macro's address in the bench is A6 and the command 4B, which read 65 and
D2 when reversed. The frame to another address uses 26, which differs from
A6 in its top bit alone, so an address compared one bit short is caught too.
With these the frames bench gives frame_missed = 0 and frame_false = 0 at tt,
ss_cold and ff_hot, with cmd_valid 10.803 us after the start, 3 ns after the
edge that samples the check's last half-symbol (``signoff sim
signoff/kea_rail.toml frames`` at commit e77121f).
