Restorer hold gap at the bottom of the droop
============================================

The first restorer widened its gap in hold with a 10 uA current, switched from
vbn into the sources of a cross-coupled nfet pair that sat under the load nodes.
The load nodes are one lvt VSG below the rail, so on a 1.48 V rail at ss and
-40 C they sit near 0.6 V, and the nfet pair's sources had almost nothing left
for the switch and the current source below them. The latch current, and with it
the hold gap, followed the supply. On the restorer bench fed at the extractor's
own output level, the first restorer gave a hold gap of 38.0 mV at ss_cold on
1.48 V against the 50 mV row (signoff sim of the restorer bench on a copy with
the first restorer, schematic).

The hold pair is now two lvt pfets cross-coupled between the load nodes, whose
common source is switched to the rail by an lvt pfet while clk_gated is low. The
gap is then set by the ratio of cross-coupled to diode widths (4.5 in hold, 0.5
in decide) and by the input pair's gm/ID, neither of which depends on the
supply. On the schematic the hold gap is 85.2 mV at ss_cold on 1.48 V and 81.2
to 98.4 mV at the three corners, and the decide gap stays at or under 3.8 mV
(signoff sim of the restorer bench at commit a3ed417).
