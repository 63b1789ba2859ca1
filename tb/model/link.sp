* receiver on a short PRBS7 pattern at one rail step
.include $RUN/tx_data.spice
.include $ROOT/tb/receiver.inc

* droop ramp from the start of the counted pattern, with the link bench's slope
vdroop txdc vss pwl(0 {vdd} 2u {vdd} 12u {vdd-0.22})
ven enable vss pwl(0 0 100n 0 101n {vdd})
von on vss 1
vtraffic traffic vss 1
vlisten listen vss 0

.control
set num_threads=1
save v(rx_data) v(vccd)
tran 1n 13.15u
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata link.dat v(rx_data) v(vccd)
.endc
.end
