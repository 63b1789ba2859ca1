* macro link over the PRBS7 pattern, logic as kit cells
.include $ROOT/build/stim/tx_data.spice
.include $ROOT/tb/macro.inc
.include $ROOT/tb/link_drive.inc

* solve with KLU, about five times faster a step than Sparse on the whole
* extraction's 4027 devices, with the same time points
.option klu

.control
set num_threads=1
save v(rx_data) v(vccd) v(ready) v(enable) i(vana) i(vlogic) i(vrefsup)
tran 1n 14.75u
meas tran idd avg i(vana) from=2u to=14.7u
meas tran ilogic avg i(vlogic) from=2u to=14.7u
meas tran ireference avg i(vrefsup) from=2u to=14.7u
let idd_ua = idd*1e6
let vccd_ua = ilogic*1e6
let reference_ua = ireference*1e6
print idd_ua vccd_ua reference_ua
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata link.dat v(rx_data) v(vccd) v(ready) v(enable)
.endc
.end
