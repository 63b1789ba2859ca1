One resistor model in schematic and extraction
==============================================

Magic extracts a 0.35 um high-resistance poly resistor as
sky130_fd_pr__res_high_po_0p35 with its length alone, while the schematics
gave sky130_fd_pr__res_high_po with w=0.35. netgen matches the two, so LVS
never showed the difference. Every schematic now names the model that
extraction gives, and its size comments give the values that model yields.

The two spellings give the same resistor in the library that the sign-off
loads (the combined library of the PDK, libs.tech/combined). There the _0p35
model is a subcircuit that calls res_high_po with w=0.35, and a deck of two
resistors on the tt section read 119.36 kOhm for both at l = 119 um and 24.54
kOhm for both at l = 23.7 um, at 27 C. The PDK's other ngspice library
(libs.tech/ngspice) keeps a separate, older model for the _0p35 device, and
the same deck on its tt section read 132.12 kOhm against 116.58 kOhm at
l = 119 um. The project's figures all come from the combined library, so the
change of spelling moved none of them. If you simulate the drawn macro with
the other library, expect its poly resistors about 13% higher than this
datasheet assumes: the tracker's time constant and the extractor's gain grow
with them.

The drawn extractor differed from its schematic in another way: each load is
drawn as two segments of 11.85 um, each with its own heads, where the
schematic wrote one of 23.7 um, 25.5 against 24.5 kOhm at tt. The schematic
now writes the two segments (the note on the extractor's load model). The
tracker was re-centred on its extraction for another cause, the metal4 over
its capacitor's plate (the note on the tracker's re-centring).
