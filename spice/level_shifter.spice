* level shifter
.subckt level_shifter vdd vss vbn precharge bias_en ls_out

* diode load from the rail
xload ls_out ls_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA/um, VSG 0.50 V tt and 0.73 V ss_cold (pfet_01v8_lvt, L 0.5)

* 10 uA sink, two mirror units
xsink1 ls_out vbn_ls vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, vdsat 68 mV (nfet_01v8 ss_cold, L 1)
xsink2 ls_out vbn_ls vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* The sinks take vbn through a low-pass of their own, so that the core's kicks
* on vbn do not reach ls_out. Precharge closes the bypass, which settles the
* filter inside the wake-up and ties it to the clamped vbn in power-down.
xfilt1 vbn f1 vss sky130_fd_pr__res_high_po_0p35 l=50 $ six segments, 304 kOhm at tt, 252 kOhm with low passives at -40 C
xfilt2 f1 f2 vss sky130_fd_pr__res_high_po_0p35 l=50
xfilt3 f2 f3 vss sky130_fd_pr__res_high_po_0p35 l=50
xfilt4 f3 f4 vss sky130_fd_pr__res_high_po_0p35 l=50
xfilt5 f4 f5 vss sky130_fd_pr__res_high_po_0p35 l=50
xfilt6 f5 vbn_ls vss sky130_fd_pr__res_high_po_0p35 l=50
xfiltc vbn_ls vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF at tt, 0.40 pF low; corner under 2 MHz at every corner and crossing (1.29 MHz at most, extracted)
xbypass vbn precharge vbn_ls vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ lvt, conducts at vbn on a 1.48 V rail; 0.6 um trades settling there (410 ns at ss_cold) against its charge on release (1.1 mV on vbn_ls at ff_hot)

* power-down clamp of ls_out to the rail
xclamp ls_out bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ls_out and the precharged tracker within 10 mV of the rail in 37 ns at ss_cold on 1.48 V; 3.7 nA off at ff_hot
.ends
