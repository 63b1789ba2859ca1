Tracker time constant with low passives at -40 C
================================================

The crossing with the ss process, res and cap low, 1.7 V and -40 C gives a
baseline tracker time constant of 0.499 us against the 0.5 us floor of row
tau_us (make crossings at commit e53ce77, schematic). Every other crossing
meets the row, and the widest of them, res and cap high at 85 C on the ff
process, gives 0.946 us.

The sizing assumed that res_high_po moves by about 3% between -40 C and 85 C.
In the kit's model it moves by 14%. One 122 um segment, measured on a copy of
the tracker deck with 0.1 mV across it at 1.1 V, reads:

=============================  ============  ===========
Passives and temperature       Segment       MIM cap
=============================  ============  ===========
low, -40 C (ss)                98.0 kOhm     1.61 pF
low, 85 C (ff)                 111.5 kOhm    1.61 pF
high, 85 C (ss)                139.2 kOhm    2.04 pF
high, 85 C (ff)                148.9 kOhm    2.04 pF
=============================  ============  ===========

Three segments on the low MIM cap give 0.473 us at -40 C, and the gate and wire
loads on the baseline add the remaining 26 ns. The spread from the coldest low
corner to the hottest high one is 1.90 to 1, so the 2 to 1 window of the row
leaves only 5% in all, and the nominal 0.70 us sits 2.5% low in it.

Fix
---

Each of the three res_high_po segments is lengthened from 122 um to 125 um,
which raises the time constant by 2.5% at every corner. The tracker then gave
0.513 us at low passives and -40 C and 0.970 us at high passives and 85 C on
the extracted core (make crossings at commit 55a9764), which left 2.6% and
3.0% of margin. The wake-up and link benches were run again after the change
and still met their rows.

The segments have since been sized on the drawn tracker's extraction, first
at 119 um and then at 123.8 um, and the case is now row tau_passives_low_us
of signoff/baseline_tracker.toml (see the notes on the tracker at the
crossings and on the tracker's re-centring).
