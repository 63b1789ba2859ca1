Bias enable through the flow
============================

Once bias_en followed enable at once, for the one-microsecond wake-up, it
became a combinational output: the combined reset (rst_n AND enable) through
one gate and the output buffer. The first CI run of that sequencer failed
both slack rows of the flow, -1.353 ns at the slow corner and -0.257 ns at
the fast one (``.ci/run`` in a fresh clone at commit b67c5d3). The failing
path in both was rst_n to bias_en.

Cause: the constraints bounded every path from rst_n and enable by a fifth of
the period (10 ns) and gave every output an output delay of the same 10 ns,
meant for outputs that the macro samples on the next clock edge. A path from
those inputs to an output then had no time at all.

Fix: bias_en takes an output delay of zero, because no clock samples it; it
switches the bias mirror and the level shifter's clamp directly. Its path
from rst_n and enable keeps the resets' bound of 10 ns, inside which the
macro's buffer must also fit. The other outputs keep their 10 ns output
delay. With that, the path has 7.70 ns of slack at the slow corner, and the
worst slacks are those of before, 1.01 ns at the slow corner and 0.16 ns at
the fast one, both hold (``signoff sim signoff/kea_rail.toml flow`` on the
tree of this change).
