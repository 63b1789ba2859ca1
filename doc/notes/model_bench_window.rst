Model bench window short of the droop bottom
============================================

The model bench counted half-symbols 40 to 101 of its pattern (2.0 to 5.1 us),
while the droop ramp runs from 2 to 12 us. Its smallest decodable step, the
row model_agreement_pct and the datasheet's curves "through the 0.22 V droop"
therefore stopped 68 mV into the droop, where the baseline's lag is a third
of its value at the bottom.

Cause: the window was sized for run time, from a 31-bit pattern, before the
droop's ramp was set to 10 us, and nothing compared the two.

Fix: the bench counts half-symbols 40 to 261 (2.0 to 13.1 us), the whole ramp
and 1.1 us of its bottom, at every corner it runs. The model's droop lag stops
growing at the end of the ramp and then decays with the tracker's time
constant. tests/test_model_bench.py reads the ramp and the stop time from the
deck and checks that the window reaches the bottom
(test_window_reaches_the_droop_bottom), and tests/test_model.py checks the
lag's decay (test_droop_lag_decays_at_the_bottom). After the fix the
transistors decoded down to 57.42 mV at tt and the model gave 58.59 mV, 2.03%
apart (`.ci/run` at commit 034e42b, four blocks extracted). The README, the
datasheet and the plots' titles state the window.
