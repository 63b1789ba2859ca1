* level shifter
.subckt level_shifter vdd vss vbn precharge bias_en ls_out

* diode load from the rail
xload ls_out ls_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA/um, VSG 0.50 V tt and 0.73 V ss_cold (pfet_01v8_lvt, L 0.5)

* 10 uA sink, two mirror units
xsink1 ls_out vbn_ls vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, vdsat 68 mV (nfet_01v8 ss_cold, L 1)
xsink2 ls_out vbn_ls vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* The sinks take vbn through a low-pass of their own, so that the restorer's
* resolutions on vbn do not reach ls_out. Precharge shorts the filter, which
* settles it inside the wake-up and ties it to the clamped vbn in power-down.
xfilt1 vbn fa vss sky130_fd_pr__res_high_po_0p35 l=100 $ three segments, about 300 kOhm
xfilt2 fa fb vss sky130_fd_pr__res_high_po_0p35 l=100
xfilt3 fb vbn_ls vss sky130_fd_pr__res_high_po_0p35 l=100
xfiltc vbn_ls vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, corner about 1.2 MHz at tt
xbypass vbn precharge vbn_ls vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, conducts at vbn on a 1.48 V rail

* power-down clamp of ls_out to the rail
xclamp ls_out bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on while bias_en is low
.ends
