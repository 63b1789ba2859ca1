* level shifter
.subckt level_shifter vdd vss vbn ls_out

* diode load from the rail
xload ls_out ls_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA/um, VSG 0.50 V tt and 0.73 V ss_cold (pfet_01v8_lvt, L 0.5)

* 10 uA sink, two mirror units
xsink1 ls_out vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, vdsat 68 mV (nfet_01v8 ss_cold, L 1)
xsink2 ls_out vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends
