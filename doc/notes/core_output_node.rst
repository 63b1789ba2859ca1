Restorer output node in the drawn core
======================================

With the first drawing of the core, the core_gap bench missed its decide gap
rows at ss_cold on the extracted netlist. It gave 2.24 mV at 1.7 V and
2.77 mV at 1.48 V against a limit of 2 mV, where the schematic gives 0.59 mV
and 0.82 mV. The bench ramps the input at 20 mV/us, so any delay of the
restorer's output widens the gap it measures. Taking the wiring capacitance of
one net at a time out of the extracted netlist showed that out, the node
between the quarter-size mirrors and the first inverter, carried most of it.
It had 13.6 fF of wiring, 3 fF of that to out_n, and without it the gap fell to
0.79 mV.

The first inverter's gates had been drawn in the channels below the nmos row
and above the pmos row, so out ran through all three restorer channels on a
long metal3 column beside out_n. Both halves of that inverter are now drawn
upside down in their rows, which puts their gates in the middle channel next to
the mirror drains, and the tracks of out sit closest to the rows. Its wiring is
now 5.1 fF. On the extracted core at ss_cold the decide gap is 1.20 mV at
1.7 V and 1.68 mV at 1.48 V. The low-rail row keeps only 0.3 mV of margin, so
out should stay this short through later edits.

The node was still slew-limited, because the quarter-size mirrors gave it
1.25 uA at balance. A schematic run of the core bench with 13 fF added on out
gave 11.5 ns at ss_cold, against 12.46 ns on the extracted core. The mirrors
are now half the load size, which costs 2.5 uA at balance. On the extracted
core the delay is 9.65 ns and the decide gap 0.83 mV at ss_cold, and 1.27 mV
at 1.48 V (signoff run of the core configuration at commit fbcd9ce).

The wider mirrors also leak more in power-down, where their gates are clamped
to the rail and their drains to ground. The analog power-down current at
ff_hot rose from 113.6 nA to 174.5 nA against the 200 nA row (powerdown bench
on the schematic, with the quarter-size and the half-size mirrors; the
extracted core gives 174.5 nA too). The
faster output was kept, because the margin lost on power-down current is still
positive at the worst corner, while the delay and the decide gap at 1.48 V
gain most where the drawn wiring loads them.
