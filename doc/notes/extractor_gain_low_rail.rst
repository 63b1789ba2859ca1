Extractor gain on a hot, fast, low rail
=======================================

At the ff process, res and cap low, 85 C and a 1.48 V rail, the extractor
bench gives a differential gain of 3.984 against the row extractor_gain of at
least 4 (make crossings at commit e53ce77, schematic). On 1.7 V at the same
corner the gain is 4.17, and at the locked ff_hot corner it is 4.34.

The gain is gm of the lvt pair times the load resistor, and every term is at
its lowest here. An operating point on a copy of the bench deck shows:

==========================  ==========  ==========
Quantity                    1.7 V       1.48 V
==========================  ==========  ==========
Tail current                22.5 uA     21.4 uA
Pair gm                     205 uS      196 uS
Pair gm/ID                  18.3        18.3
Load resistor               21.3 kOhm   21.3 kOhm
Pair VDS less VDSAT         0.60 V      0.58 V
gm times load, with gds     4.18        3.99
==========================  ==========  ==========

The pair stays in saturation with a wide margin, so the loss is not headroom.
gm/ID is at its lowest because the bias is fixed and the devices run hot, and
the load resistors sit on their low corner. The 1.48 V rail then takes 5% of
the tail current, because the tail units' drain falls from 0.76 V to 0.58 V
while the bias mirror's diode keeps its own VDS.

Fix
---

Both load resistors are lengthened from 22.5 um to 23.7 um (5% more
resistance). The gain is now 4.18 at this crossing and 5.98 at the ff process
with res and cap high, 85 C and 1.9 V (make crossings at commit 55a9764,
schematic), and the output common mode falls by 10 to 17 mV. A longer tail
mirror would cut the supply term instead, but costs headroom at ss_cold on
1.48 V, where the tail margin is the binding row.

The crossings spread the extractor gain from 4.18 to 5.98. The core
configuration refers the restorer's decide gap to the core input with a gain
of 6 and its hold gap with the row's least gain of 4.
