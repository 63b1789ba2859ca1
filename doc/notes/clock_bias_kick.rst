Clocked hold current on the bias line
=====================================

The first restorer switched its 10 uA hold current on and off at 20 MHz from a
mirror on vbn. Every edge moved the shared bias line, and the level shifter's
sink, on the same line, carried the kick into ls_out while the baseline stayed
still. With a still rail and the clock running, the disturb bench read 23.1 mV
peak to peak on ls_out less baseline and 21.3 mV on vbn at tt (signoff sim on a
copy with the first restorer, schematic). That is a large share of the 18 mV
margin in the plan's budget, and no row showed it.

The fix removes the clocked current rather than shielding the line. The hold
hysteresis now comes from a cross-coupled pfet pair switched to the rail (see
the note on the restorer hold gap), so the restorer draws its 10 uA tail and
nothing else from vbn in either phase. The same bench reads 0.074 mV on ls_out
less baseline and 0.022 mV on vbn at tt, and at most 0.115 mV at ss_cold
(signoff sim of the disturb bench at commit bc4c63d, schematic). Row
ls_disturb_mv holds it at 2 mV at every corner.

The fix costs no current. It saves the 10 uA of the hold source, so the active
current at tt fell from 51.3 uA to 44.8 uA (link bench, schematic). The output
mirrors doubled later for the drawn core's sake take 1.7 uA of that back.
