# Level shifter device bodies

source [file join [file dirname [info script]] body.tcl]

# diode load, two fingers
body kr_plvt_w5_l0p5 pfet_01v8_lvt {w 5 l 0.5 nf 1 topc 1 botc 0}

# sinks, the bias mirror's unit
body kr_n_w5_l1 nfet_01v8 {w 5 l 1 nf 1 topc 1 botc 0}

quit -noprompt
