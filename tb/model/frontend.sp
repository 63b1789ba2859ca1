* receiver front end, small signal
.include $ROOT/tb/model/front_end.inc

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
