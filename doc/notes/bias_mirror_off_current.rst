Unit off current in the bias mirror bench
=========================================

The bias mirror bench read the off current of a mirror unit at a single time
point, the last step of a 1 ns transient. That sample carries the trapezoidal
integration's ringing of the junction charge, a few nA either way. The figure
therefore had no fixed sign. With the unit on a 0.5 V drain it printed 4.63 nA
at tt (schematic, commit f6cb6d5). Metered through the level shifter's sinks, it
printed 4.67 nA at tt, 6.03 nA at ss_cold, -0.02 nA at ff_hot and -6.40 nA at
ss_cold on 1.48 V (extracted mirror, uncommitted tree on top of f6cb6d5). A
rerun of the tt deck with a 0.5 ns largest step read 0.08 nA a unit at the same
instant.

The bench now averages both sink currents over a window (0.8 to 0.9 us on, 1.8
to 2.0 us off). The off current is then 0.083, 0.079 and 0.093 nA a unit at tt,
ss_cold and ff_hot, and 0.082 nA at ss_cold on 1.48 V, on the extracted mirror
(`signoff sim signoff/bias_mirror.toml bias_mirror --corner CORNER`, same tree).
It is nearly equal at every corner, which points to the charging of the sinks'
drain junctions rather than to channel leakage, because ls_out is still rising 1
us after power-down. The bias line itself, vbn_off_mv, is a node voltage and was
never affected.

The level shifter now clamps ls_out to the rail in power-down, and the bench
raises precharge as bias_en falls, as the sequence does. ls_out then reaches
the rail within tens of nanoseconds, and the off current reads 0.0021, 0.0016
and 0.020 nA a unit at tt, ss_cold and ff_hot (``signoff run
signoff/bias_mirror.toml -j 2`` at commit 6aee5af, extracted mirror). The
drain junctions are charged before the window opens, which bears out the
reading above.
