* empty wake-up in listen mode
.include $ROOT/build/stim/tx_data.spice
.include $ROOT/tb/receiver.inc
.include $ROOT/tb/listen_drive.inc

.control
set num_threads=1
save v(enable) v(ready) v(idle) v(seq_bias_en) v(vdd) v(vccd) i(vana) i(vlogic)
tran 1n 9.2u
meas tran enable_at when v(enable)=0.9 rise=1
meas tran ready_at when v(ready)=0.9 rise=1
meas tran idle_at when v(idle)=0.9 rise=1
meas tran bias_off_at when v(seq_bias_en)=0.9 fall=1

* charge and energy from enable to 1 us after idle, when the chain is off
let power_vdd = v(vdd)*i(vana)
let power_vccd = v(vccd)*i(vlogic)
let stop_at = idle_at + 1u
meas tran charge_vdd integ i(vana) from=$&enable_at to=$&stop_at
meas tran energy_vdd integ power_vdd from=$&enable_at to=$&stop_at
meas tran energy_vccd integ power_vccd from=$&enable_at to=$&idle_at
meas tran off_current avg i(vana) from=$&stop_at to=9.2u
let idle_us = (idle_at - enable_at)*1e6
let ready_us = (ready_at - enable_at)*1e6
let window_us = (idle_at - ready_at)*1e6
let wake_charge_pc = charge_vdd*1e12
let wake_energy_pj = (energy_vdd + energy_vccd)*1e12
let vccd_energy_pj = energy_vccd*1e12
let off_na = off_current*1e9
print idle_us ready_us window_us wake_charge_pc wake_energy_pj vccd_energy_pj off_na
.endc
.end
