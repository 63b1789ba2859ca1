* macro wake-up, logic as kit cells
.include $ROOT/build/stim/tx_data.spice
.include $ROOT/tb/macro.inc
.include $ROOT/tb/wake_drive.inc

* solve with KLU, about five times faster a step than Sparse on the whole
* extraction's 4789 devices, with the same time points
.option klu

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
