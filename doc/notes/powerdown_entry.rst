Power-down entry from active operation
======================================

The power-down bench starts in power-down, so its figure held only once the
chain had settled there. Entering power-down from active operation at
ff_hot, the vdd pin drew 827 nA in the first 100 ns and 253 nA at 2 us, and
stayed above the 200 nA limit for about 3.7 us (figures of the design review
of the drawn blocks).

Cause
-----

With bias_en low the level shifter's sinks turn off, and ls_out rises to the
rail through the diode load, whose current falls as it nears the rail. The
tracker's 1.8 pF follows through its 370 kOhm resistor with a time constant
near 0.7 us. Both charges come through the diode load's subthreshold
current, so the pin's current decays over microseconds instead of
nanoseconds. A clamp on ls_out alone would still leave the capacitor to
charge 0.36 V through the resistor, about 100 nA on top of the floor between
1 and 2 us.

Fix
---

Both nodes are now held through switches while bias_en is low. A pfet in the
level shifter (3/0.15 um, gate on bias_en) clamps ls_out to the rail, and the
sequencer holds precharge high in power-down, so the tracker's precharge
switch ties the baseline to the clamped ls_out. The same precharge closes the
level shifter's filter bypass, so its bias line follows the clamped vbn to
vss. The new bench tb/powerdown_entry.sp runs the receiver with data, stops
the transmitter and the ripple at 3 us, drops enable and the reference
together 25 ns later, and prints entry_na, the vdd current averaged from 1 to
2 us after enable falls. Row entry_na holds it to 200 nA at every corner.
The rail is still during the average because its steps and ripple move
several microamperes through the pin's capacitance, and a first version of
the bench that kept them read -33 nA at tt.

Holding precharge high in power-down turned the precharge inverter's pfet
off across the whole rail. At 1/0.15 um it leaked 44.8 nA at ff_hot and took
the power-down floor from 174.5 to 219.3 nA (a copy of the power-down deck
with a meter on each block's supply, schematic blocks, commit 4434fdc). Both
inverters' pfets in the tracker are now 1/0.35 um, which leaks 0.1 pA there.

With the fix, ls_out reaches the rail in 12.5 to 37.2 ns (row ls_clamp_ns of
the level shifter's configuration, the longest at ss_cold on 1.48 V), and
entry_na is 2.34 nA at tt, 0.98 nA at ss_cold and 175.8 nA at ff_hot, against
a steady power-down floor of 174.5 nA at ff_hot (``signoff sim signoff/kea_rail.toml
powerdown powerdown_entry``, four blocks extracted, commit cf3e442).
