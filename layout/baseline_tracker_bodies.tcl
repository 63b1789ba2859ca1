# Baseline tracker device bodies

source [file join [file dirname [info script]] body.tcl]

# resistor segments
body kr_res_l123p8 res_high_po_0p35 {l 123.8}

# capacitor
# Its metal4 is kept to a 3 um contact strip on the left edge, where the
# baseline strap arrives. Magic counts metal4 over the plate as wiring to the
# bottom plate, which the device model already holds.
body kr_mim_w30_l30 cap_mim_m3_1 {w 30 l 30 ccov +10}

# switches
body kr_nlvt_w2_l0p35 nfet_01v8_lvt {w 2 l 0.35 nf 1 topc 1 botc 0}
body kr_plvt_w2_l0p35 pfet_01v8_lvt {w 2 l 0.35 nf 1 topc 1 botc 0}

# switch drive
body kr_n_w0p5_l0p15 nfet_01v8 {w 0.5 l 0.15 nf 1 topc 1 botc 0}
body kr_p_w1_l0p35 pfet_01v8 {w 1 l 0.35 nf 1 topc 1 botc 0}

quit -noprompt
