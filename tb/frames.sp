* frames to this macro and to another, through the droop
.include $ROOT/build/stim/frames.spice
.include $ROOT/tb/receiver.inc

* The transmitter sends a preamble from the start, a frame to another address
* (26), a second preamble and a frame to this macro (A6). The droop ramp has the
* link bench's slope and ends with the second frame's check.
vdroop txdc vss pwl(0 {vdd} 0.8u {vdd} 10.8u {vdd-0.22})
ven enable vss pwl(0 0 100n 0 101n {vdd})
von on vss 1
vtraffic traffic vss 1
vlisten listen vss 0

.control
set num_threads=1
save v(rx_data) v(vccd) v(enable) v(ready) v(cmd_valid) v(wake_cpu)
+ v(cmd7) v(cmd6) v(cmd5) v(cmd4) v(cmd3) v(cmd2) v(cmd1) v(cmd0)
tran 1n 11.1u
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata frames.dat v(rx_data) v(vccd) v(enable) v(ready) v(cmd_valid) v(wake_cpu)
+ v(cmd7) v(cmd6) v(cmd5) v(cmd4) v(cmd3) v(cmd2) v(cmd1) v(cmd0)
.endc
.end
