* bias mirror and its power-down
.include $ROOT/tb/supply.inc

* mirror unit on a 0.5 V drain, enabled then disabled
vrail vdd 0 {vdd}
vgnd vss 0 0
von on vss 1
ven bias_en vss pwl(0 {vdd} 1u {vdd} 1.01u 0)
xref vdd iref vss on reference
xbias vdd vss iref bias_en vbn bias_mirror
vdrain drain vss 0.5
xunit drain vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
save v(vbn) i(vdrain) i(vrail)
tran 1n 2u
meas tran vbn_on find v(vbn) at=0.9u
meas tran unit_on find i(vdrain) at=0.9u
meas tran vbn_off find v(vbn) at=2u
meas tran unit_off find i(vdrain) at=2u
let unit_ua = -unit_on*1e6
let vbn_off_mv = vbn_off*1000
let unit_off_na = -unit_off*1e9
print unit_ua vbn_off_mv unit_off_na
.endc
.end
