* baseline tracker
.subckt baseline_tracker vdd vss ls_out baseline precharge track

* resistor in three equal segments, tapped at one third
xr1 ls_out tap vss sky130_fd_pr__res_high_po_0p35 l=123.8 $ 124.1 kOhm a segment at tt, 27 C; on the extraction, tau 2.9% inside both ends of 0.5 to 1 us, at ss, -40 C with low passives and at ff, 85 C with high ones
xr2 tap mid vss sky130_fd_pr__res_high_po_0p35 l=123.8
xr3 mid baseline vss sky130_fd_pr__res_high_po_0p35 l=123.8
xcap baseline vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF at tt, tau 0.72 us at tt on the extraction, with the gate and wire loads

* switch drive
xpinvp precharge_n precharge vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in power-down, where precharge is held high; at L 0.15 it leaks 45 nA at ff_hot
xpinvn precharge_n precharge vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtinvp track_n track vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the precharge inverter
xtinvn track_n track vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* precharge switch across the whole resistor
xpren ls_out precharge baseline vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, Vth 0.54 V (nfet_01v8_lvt tt, L 0.35), conducts at a 1.48 V rail
xprep ls_out precharge_n baseline vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, covers ls_out near the rail at ff_hot

* track switch across two thirds
xtrkn tap track baseline vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the precharge switch
xtrkp tap track_n baseline vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
