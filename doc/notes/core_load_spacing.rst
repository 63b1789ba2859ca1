Load resistor implant spacing in the core
=========================================

The first drawing of the core set the four halves of the extractor's load
resistors 0.5 um apart, the same gap as between its transistors. KLayout's
deck then reported rpm.2 at three places in the load row. The kit's generator
draws the resistor implant (rpm) 1.27 um wide around each 0.35 um body, so
neighbouring implants stood 0.5 um apart where the rule asks for 0.84 um.

The load row now has a gap of its own, 0.9 um, for a pitch of 2.17 um, and
Magic's and KLayout's DRC are both clean on the core.
