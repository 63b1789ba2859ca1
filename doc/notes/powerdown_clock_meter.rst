Bench clock on the logic meter
==============================

The first power-down bench powered its own clock buffer from the macro's vccd
pin, behind the meter. The vccd current with the clock running read 345 nA at
tt on the schematic in signoff sim, almost all of it the bench's clock driver.

The bench clock now runs from the die side of the supply network, ahead of the
meters, and the same bench reads 2.7 nA at tt on the schematic (CI run of
commit 54f68c7).
