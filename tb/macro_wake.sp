* macro wake-up, logic as kit cells
.include $ROOT/build/stim/tx_data.spice
.include $ROOT/tb/macro.inc
.include $ROOT/tb/wake_drive.inc

* solve with KLU, about five times faster a step than Sparse on the whole
* extraction's 4027 devices, with the same time points
.option klu

.control
set num_threads=1
save v(rx_data) v(vccd) v(ready) v(enable) i(vana) i(vlogic)
tran 1n 4.6u

* Supply current of the whole macro, vdd and vccd pins together, averaged over
* whole half-symbol clock periods from the first half-symbol that ready
* vouches for (the boundary after ready rises) to the end of the run
let period = 50n
let stop_at = 4.6u
meas tran ready_at when v(ready)=0.9 rise=1
let first_at = ceil(ready_at/period)*period
let last_at = first_at + floor((stop_at - first_at)/period + 1e-6)*period
let isupply = i(vana) + i(vlogic)
meas tran isupply_avg avg isupply from=$&first_at to=$&last_at
meas tran ivdd_avg avg i(vana) from=$&first_at to=$&last_at
meas tran ivccd_avg avg i(vlogic) from=$&first_at to=$&last_at
let idd_ua = isupply_avg*1e6
let vdd_ua = ivdd_avg*1e6
let vccd_ua = ivccd_avg*1e6
let periods = (last_at - first_at)/period
print idd_ua vdd_ua vccd_ua periods

set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wake.dat v(rx_data) v(vccd) v(ready) v(enable)
.endc
.end
