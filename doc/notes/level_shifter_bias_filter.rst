Level shifter bias filter and output clamp
==========================================

The level shifter's two sinks take their gate voltage, vbn_ls, from the
shared bias line through a low-pass of their own, so that the core's kicks on
vbn do not reach ls_out (see the note on the restorer's kickback on the bias
line). An nfet bypass, closed by precharge, shorts the filter while the chain
wakes and in power-down. A pfet clamp, on while bias_en is low, holds ls_out
at the rail in power-down.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - vdd, vss
     - analog rail and ground
   * - vbn
     - shared bias line from the bias mirror, into the filter and the bypass
   * - precharge
     - high closes the bypass: in power-down and through the bias and precharge phases
   * - bias_en
     - low turns the clamp on: in power-down
   * - ls_out
     - the rail's copy, to the tracker and the extractor

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - filter resistor
     - six res_high_po_0p35 segments of 50 um
     - 304 kOhm at tt, 252 kOhm with low passives at -40 C
   * - filter capacitor
     - cap_mim_m3_1, 15 by 15 um
     - 0.46 pF at tt, 0.40 pF low, so the corner stays under 2 MHz with low passives
   * - bypass
     - nfet_01v8_lvt, 0.6 by 0.15 um
     - conducts at vbn on a 1.48 V rail, with little charge on vbn_ls when it opens
   * - clamp
     - pfet_01v8, 3 by 0.15 um
     - ls_out and the precharged tracker within 10 mV of the rail in under 40 ns

Normal operation
----------------

In active operation the bypass is open and the sinks see vbn through the
filter. Its corner, read from vbn to ls_out, is 0.79 to 1.13 MHz at the three
corners and 1.29 MHz at the ss, -40 C, low-passives crossing, so vbn reaches
ls_out at 20 MHz with a gain of 0.008 to 0.024. A plain copy of vbn reads
1.37 at tt (see the note on the kickback). The clamp is off and leaks 3.7 nA
into ls_out at ff_hot, 15 pA at tt and under 1 pA at ss_cold, against the
load's 10 uA. These are operating points on copies of the schematic decks of
``signoff sim signoff/level_shifter.toml level_shifter --schematic`` at
commit 6aee5af, with a meter in series with the clamp. The gain from the rail is
0.950 to 0.962, above the 0.941 to 0.950 of the level shifter without the
filter, because the sinks' gates no longer follow vbn's own response to the
rail. On a copy of the ff_hot schematic deck of ``signoff sim
signoff/level_shifter.toml level_shifter --schematic`` at commit 6aee5af, the
gain at 20 MHz is 0.955 with the filter, 0.942 with the sinks' gates moved
onto vbn and 0.955 with the clamp taken out.

The figures below are from ``signoff run signoff/level_shifter.toml -j 2`` at
commit 6aee5af, on the extracted level shifter with every other block as its
schematic. The 1.48 V column is ss_cold on a 1.48 V rail. The crossing is
``signoff sim`` of the isolation bench at the same commit, with the crossing
added to a copy of the configuration.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_cold, 1.48 V
   * - ls_gain_20mhz, from the rail
     - 0.956
     - 0.962
     - 0.950
     - 0.960
   * - ls_vbn_gain_20mhz, from vbn
     - 0.013
     - 0.022
     - 0.008
     - 0.024
   * - ls_vbn_corner_mhz
     - 0.93
     - 0.79
     - 1.13
     - 0.79
   * - vbn_settle_ns, from bias_en
     - 122
     - 139
     - 109
     - 219
   * - vbn_ls_settle_ns, from bias_en
     - 125
     - 145
     - 110
     - 408
   * - vbn_ls_release_mv
     - -0.80
     - -0.56
     - -1.07
     - -0.40
   * - ls_release_mv
     - 1.07
     - 0.74
     - 1.43
     - -0.17
   * - ls_drift_mv
     - 0.005
     - -0.008
     - 0.011
     - -1.25
   * - ls_clamp_ns
     - 19.0
     - 28.2
     - 12.5
     - 37.2

Wake-up and release
-------------------

