Command register at time zero
=============================

The reset test runs the logic top and fails on any unknown output. Its first
run counted 3120 unknown outputs, all of them bits of cmd. In every probe
whose rst_n is held low from before time zero, cmd was unknown just after
time zero. Where the clock runs it was cleared at the first edge, but in the
probes with a stopped or unknown clock (clock_gated, listen_short and
enable_unknown) it stayed unknown through the whole run until a frame was
accepted. This was ``python3 -m kea_rail.sequencer`` on the tree of commit
e7e2374 with the first correlator put back.

Cause
-----

The command register was reset by rst_n directly. A rst_n that is low from
before time zero has no falling edge, so the register waited for a clock
edge, which a stopped clock never gives. The sequencer's combined reset and
wake_cpu's reset already pass through always_comb, which runs once after the
flip-flop processes have started and so gives that edge.

Fix
---

The command register is now reset by command_reset_n, which always_comb sets
from rst_n. The logic is unchanged, and in silicon the register was reset
either way, so the change only makes the reset visible to simulation. With
it the reset test gives unknown_outputs = 0 in 834 checks (``signoff sim
signoff/kea_rail.toml sequencer`` at commit e7e2374).
