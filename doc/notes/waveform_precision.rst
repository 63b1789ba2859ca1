Waveform time stamps
====================

The link bench wrote its waveform with eight significant digits. ngspice takes
steps shorter than 1 ps around breakpoints at 10 us and later, so two rows
printed the same time, and the error counter stopped with a non-increasing time
and gave no figure.

The link and wake benches now set numdgt to 12 before wrdata. The counter still
stops on a repeated or decreasing time, because that is a damaged file.
