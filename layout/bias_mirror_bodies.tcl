# Bias mirror device bodies

source [file join [file dirname [info script]] body.tcl]

# mirror unit, the same body as the tails and sinks it feeds
body kr_n_w5_l1 nfet_01v8 {w 5 l 1 nf 1 topc 1 botc 0}

# reference switch
body kr_nlvt_w2_l0p15 nfet_01v8_lvt {w 2 l 0.15 nf 1 topc 1 botc 0}
body kr_plvt_w2_l0p35 pfet_01v8_lvt {w 2 l 0.35 nf 1 topc 1 botc 0}

# inverter and clamp
body kr_n_w1_l0p15 nfet_01v8 {w 1 l 0.15 nf 1 topc 1 botc 0}
body kr_n_w0p5_l0p15 nfet_01v8 {w 0.5 l 0.15 nf 1 topc 1 botc 0}
body kr_p_w1_l0p15 pfet_01v8 {w 1 l 0.15 nf 1 topc 1 botc 0}

quit -noprompt
