* signal extractor
.subckt extractor vdd vss ls_out baseline vbn outp outn

* lvt input pair
xinp outn ls_out tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.5 uA/um, gm/ID 19.7, VGS 0.50 V tt and 0.58 V ss_cold (nfet_01v8_lvt, L 1), 20 um2 for offset
xinn outp baseline tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* load resistors
xloadp vdd outp vss sky130_fd_pr__res_high_po w=0.35 l=23.7 $ 23 kOhm, gain at least 4 at ff, 85 C on a 1.48 V rail, where gm is least
xloadn vdd outn vss sky130_fd_pr__res_high_po w=0.35 l=23.7

* 20 uA tail, four mirror units
xtail1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, vdsat 68 mV (nfet_01v8 ss_cold, L 1)
xtail2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends
