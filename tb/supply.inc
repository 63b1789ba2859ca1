* supply network and bench reference
.subckt supply_network source die vss
rnet source n1 0.5
lnet n1 die 1n
cdecap die vss 2n
.ends

* 5 uA reference through a pfet mirror, so the iref pin sees a real compliance
* The mirror is lvt and wide because a standard pfet needs more VSG than a 1.48 V rail
* gives at ss and -40 C, and would starve the macro of bias there.
.subckt reference vdd iref vss on
xdiode pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xout iref pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
gset pg vss on vss 5u
.ends

* block benches' bias: the reference into the macro's own bias mirror
.subckt bench_bias vdd vss bias_en vbn
von on vss 1
xref vdd iref vss on reference
xbias vdd vss iref bias_en vbn bias_mirror
.ends

* 20 MHz clock through a kit buffer
.subckt bench_clock vccd vss out
vsrc raw vss pulse(0 {vdd} 0 1n 1n 24n 50n)
xbuf raw vss vss vccd vccd out sky130_fd_sc_hd__buf_2
.ends

* estimated wire loads of the macro's analog nets, for the block benches
.subckt bench_wires vss vbn ls_out baseline outp outn rx
cwvbn vbn vss 40f
cwls ls_out vss 20f
cwbase baseline vss 15f
cwoutp outp vss 15f
cwoutn outn vss 15f
cwrx rx vss 10f
.ends
