Run time of the whole extraction
================================

The first runs of the macro_errors bench (``signoff sim signoff/macro.toml
macro_wake`` at tt, ss_cold and ff_hot) on the whole extraction, the logic
top as its 311 routed kit cells and 4789 devices in all, had not finished
after 30 minutes. A copy of the tt deck cut to 0.4 us of the 4.6 us stimulus
took 16 min 43 s with ngspice's default Sparse solver. The full runs had
printed their operating point about 3 minutes after they started, so the
transient ran near 34 minutes a simulated microsecond, and the whole bench
would have taken over two and a half hours a corner, past the bench's 60
minutes.

Cause: the time step is not the limit. The run took 670 time points in
0.4 us, set by the 1 ns print step and the clock's and the rail's edges,
and each cost about 1.2 s, almost all of it the solution of the matrix of
the logic's transistors and their wiring capacitance.

Fix: the macro benches (tb/macro_wake.sp and tb/macro_link.sp) select KLU.
The same cut deck with KLU took the same 670 time points, its rx_data,
ready and vccd within 50 uV of the Sparse run's, and 11 min 26 s, of which
about 9.5 minutes were the operating point (it needs dynamic gmin stepping
under KLU) and under 2 minutes the 0.4 us. The time step and the
tolerances are those of the wake and link benches of the receiver. KLU
breaks .noise in ngspice, and these benches run no .noise.

With KLU the three corners still ran past the bench's first limit of 60
minutes when they ran beside the receiver's sign-off, up to eight runs on
the machine's 8 cores, and signoff stopped them. Runs on a full machine slow
one another: a copy of the tt deck, started when fewer runs were going,
reached 4.0 us of the 4.6 us in 45 minutes, and was then stopped to free
memory for CI. The bench's limit is now 150 minutes, and in the CI
run at commit ba4860d the three corners took 3868 to 4202 s and gave no
error after ready.
