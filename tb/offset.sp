* threshold offset referred to the rail
.include $ROOT/tb/supply.inc

* rail ramp about the operating point, restorer held in its decide phase
vdc raildc vss {vdd}
vramp vdd raildc pwl(0 0 0.2u 0 0.7u -0.05 2.7u 0.05 4.7u -0.05)
vgnd vss 0 0
ven bias_en vss {vdd}
vdecide clk vss {vdd}
vlow low vss 0
xbias vdd vss bias_en vbn bench_bias
xshift vdd vss vbn low bias_en ls_out level_shifter
xcore vdd vss ls_out baseline vbn clk bias_en rx core
crx rx vss 5f

* baseline held at the level shifter's own operating point
vbase baseline vss 1.2

.control
set num_threads=1
op
let base = v(ls_out)
alter vbase dc = base
save v(rx) v(vdd) v(raildc)
tran 2n 4.7u
let step = v(vdd) - v(raildc)
let half = v(raildc)/2
meas tran rise_v find step when v(rx)=half rise=1 from=0.7u
meas tran fall_v find step when v(rx)=half fall=1 from=2.7u
let vos_mv = 500*(rise_v + fall_v)
let gap_mv = 1000*(rise_v - fall_v)
print vos_mv gap_mv
.endc
.end
