Bias mirror tie ring implant
============================

The first cut of the bias mirror layout drew the p+ implant of each tie ring as
one box round the whole ring. The box covered the device bodies inside it, so
their n+ diffusion took the p+ implant as well, and Magic extracted no
transistor at all. The diffusion then read as substrate tap, and the match
reported the ports vbn and iref shorted to vss (`signoff extract
signoff/bias_mirror.toml bias_mirror`, uncommitted tree on top of commit
f6cb6d5).

Each side of a ring now gets its own implant, 0.125 um beyond its tap, so the
implant stays 0.225 um clear of every body. The same holds for the n+ implant of
the ring in the PMOS well. With that change the layout is clean in Magic's and
KLayout's DRC and matches its schematic, 6 devices and 5 ports (`signoff run
signoff/bias_mirror.toml -j 2`, same tree).
