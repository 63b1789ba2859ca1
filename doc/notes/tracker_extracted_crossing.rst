Tracker time constant at the crossings, on the extraction
=========================================================

The crossing runs had set the tracker's segments at 125 um on the schematic,
where the time constant spanned 0.513 us (ss, -40 C, low passives, 1.7 V) to
0.970 us (ff, 85 C, high passives, 1.9 V). Once the tracker was drawn, its
extraction added about 99 fF to the baseline: 79 fF of metal4 over the MiM
plate that the device model already holds (see the note on the capacitor
plate overlap) and 20 fF of wiring. The time constant rose by about 6%, and
the tracker bench of the crossings' configuration read 1.017 us at the
ff_hot_passives_high crossing and 0.545 us at ss_cold_passives_low
(``signoff sim crossings/kea_rail.toml tracker --corner CROSSING --at
vdd=RAIL``, every analog block extracted, uncommitted tree on top of
dcebaef). The first misses the 1 us ceiling of row tau_us. Neither crossing
is a locked corner, so no row of the sign-off failed.

Cause: the segments were sized on the schematic with 3% of margin at the
ceiling, less than the extraction adds.

Fix: each segment was shortened to 119 um, so the two ends sat about equally
far inside 0.5 to 1 us on the extraction. The same runs then read 0.519 us
and 0.970 us, and the tracker's own configuration 0.719 us at tt, 0.853 us at
ss_cold and 0.587 us at ff_hot (``signoff run signoff/baseline_tracker.toml
-j 2``, same tree).

That sizing counted the 79 fF twice. The capacitor's metal4 now stops at its
contact strip, the segments are 123.8 um, and both crossings are rows of the
tracker's configuration (see the note on the tracker's re-centring).
