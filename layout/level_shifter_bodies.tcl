# Level shifter device bodies

source [file join [file dirname [info script]] body.tcl]

# diode load, two fingers
body kr_plvt_w5_l0p5 pfet_01v8_lvt {w 5 l 0.5 nf 1 topc 1 botc 0}

# sinks, the bias mirror's unit
body kr_n_w5_l1 nfet_01v8 {w 5 l 1 nf 1 topc 1 botc 0}

# bias line filter
body kr_res_l50 res_high_po_0p35 {l 50}
body kr_mim_w15_l15 cap_mim_m3_1 {w 15 l 15 ccov 10}

# filter bypass and output clamp
body kr_nlvt_w0p6_l0p15 nfet_01v8_lvt {w 0.6 l 0.15 nf 1 topc 1 botc 0}
body kr_p_w3_l0p15 pfet_01v8 {w 3 l 0.15 nf 1 topc 1 botc 0}

quit -noprompt
