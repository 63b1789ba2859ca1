Restorer input pair in triode
=============================

The first restorer had pfet_01v8 diode loads. In an operating-point run of the
block at tt on the schematic, their VSG was 1.07 V, so the
load nodes sat at 0.73 V while the input common mode was 1.65 V. The input pair
then had 16 mV across it and worked in triode, and the decide thresholds moved
53 mV off centre with almost no gain.

The loads, the cross-coupled PMOS pair and the output mirrors are now
pfet_01v8_lvt. The load nodes sit at 1.26 V at tt. On the schematic at tt, the
restorer bench gives a decide gap of 1.8 mV and a hold gap of 103 mV at its
input (CI run of commit 54f68c7).