The level_shifter_modes bench wakes every block on vbn from power-down with
the controls in the sequencer's order (four bias and six precharge cycles),
holds the rail still, and enters power-down again from active operation.
Precharge is high from power-down to the start of the track phase, so the
filter capacitor hangs on vbn through the bypass while the 5 uA reference
charges it. vbn settles to within 1 mV in 109 to 139 ns, and 219 ns at
ss_cold on a 1.48 V rail. vbn_ls follows within a few ns, except on that low
rail, where the bypass's source sits at vbn and its body effect leaves it
little drive, and vbn_ls settles in 408 ns, inside the 500 ns to the track
phase. Note that a shorter bias and precharge sequence leaves vbn_ls short at
the release on a low rail. The error then decays through the filter, with a
time constant of about 0.2 us, while the tracker follows ls_out.

When precharge falls, the bypass leaves its channel charge on vbn_ls, which
drops 0.4 to 1.1 mV. ls_out rises by 1.4 mV at most 20 ns later, and the step
decays through the filter in the same way. The tracker's own switches put a
spike of 17 mV on ls_out at the same edge at ff_hot, which dies within 5 ns.
The figure is read after it.

The bypass's width sets both the settling on the low rail and the step at
release. The first cut's 1 um moved ls_out by 2.4 mV at the release at
ff_hot. The narrowest device, 0.42 um, tried next, left vbn_ls 1.5 mV short at
the release at ss_cold on 1.48 V, and ls_out 3.7 mV off its final level. The
widths below are copies of the two runs' decks of the table above with the
bypass edited in the extraction.

.. list-table::
   :header-rows: 1

   * - Bypass width (um)
     - vbn_ls_settle_ns, ss_cold 1.48 V
     - ls_drift_mv, ss_cold 1.48 V
     - ls_release_mv, ff_hot
   * - 0.42
     - 625
     - -3.68
     - 1.00
   * - 0.6 (drawn)
     - 407
     - -1.24
     - 1.43
   * - 1.0
     - 294
     - -0.45
     - 2.39
   * - 1.5
     - 238
     - -0.32
     - 3.73

Power-down entry
----------------

With bias_en low the mirror clamps vbn, precharge closes the bypass, and
vbn_ls is under 5 mV within 8 ns. The clamp then pulls ls_out, and through the
tracker's precharge switch the tracker's capacitor, to the rail. Rows
ls_clamp_ns and ls_clamp_low_ns hold the time to 10 mV under the rail to
50 ns, at the three corners and at ss_cold on 1.48 V. The first cut's 1 um
clamp took 61 ns at ss_cold and 82 ns on the 1.48 V rail, and 2 um took 36 and
48 ns (same decks, clamp edited in the extraction). The drawn 3 um takes 28
and 37 ns.

The sequencer of commit 6aee5af still drives precharge low in power-down.
With precharge held low from the release on in the same decks, the bypass
stays open at entry and vbn_ls decays through the filter, so the sinks turn
off over about 0.2 us. The clamp still takes ls_out to within 10 mV of the
rail in 16 ns at ss_cold on 1.48 V and 8 ns at tt, but the tracker's
capacitor, with its precharge switch open, then recharges from ls_out through
the tracker's resistor for microseconds. Holding precharge high in power-down
removes that, as the table above shows.

In power-down the level shifter draws 0.05 nA at ff_hot: the clamp and the
load carry no current with ls_out at the rail, and the bypass, the filter and
the sinks' gates sit at 0 V. The power-down bench reads 174.5 nA at ff_hot
(``signoff run signoff/kea_rail.toml -j 2`` at commit 6aee5af, the four
blocks extracted). With meters on each block's supply in a copy of that deck,
the core draws 181.4 nA, the tracker 0.02 nA, the level shifter 0.05 nA and
the mirror 0.01 nA. The copy reads 181.5 nA in all, 7 nA more than the bench,
with no change but the meters and the saved currents. That bench drives
precharge low in power-down, from the sequencer of the same commit. Held high
instead, the tracker's precharge inverter has its pfet off across the whole
rail, and the tracker draws 48.5 nA at ff_hot (6.5 nA with that pfet at half
its width), so the copy reads 230.0 nA, above the 200 nA row.

Noise
-----

The filter's resistor adds its own noise to vbn_ls, but the capacitor takes
out the mirror's and the reference's noise above the corner. At tt the front
end's output noise at the restorer's load nodes is 6.90 mV with the filter
and 8.11 mV with the sinks' gates moved onto vbn (``signoff sim`` of the
model's noise deck through a copy of signoff/kea_rail.toml at commit 6aee5af,
extracted, and a copy of its deck with the sinks edited). The model bench of
the same sign-off run reads 240.4 uV of input noise at tt, half of it from
the poly resistors.
