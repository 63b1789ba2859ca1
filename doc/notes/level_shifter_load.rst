Level shifter load threshold
============================

In an operating-point run at ss and -40 C on a 1.48 V rail, a diode-connected
pfet_01v8 needed a VSG of 1.16 V at 10 uA, even at 40 um width. That is far above the 0.80 V that the extractor tail's headroom
allows at a 1.48 V rail, because the standard PMOS threshold is near 1.0 V at tt
and 1.14 V at ss_cold (sizing tables, L = 1 um).

The load is a pfet_01v8_lvt, 10 um by 0.5 um. On the schematic, the headroom
bench reads a VSG of 0.73 V at ss_cold on a 1.48 V rail, with 95 mV of tail
margin (CI run of commit 54f68c7).
