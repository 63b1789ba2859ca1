Logic state in the power-down bench
===================================

With the logic top in place of the sequencer, the power-down bench first
started the command register and wake_cpu in whatever state the operating
point gave them. The command read all ones at ss_cold and ff_hot and all
zeros at tt, so the three corners measured the cells' leakage in different
states. logic_na was 34.84 nA at ff_hot with the command at all ones (``signoff
sim signoff/kea_rail.toml powerdown`` at each corner, on the tree of this
change with rst_n tied high).

Cause: enable low clears every register of the sequencer and the correlator
except the command and wake_cpu, which hold the last frame for the CPU. The
command clears only on rst_n, and wake_cpu on rst_n or wake_ack, which
stays low here. rst_n was tied high from the start, and with the clock
stopped nothing else sets them.

Fix: the bench now holds rst_n low for its first 100 ns, as the chip's
power-on reset does, so every register starts from its reset value. logic_na
is then 4.31 nA at tt, 3.50 nA at ss_cold and 35.46 nA at ff_hot, against
0.45, 0.37 and 3.45 nA for the sequencer alone before the change. ipd_na and
vccd_clock_na stay within 0.5% of their earlier values, at 1.11, 0.063 and
174.5 nA and at 2.63, 4.89 and 0.73 nA (the same command, on the tree of this
change, and in a clone of commit 3c0b6b8 for the sequencer alone).
