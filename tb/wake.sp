* enable to first valid bit
.include $ROOT/build/stim/tx_data.spice
.include $ROOT/tb/receiver.inc
.include $ROOT/tb/wake_drive.inc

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
