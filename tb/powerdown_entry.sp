* power-down entry from active operation
.include $ROOT/build/stim/tx_data.spice
.include $ROOT/tb/receiver.inc

* The transmitter and the ripple stop at 3 us, and enable and the reference
* fall together 25 ns later. The rail's steps and ripple move microamperes
* through the pin's capacitance, so the nanoamperes of the entry are read on
* a still rail.
vtx txdc vss {vdd}
vtraffic traffic vss pwl(0 1 3u 1 3.001u 0)
vlisten listen vss 0
ven enable vss pwl(0 0 100n 0 101n {vdd} 3.025u {vdd} 3.026u 0)
von on vss pwl(0 1 3.025u 1 3.026u 0)

.control
set num_threads=1
save i(vana) v(ready) v(xdut.ls_out) v(xdut.baseline) v(vdd)
tran 1n 5.1u
meas tran ready_at when v(ready)=0.9 rise=1
meas tran entry avg i(vana) from=4.025u to=5.025u
meas tran first avg i(vana) from=3.026u to=3.126u
meas tran idle avg i(vana) from=2.025u to=3.025u
let entry_na = entry*1e9
let first_100ns_na = first*1e9
let active_ua = idle*1e6
let ready_us = ready_at*1e6
print entry_na first_100ns_na active_ua ready_us
.endc
.end
