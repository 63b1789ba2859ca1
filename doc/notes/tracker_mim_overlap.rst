Tracker capacitor plate overlap in the extraction
=================================================

The extracted baseline tracker carried 98.6 fF of wiring capacitance from
baseline to vss, and its time constant read about 5% above the schematic's
at every corner. Most of that capacitance was not wiring. Magic's sky130A tech
file counts metal4 over metal3 at 84 aF/um2 wherever the two overlap, and
the MiM plate (capm) is a metal3 type in it. The top plate's metal4 covered
877 um2 of capm, so the extraction added its overlap to the device, whose
model already holds the whole plate capacitance. The kit's own 30 by 30 um
body with its default metal4, extracted alone in Magic with ``ext2spice
cthresh 0``, reads 79.0 fF between its plates beside the cap_mim_m3_1 device.

The remaining 20 fF was the baseline's own wiring: the metal3 column from
one switch to the other, the tracks in both channels and the strap onto the
top plate.

.. list-table::
   :header-rows: 1

   * - Corner
     - tau_us, schematic (us)
     - tau_us, extracted (us)
   * - tt
     - 0.683
     - 0.719
   * - ss_cold
     - 0.815
     - 0.853
   * - ff_hot
     - 0.554
     - 0.587

The schematic column is from ``signoff sim signoff/baseline_tracker.toml
tracker --corner CORNER --schematic`` and the extracted one from ``signoff run
signoff/baseline_tracker.toml -j 2``, both on the uncommitted tree on top of
dcebaef, with 119 um segments. The sign-off simulates the extraction as it
is, so the rows were judged with the extra 79 fF. The segments were
shortened from 125 um to 119 um for it, because the longer time constant took
the ff, 85 C, high-passives crossing past 1 us (see the note on the tracker at
the crossings). Sized on the double count, the low-passives crossing at ss and
-40 C read 0.495 us once the count was taken out, below the 0.5 us floor
(see the note on the tracker's re-centring).

Fix
---

The capacitor body is now drawn with ``ccov +10``, so its metal4 is a 2.97 um
strip over the top-plate contacts, and the baseline's strap ends on that strip.
The kit's body extracted alone reads 10.3 fF between its plates instead of
79.0 fF, and the extracted block carries 28.70 fF from baseline to vss. The
segments were then lengthened to 123.8 um on that extraction. The runs and
figures are in the note on the tracker's re-centring.
