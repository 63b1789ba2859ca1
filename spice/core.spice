* layout core
.include extractor.spice
.include restorer.spice

.subckt core vdd vss ls_out baseline vbn clk_gated bias_en rx
xextract vdd vss ls_out baseline vbn outp outn extractor
xrestore vdd vss outp outn clk_gated vbn bias_en rx restorer
.ends
