* receiver front end, small signal
.include $ROOT/tb/supply.inc
.include $ROOT/spice/bias_mirror.spice
.include $ROOT/spice/level_shifter.spice
.include $ROOT/spice/baseline_tracker.spice
.include $ROOT/spice/core.spice

* rail with a small-signal source, tracker released, restorer deciding
vrail vdd 0 dc {vdd} ac 1
vgnd vss 0 0
ven bias_en vss {vdd}
vlow low vss 0
xbias vdd vss bias_en vbn bench_bias
xshift vdd vss vbn ls_out level_shifter
xtrack vdd vss ls_out baseline low low baseline_tracker
vdecided core_base baseline dc 0
xcore vdd vss ls_out core_base vbn bias_en bias_en rx core
xbuf rx vss vss vdd vdd rx_data sky130_fd_sc_hd__buf_2

* macro wire loads outside the core
cwvbn vbn vss 40f
cwls ls_out vss 20f
cwbase baseline vss 15f
cwrx rx vss 10f

.control
set num_threads=1
save v(ls_out) v(baseline) v(core_base) v(xcore.outp) v(xcore.outn) v(xcore.xrestore_a) v(xcore.xrestore_b)

* Level shifter and tracker with the restorer switched by 30 mV at the core's
* input, as it sits through a half-symbol. About its balance point the
* restorer's load nodes couple the rail into vbn and peak ls_out by 5% near
* 15 MHz at ss_cold, a state that lasts only while a decision is made.
alter vdecided dc=0.03
ac dec 40 10k 2g
let tracked = vm(baseline)/vm(ls_out)
meas ac ls_gain find vm(ls_out) at=20meg
meas ac ripple_re find vr(ls_out) at=33meg
meas ac ripple_im find vi(ls_out) at=33meg
meas ac tracker_pole_hz when tracked=0.7071 fall=1
let tau_s = 1/(2*pi*tracker_pole_hz)
print ls_gain ripple_re ripple_im tau_s

* Extractor and decide path about the balance point, where a marginal
* half-symbol is decided
alter vdecided dc=0
ac dec 40 10k 2g
let input = v(ls_out) - v(core_base)
let extracted = v(xcore.outp) - v(xcore.outn)
let decided = v(xcore.xrestore_a) - v(xcore.xrestore_b)
let extractor = vm(extracted)/vm(input)
let decide = decided/input
meas ac extractor_gain find extractor at=1meg
let extractor_corner = extractor_gain/sqrt(2)
meas ac extractor_pole_hz when extractor=extractor_corner fall=1
let decide_lf = vm(decide)
meas ac decide_gain find decide_lf at=1meg
let decide_corner = decide_gain/sqrt(2)
meas ac decide_pole_hz when decide_lf=decide_corner fall=1
let decide_re = real(decide)
let decide_im = imag(decide)
meas ac decide_ripple_re find decide_re at=33meg
meas ac decide_ripple_im find decide_im at=33meg
meas ac decide_lf_re find decide_re at=1meg
meas ac decide_lf_im find decide_im at=1meg
print extractor_gain extractor_pole_hz decide_pole_hz
print decide_ripple_re decide_ripple_im decide_lf_re decide_lf_im
.endc
.end
