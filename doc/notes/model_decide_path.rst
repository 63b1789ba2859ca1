Ripple through the decide path in the error model
=================================================

The first cut of the error model subtracted the ripple at its full amplitude
through the level shifter and the extractor's pole, at its worst phase. On the
31-bit pattern with the link's droop at tt it gave a smallest decodable step of
62 to 64 mV, where the extracted core decoded down to 52.7 mV, 18% to 21% apart
against the 15% of row model_agreement_pct. Those figures come from prototype
runs of the model with the front end's parameters rounded (0.94 gain, 0.72 us),
and the transistor figure from the model bench's bisection at tt at commit
1e252fd.

The waveforms of a 50 mV transistor run show why. ls_out less baseline follows
the model's sum of step, wander, lag and ripple within a few millivolts, yet
high half-symbols whose input dips 3 to 4 mV below zero just before the clock
falls still decode. The restorer does not sample the input at one instant. Its
load nodes integrate it with a pole near 54 MHz (extractor and restorer input
stage together), which passes 85% of the 33 MHz ripple with 40 degrees of lag.

The fix takes that path from the transistors. The model bench's small-signal
run measures the response from the extractor input to the restorer's load
nodes with the clock high, and the model passes the ripple through it and
evaluates it at each half-symbol's own decision instant, the falling edge of
clk_gated that the disturb bench times. The model now gives 57.19 mV against
52.73 mV on transistors, 8.46% apart (model bench at tt at commit 1e252fd,
extracted core).

The same small-signal run first gave a level shifter gain of 1.039 at 20 MHz at
ss_cold, against 0.953 on the level shifter bench. With the restorer at its
balance point and the clock high, its load nodes carry the rail into vbn, and
ls_out peaks by 5% near 15 MHz. A half-symbol holds the restorer switched
except for the moment of a decision, so the run now measures the level shifter
and the tracker with 30 mV at the core's input, which gives 0.955 at ss_cold,
and measures the extractor and the decide path about the balance point.
