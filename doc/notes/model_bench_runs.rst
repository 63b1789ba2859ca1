Model bench runs that could pass for a figure
=============================================

The first run of the model bench took its link deck from the wrong folder and
simulated the link bench itself, whose stimulus is the fixed 150 mV file. Every
step of the bisection would have decoded, and the bench would have reported a
smallest step near its resolution. It was stopped because the first run took
twice its usual time. The bench now takes its own deck from tb/model, which
includes the stimulus that the bench writes for each step, and it fails when
no simulated step failed, because the lower end of its bracket is then only
assumed. A test of the bisection covers that case.

A later run stopped with "ripple_im printed as -1.875304e-01, -1.87530e-01".
ngspice echoes a .meas result at full precision and print rounds it to six
digits, and the bench refused the two as unequal at one part in a million.
Repeats now need to agree to one part in 10^5, which still refuses a stale
value from an earlier measure, and the bench keeps the first, fuller figure.
