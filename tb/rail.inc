* Rail, transmitter, reference and clock, for the link and wake benches
* The including deck defines tx_data (the rail steps) and drives txdc
* (transmitter DC level with any droop), enable, on (the bench reference's
* own enable), traffic (1 while the transmitter and the ripple run, 0 for
* a still rail) and listen.

.include $ROOT/tb/supply.inc

* transmitter data steps
xtx tx_steps txdc tx_data
btx tx txdc v = v(tx_steps, txdc)*v(traffic)
vgnd vss 0 0

* supply network, ripple on the die side, pins measured apart
xnet tx die vss supply_network
bripple rail die v = 0.015*sin(2*pi*33meg*time)*v(traffic)
vana rail vdd 0
vlogic rail vccd 0

* reference, clock and reset
vrefsup rail refsup 0
xref refsup iref vss on reference
xclk rail vss clk bench_clock
vrst rst_n vss pwl(0 0 20n 0 21n {vdd})
