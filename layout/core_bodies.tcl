# Core device bodies

source [file join [file dirname [info script]] body.tcl]

# extractor
body kr_nlvt_w5_l1 nfet_01v8_lvt {w 5 l 1 nf 1 topc 1 botc 0}
body kr_n_w5_l1 nfet_01v8 {w 5 l 1 nf 1 topc 1 botc 0}
body kr_res_l11p85 res_high_po_0p35 {l 11.85}

# restorer
body kr_n_w4_l0p5 nfet_01v8 {w 4 l 0.5 nf 1 topc 1 botc 0}
body kr_n_w2_l0p5 nfet_01v8 {w 2 l 0.5 nf 1 topc 1 botc 0}
body kr_n_w0p5_l0p15 nfet_01v8 {w 0.5 l 0.15 nf 1 topc 1 botc 0}
body kr_p_w1_l0p15 pfet_01v8 {w 1 l 0.15 nf 1 topc 1 botc 0}
body kr_p_w0p5_l0p15 pfet_01v8 {w 0.5 l 0.15 nf 1 topc 1 botc 0}
body kr_plvt_w2_l0p5 pfet_01v8_lvt {w 2 l 0.5 nf 1 topc 1 botc 0}
body kr_plvt_w1_l0p5 pfet_01v8_lvt {w 1 l 0.5 nf 1 topc 1 botc 0}
body kr_plvt_w4_l0p35 pfet_01v8_lvt {w 4 l 0.35 nf 1 topc 1 botc 0}
body kr_plvt_w8_l0p5 pfet_01v8_lvt {w 8 l 0.5 nf 1 topc 1 botc 0}

quit -noprompt
