* routed logic top alone on transistors, one empty wake-up in listen mode
.include $ROOT/tb/supply.inc
.include $ROOT/tb/logic_active.inc

* a still rail, on which rx_data stays low, and listen high, so that the
* listen window alone ends the wake-up
.subckt tx_data pos neg
v1 pos neg -0.075
.ends
vlisten listen vss {vdd}

.option klu

.control
set num_threads=1
save v(enable) v(ready) v(idle) v(vccd) i(vlogic)
tran 1n 8.2u
meas tran enable_at when v(enable)=0.9 rise=1
meas tran ready_at when v(ready)=0.9 rise=1
meas tran idle_at when v(idle)=0.9 rise=1

* the logic top's own charge and energy from enable to idle, the span over
* which the listen bench counts the vccd pin
let power_vccd = v(vccd)*i(vlogic)
meas tran charge_vccd integ i(vlogic) from=$&enable_at to=$&idle_at
meas tran energy_vccd integ power_vccd from=$&enable_at to=$&idle_at
meas tran ilisten avg i(vlogic) from=$&ready_at to=$&idle_at
let idle_us = (idle_at - enable_at)*1e6
let logic_charge_pc = charge_vccd*1e12
let logic_energy_pj = energy_vccd*1e12
let listen_ua = ilisten*1e6
print idle_us logic_charge_pc logic_energy_pj listen_ua
.endc
.end
