* routed logic top alone on transistors, receiving the PRBS7 pattern
.include $ROOT/build/stim/tx_data.spice
.include $ROOT/tb/supply.inc
.include $ROOT/tb/logic_active.inc
vlisten listen vss 0

.option klu

.control
set num_threads=1
save v(ready) v(rx_data) v(clk_seq) i(vlogic)
tran 1n 2.2u

* vccd current averaged over whole clock periods from the first half-symbol
* that ready vouches for to the end of the run, as the macro's wake bench
let period = 50n
let stop_at = 2.2u
meas tran ready_at when v(ready)=0.9 rise=1
let first_at = ceil(ready_at/period)*period
let last_at = first_at + floor((stop_at - first_at)/period + 1e-6)*period
meas tran ivccd_avg avg i(vlogic) from=$&first_at to=$&last_at
meas tran iwake_avg avg i(vlogic) from=300n to=$&first_at
let vccd_ua = ivccd_avg*1e6
let wakeup_ua = iwake_avg*1e6
let periods = (last_at - first_at)/period
print vccd_ua wakeup_ua periods
.endc
.end
