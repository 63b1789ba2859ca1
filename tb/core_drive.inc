* core bench front end
* The including deck drives diff, the differential input about ls_dc.

.include $ROOT/tb/supply.inc
.include $ROOT/spice/bias_mirror.spice
.include $ROOT/spice/level_shifter.spice

* bias from the bench reference through the macro's mirror
vrail vdd 0 {vdd}
vgnd vss 0 0
ven bias_en vss {vdd}
vlow low vss 0
xbias vdd vss bias_en vbn bench_bias
xshift vdd vss vbn low bias_en ls_dc level_shifter
cwvbn vbn vss 40f

* differential input about the level shifter's level
* The sources sit behind 6.8 kOhm, inside the 6.5 to 8.2 kOhm output resistance
* of the level shifter across the corners.
epos ls_src ls_dc diff vss 0.5
eneg base_src ls_dc diff vss -0.5
rsrcls ls_src ls_out 6.8k
rsrcbase base_src baseline 6.8k
cwls ls_out vss 20f
cwbase baseline vss 15f
