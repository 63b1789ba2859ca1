Restorer kickback on the bias line
==================================

Once every analog block ran from its extraction, the disturb bench read
1.535 mV at tt and 1.664 mV at ff_hot for ls_out less baseline, against
0.148 mV and 0.169 mV at commit ab72fee and a limit of 2 mV (row
ls_disturb_mv). ss_cold read 0.093 mV. The runs are ``signoff sim
signoff/kea_rail.toml disturb --corner CORNER``, at commit 1052201 for tt and
ss_cold, and for ff_hot on the tree just before it, whose tracker segments
were 125 um long rather than 119 um.

The inner waveforms of the ff_hot run (ls_out, baseline, vbn, the clock, rx,
the extractor outputs and the restorer's load nodes a and b, saved from a
copy of the run's deck) show the cause. The bench holds the rail still, so
the restorer's input sits inside its decide gap. Its load nodes stay balanced
through the clock-high phase, and it resolves only after the clock falls,
to the side opposite its last decision, so rx toggles every 100 ns. Each
resolution swings the restorer's tail node, which kicks vbn through the tail
units' gate-drain overlap (0.45 mV), and vbn moves ls_out through the level
shifter's sinks while the baseline stays put. Swapping the extracted level
shifter, tracker and bias mirror back to their schematics in the same deck
still read 1.70 mV, so the change did not come with their drawings. It came
with the rewired core, whose clock track now couples equally to a and b
(0.273 against 0.251 fF, where it was 0.451 against 0.615 fF) and so no
longer pushes a balanced restorer the same way at every edge.

Fix: a 0.8 pF MiM capacitor (20 by 20 um) from vbn to vss in the bias mirror,
drawn above its upper channel. The same benches then read 0.609 mV at tt,
0.688 mV at ff_hot and 0.081 mV at ss_cold (``signoff sim`` on the tree of
commit 6b6f23a, and the same in ``.ci/run`` in a fresh clone at commit
034e42b). The 5 uA reference now charges
vbn to within 0.5 mV of its final 0.713 V in 200 ns at ss_cold, inside the
four-cycle bias phase, the wake bench still reads 1.5715 us with no error
after ready at ss_cold, and the power-down bench still reads 174.5 nA at
ff_hot. Trials of 0.5, 1 and 2 pF on a copy of the ff_hot deck read 0.86,
0.57 and 0.37 mV; 0.8 pF keeps the charging time inside the bias phase with
room to spare. The restorer still dithers on a still rail, so the figure
stays a kickback figure more than a clock one; with data on the rail the
restorer decides early in the clock-high phase, and its kick has decayed
long before the next decision.
