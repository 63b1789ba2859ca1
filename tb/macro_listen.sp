* macro, one empty wake-up in listen mode, logic as kit cells
.include $ROOT/build/stim/tx_data.spice
.include $ROOT/tb/macro.inc
.include $ROOT/tb/listen_drive.inc

* solve with KLU, as the macro's wake bench
.option klu

.control
set num_threads=1
save v(enable) v(ready) v(idle) v(vdd) v(vccd) i(vana) i(vlogic)
tran 1n 8.5u
meas tran enable_at when v(enable)=0.9 rise=1
meas tran ready_at when v(ready)=0.9 rise=1
meas tran idle_at when v(idle)=0.9 rise=1

* charge and energy over the spans of the listen bench: the vdd pin from
* enable to 1 us after idle, when the chain is off, and the vccd pin, the
* logic top included, from enable to idle
let power_vdd = v(vdd)*i(vana)
let power_vccd = v(vccd)*i(vlogic)
let stop_at = idle_at + 1u
meas tran charge_vdd integ i(vana) from=$&enable_at to=$&stop_at
meas tran charge_vccd integ i(vlogic) from=$&enable_at to=$&idle_at
meas tran energy_vdd integ power_vdd from=$&enable_at to=$&stop_at
meas tran energy_vccd integ power_vccd from=$&enable_at to=$&idle_at
meas tran ilisten avg i(vlogic) from=$&ready_at to=$&idle_at
let idle_us = (idle_at - enable_at)*1e6
let wake_charge_pc = (charge_vdd + charge_vccd)*1e12
let vdd_charge_pc = charge_vdd*1e12
let vccd_charge_pc = charge_vccd*1e12
let wake_energy_pj = (energy_vdd + energy_vccd)*1e12
let vccd_energy_pj = energy_vccd*1e12
let vccd_listen_ua = ilisten*1e6
print idle_us wake_charge_pc vdd_charge_pc vccd_charge_pc wake_energy_pj vccd_energy_pj vccd_listen_ua
.endc
.end
