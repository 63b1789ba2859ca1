Reference switch at the drooped rail
====================================

The bias mirror first opened its reference path with a standard nfet whose gate
took bias_en. On a 1.48 V rail at ss and -40 C the diode holds vbn at 0.66 V, so
that switch had 0.8 V of gate drive against a threshold raised by 0.66 V of body
bias and was nearly off. The iref pin rose to 1.44 V, the bench reference ran out
of compliance, and the extractor tail carried 6.6 uA in place of 20 uA (an
operating-point run of the headroom deck on the schematic). The headroom bench
then read a tail margin of 204 mV that the real bias would not
give. The bench reference had the same fault, a standard pfet diode that needed
more VSG than the rail offered.

The reference switch is now a transmission gate of lvt devices, and the bench
reference is an lvt mirror. The headroom bench prints the tail current beside the
margin, and reads 17.9 uA and 95 mV there on the schematic (CI run of commit
54f68c7).
