* bias mirror
.subckt bias_mirror vdd vss iref bias_en vbn

* reference path, opened in power-down
xswitchn iref bias_en vbn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, a standard nfet is off with vbn at 0.66 V on a 1.48 V rail at ss_cold
xswitchp iref bias_n vbn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, keeps iref within 0.2 V of vbn at the low rail
xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 1 uA/um, gm/ID 17, vdsat 88 mV (nfet_01v8 tt, L 1)

* power-down pull-down of vbn
xinvp bias_n bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xinvn bias_n bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclamp vbn bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only discharges vbn
.ends
