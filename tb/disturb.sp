* clock disturbance of the extractor input
.include $ROOT/tb/supply.inc
.include $ROOT/spice/receiver.spice

* still rail through the supply network
vrail src vss {vdd}
vgnd vss 0 0
xnet src die vss supply_network
vana die vdd 0
vlogic die vccd 0

* reference, clock and wake-up controls
von on vss 1
xref die iref vss on reference
xclk die vss clk bench_clock
ven enable vss pwl(0 0 20n 0 21n {vdd})
vbias bias_en vss pwl(0 0 50n 0 51n {vdd})
vpre precharge vss pwl(0 0 250n 0 251n {vdd} 550n {vdd} 551n 0)
vtrk track vss pwl(0 0 550n 0 551n {vdd} 1250n {vdd} 1251n 0)
vclken clk_en vss pwl(0 0 250n 0 251n {vdd})

xdut vdd vccd vss iref clk enable bias_en precharge track clk_en rx_data clk_seq receiver

* Read four clock periods once the baseline has settled for five time constants.
.control
set num_threads=1
save v(xdut.ls_out) v(xdut.baseline) v(xdut.vbn) v(xdut.clk_gated) v(vccd)
tran 0.2n 5.2u 4.9u
let input = v(xdut.ls_out) - v(xdut.baseline)
meas tran input_pp pp input from=5u to=5.2u
meas tran vbn_pp pp v(xdut.vbn) from=5u to=5.2u
let ls_disturb_mv = input_pp*1000
let vbn_disturb_mv = vbn_pp*1000
print ls_disturb_mv vbn_disturb_mv

* end of the decide phase, from the bench clock's falling edge at 5.025 us
let half = v(vccd)/2
meas tran clock_fall_at when v(xdut.clk_gated)=half fall=1 from=5u
let clock_fall_ns = (clock_fall_at - 5u)*1e9
print clock_fall_ns
.endc
.end
