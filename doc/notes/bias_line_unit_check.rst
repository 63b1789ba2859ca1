Bias line figure refused at ss and 85 C
=======================================

At the ss process, 85 C and a 1.48 V rail, the bias mirror bench prints
vbn_off_mv = 0.017322, and signoff does not count it. The value is so far under
the 10 mV limit of row vbn_off_mv that the tool takes it for a figure printed
without its unit prefix, and reports the row as not measured (make crossings at
commit e53ce77, schematic). A row that can't be judged fails, so this crossing
is listed as a failure although the bias line itself is held.

The figure is real. In power-down the bias line sits at 17 uV at this crossing,
and the mirror unit on it draws -0.048 nA. It is higher at ff and 85 C (0.47 to
0.50 mV) and about -50 nV at -40 C, where the value is negative and is accepted.

Fix
---

The bias_mirror bench now lists vbn_off_mv in `as_printed`, the sign-off
tool's own key for a figure printed in its unit whatever its size. The same
crossing then meets the row at 0.0173 mV (make crossings at commit 55a9764).
