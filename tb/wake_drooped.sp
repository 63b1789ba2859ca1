* enable to first valid bit on a rail that has already drooped
.include $ROOT/build/stim/tx_data.spice
.include $ROOT/tb/receiver.inc

* Enable rises just after a falling clock edge, the slowest phase, as in the
* wake bench, with the rail held at its level.
vtx txdc vss {vdd}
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
