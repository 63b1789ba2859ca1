Precharge coupling in the level shifter's layout
================================================

The first drawing of the level shifter's filter placed the bypass left of the
sinks with its gate down, and ran precharge to the left edge on a metal2
track of the channel below the sinks, 0.3 um from the vbn_ls track and next
to vbn. The extraction gave 0.71 fF from precharge to vbn_ls and 1.79 fF from
precharge to vbn.

When precharge falls, both couplings pull their nets down. The pull on vbn
arrives while the bypass is still on, so vbn_ls follows it before the switch
opens, and the two add to the channel charge that the bypass leaves on
vbn_ls. The level_shifter_modes bench read a step of -2.22 mV on vbn_ls at
ff_hot and -1.67 mV at tt, and ls_out rose by 3.04 and 2.26 mV, where the
schematic reads -0.98 and -0.72 mV. These runs are ``signoff sim
signoff/level_shifter.toml level_shifter_modes --corner CORNER`` on the
extraction of that drawing, on the uncommitted tree on top of commit 56939b3,
whose circuit is that of commit 6aee5af. The drawing itself was never
committed. Putting the vbn track between precharge and vbn_ls brought the
coupling to vbn_ls down to 0.24 fF in the extraction, but precharge still
crossed under vbn_ls at the bypass's gate.

The bypass now stands right of the sinks with its gate up. Precharge leaves
from the gate straight to the right edge and crosses neither vbn nor vbn_ls,
and the channel holds only vbn and vbn_ls, with a free track between them.
The extraction gives 0.031 fF from precharge to vbn_ls and 0.033 fF to vbn,
and the step on vbn_ls is -1.07 mV at ff_hot and -0.80 mV at tt, with ls_out
rising 1.43 and 1.07 mV (``signoff run signoff/level_shifter.toml -j 2`` at
commit 6aee5af, extracted). vbn and vbn_ls keep 0.68 fF between them, which
passes 0.13% of vbn's motion straight to the 0.5 pF on vbn_ls, a small part
of the 5% that the filter passes at 20 MHz.
