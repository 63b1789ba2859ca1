* signal extractor
.subckt extractor vdd vss ls_out baseline vbn outp outn

* lvt input pair
xinp outn ls_out tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.5 uA/um, gm/ID 19.7, VGS 0.50 V tt and 0.58 V ss_cold (nfet_01v8_lvt, L 1), 20 um2 for offset
xinn outp baseline tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* load resistors, two segments each as drawn
xloadp1 outp midp vss sky130_fd_pr__res_high_po_0p35 l=11.85 $ 12.75 kOhm a segment with its heads, 25.5 kOhm a load at tt, 27 C (24.0 ss_cold, 27.2 ff_hot)
xloadp2 midp vdd vss sky130_fd_pr__res_high_po_0p35 l=11.85
xloadn1 outn midn vss sky130_fd_pr__res_high_po_0p35 l=11.85
xloadn2 midn vdd vss sky130_fd_pr__res_high_po_0p35 l=11.85

* 20 uA tail, four mirror units
xtail1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, vdsat 68 mV (nfet_01v8 ss_cold, L 1)
xtail2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends
