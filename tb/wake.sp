* enable to first valid bit
.include $ROOT/build/stim/tx_data.spice
.include $ROOT/tb/receiver.inc

* Enable rises just after a falling clock edge, the slowest phase that a
* simulation shows: the sequencer's clock is clk AND enable, so a rise while clk
* is high gives an edge at once, and a rise just after clk falls waits half a
* period for the first edge and a whole one more for the second. The sequence's
* last boundary then falls in the middle of a bit, so ready waits a further
* half-symbol for a whole bit. The droop ramp starts at the same instant.
vdroop txdc vss pwl(0 {vdd} 275.5n {vdd} 10.2755u {vdd-0.22})
ven enable vss pwl(0 0 275.5n 0 276.5n {vdd})
von on vss 1
vtraffic traffic vss 1
vlisten listen vss 0

.control
set num_threads=1
save v(rx_data) v(vccd) v(ready) v(enable)
tran 1n 4.6u
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wake.dat v(rx_data) v(vccd) v(ready) v(enable)
.endc
.end
