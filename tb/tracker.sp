* baseline tracker time constant
.include $ROOT/tb/supply.inc
.include $ROOT/spice/receiver.spice

* rail with a 50 mV step at 2 us
vrail src vss pwl(0 {vdd} 2u {vdd} 2.002u {vdd+0.05})
vgnd vss 0 0
xnet src vdd vss supply_network
vlogic vdd vccd 0

* reference, clock and wake-up controls
von on vss 1
xref vdd iref vss on reference
xclk vccd vss clk bench_clock
ven enable vss pwl(0 0 20n 0 21n {vdd})
vbias bias_en vss pwl(0 0 50n 0 51n {vdd})
vpre precharge vss pwl(0 0 250n 0 251n {vdd} 550n {vdd} 551n 0)
vtrk track vss pwl(0 0 550n 0 551n {vdd} 1250n {vdd} 1251n 0)
vclken clk_en vss pwl(0 0 250n 0 251n {vdd})

xdut vdd vccd vss iref clk enable bias_en precharge track clk_en rx_data clk_seq receiver

.control
set num_threads=1
save v(xdut.baseline) v(xdut.ls_out)
tran 1n 8u
meas tran base0 find v(xdut.baseline) at=1.99u
meas tran base1 find v(xdut.baseline) at=8u
let target = base0 + 0.632*(base1 - base0)
meas tran t63 when v(xdut.baseline)=target rise=1 from=2u
let tau_us = (t63 - 2u)*1e6
print tau_us
.endc
.end
