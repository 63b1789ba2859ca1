# kea-rail datasheet

kea-rail is a SKY130 hard macro that receives 10 Mb/s Manchester-coded debug and
test commands carried as steps on the microcontroller's core rail. It decodes
them with no half-symbol error through a 0.22 V droop of the rail and 30 mV of
digital ripple. Between wake-ups its analog pin, vdd, draws at most 174.5 nA
at the corners below with the reference gated, and the logic top's leakage on
vccd adds to it. At the kit's fs corner at 1.9 V and 85 C the analog pin draws
more than 200 nA. You supply a 5 uA reference current and a 20 MHz clock aligned to the half-symbols, raise enable
from the always-on timer, and read rx_data once ready is high.

The rail is copied down by a PMOS diode load on a current sink (the level
shifter), low-pass filtered by an RC baseline tracker, and compared with that
baseline by a resistor-loaded lvt differential pair (the extractor). A
differential Schmitt restorer turns the difference into logic. Its hysteresis
is narrow while the clock is high and a half-symbol is decided, and wide while
the clock is low and the output is held. A wake-up sequencer brings the chain
up in a fixed count of clock cycles, and the first valid bit comes within 1 us
of enable. A correlator finds each command frame in the stream and raises
wake_cpu only for a frame with this macro's address, and in listen mode a
wake-up that hears no sync word ends 6.4 us after ready.

Every figure below names its source: the extracted layout, the schematic, the
model, or the RTL. All four analog blocks are drawn (the bias mirror, the level
shifter, the baseline tracker, and the extractor and restorer as one core),
and so are the receiver that joins them with the kit cells between them and
the macro's top. "Extracted" means that the bench runs the receiver's
extraction, the nets between the blocks included; "extracted, schematic
core" that it runs the extracted bias mirror, level shifter and tracker with
its own extractor and restorer schematics and estimated loads on the nets
between blocks. The kit cells that a bench adds of its own (the clock's
buffer, the routed logic top of the power-down bench) are their SPICE
netlists. Unless a row says otherwise, bench figures come from `signoff run
signoff/kea_rail.toml` in the CI run at commit ba4860d (the vccd pin's
power-down current and the logic top's leakage from the CI run at commit
f8fbbab, after the logic top took its clock gates), the block rows of the level
shifter, the core and the bias mirror from the CI run at commit 2b4b940
(those blocks have not changed since), and the model and minimum-step
figures at ss_cold and ff_hot from `make curves` at commit 89bced0. The
three columns are the corners ss_cold (ss, 1.7 V, -40 C, high res and cap),
tt (1.8 V, 27 C, typical res and cap) and ff_hot (ff, 1.9 V, 85 C, low res
and cap), as they were run.

## Pins

| Pin | Direction | Level | Function | Supply |
|---|---|---|---|---|
| vdd | supply | the core rail, 1.7 to 1.9 V | analog supply, carries the commands | |
| vccd | supply | the same rail | logic top, clock gate and output buffer | |
| vss | ground | 0 V | common ground | |
| iref | input | 5 uA into the pin, pin near 0.66 V at tt | bias reference for every block | vdd |
| clk | input | CMOS | 20 MHz clock, rising at each half-symbol boundary | vccd |
| enable | input | CMOS | high to receive, low to power down; any low pulse restarts the wake-up | vccd |
| rst_n | input | CMOS | logic reset, active low | vccd |
| rx_data | output | CMOS | restored half-symbol stream | vccd |
| ready | output | CMOS | high from half a clock period before the first valid half-symbol | vccd |
| addr[7:0] | input | CMOS | this macro's address, strapped (Commands) | vccd |
| listen | input | CMOS | high for the listen mode (Commands) | vccd |
| wake_ack | input | CMOS | clears wake_cpu | vccd |
| wake_cpu | output | CMOS | an accepted frame to this address, held until wake_ack or rst_n | vccd |
| cmd[7:0] | output | CMOS | the last accepted command | vccd |
| cmd_valid | output | CMOS | one clock period for each accepted frame | vccd |
| idle | output | CMOS | the listen window closed empty and the chain is powered down | vccd |

vdd and vccd are kept apart so that their currents can be measured. Tie both
to the core rail. The pins' layers and positions are in the Layout section.
Inside the macro, the receiver's ports bias_en, precharge, track and clk_en
take the logic top's outputs, and its gated clock clk_seq clocks the logic
top. The receiver's benches reach these ports, because the logic top joins
them through ngspice's d_cosim.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Rail before droop | 1.7 | 1.8 | 1.9 | V |
| Rail droop, linear over 10 us | | | 0.22 | V |
| Junction temperature | -40 | 27 | 85 | C |
| Data step at the vdd pin, settled, peak to peak | | 150 | | mV |
| Data rate, Manchester | | 10 | | Mb/s |
| Ripple on the rail at 33 MHz, peak to peak | | | 30 | mV |
| Clock, 50% duty, high in the first half of each half-symbol | | 20 | | MHz |
| Reference current into iref | | 5 | | uA |

The figures hold for a rail fed through a lumped network of 0.5 Ohm, 1 nH and
2 nF of on-die decoupling, with 2 ns transmitter edges. That network rings with
a Q of 1.4 and overshoots each step by 28% (42 mV, decaying in about 4 ns), so
the instantaneous rail spans 1.35 V at ss_cold at the end of the droop to
2.03 V at ff_hot. On a 1.9 V rail the data's high level, 1.975 V, lies above
the 1.95 V at which the PDK characterises its 1.8 V devices for every high
half-symbol, and for two in a row across a bit boundary, until the droop has
taken the rail 25 mV down, and the overshoot reaches 2.03 V. This holds for
every device on the core rail.

## Characteristics

| Parameter | ss_cold | tt | ff_hot | Unit | Source |
|---|---|---|---|---|---|
| Half-symbol errors, 127-bit PRBS7, 150 mV steps, droop and ripple | 0 | 0 | 0 | | extracted, link |
| Rail edge to rx_data delay, worst edge | 14.97 | 12.35 | 10.79 | ns | extracted, link |
| Enable to first valid bit, droop from enable | 0.922 | 0.922 | 0.922 | us | extracted, wake |
| Enable to first valid bit, rail already at 1.48 V | 0.922 | | | us | extracted, wake_drooped |
| Enable to ready | 0.73 to 0.78 | 0.73 to 0.78 | 0.73 to 0.78 | us | RTL, 14.5 periods after the first counted clock edge |
| Smallest decodable step, nominal die, half-symbols 40 to 261 (2.0 to 13.1 us, the whole 0.22 V droop and 1.1 us of its bottom) | 63.28 | 56.25 | 50.39 | mV | extracted, model bench (ss_cold and ff_hot before the receiver was drawn) |
| The same from the model | 65.87 | 58.38 | 52.03 | mV | model, model bench |
| Model against transistors | 4.09 | 3.78 | 3.25 | % | model bench |
| Threshold offset at the rail, three sigma of 30 samples | | 7.47 | | mV | bias mirror, level shifter and core extracted, offset |
| Active current, vdd and vccd pins, after ready in the wake bench | 75.81 | 83.22 | 92.98 | uA | whole extraction, macro_wake |
| Active current, vdd pin, averaged over the PRBS | 41.8 | 46.5 | 50.5 | uA | extracted, link |
| Active current, vccd pin, logic top on transistors, after ready in the wake bench | 32.61 | 35.68 | 41.40 | uA | whole extraction, macro_wake |
| Power-down current, vdd pin, reference gated | 0.07 | 1.11 | 174.5 | nA | extracted, powerdown |
| vdd pin from 1 to 2 us after entering power-down | 0.98 | 2.33 | 175.8 | nA | extracted, powerdown_entry |
| Power-down current, vccd pin, clock running | 10.21 | 5.43 | 0.15 | nA | extracted, powerdown |
| Logic top leakage, clock stopped, rx_data low, after a reset | 3.62 | 4.50 | 39.90 | nA | routed kit cells, powerdown |
| Baseline tracker time constant | 0.855 | 0.717 | 0.583 | us | extracted, tracker |
| Clock disturbance of ls_out less baseline, peak to peak | 0.101 | 0.123 | 0.180 | mV | extracted, disturb |
| Input-referred noise at the extractor input, rms | 197 | 240 | 273 | uV | extracted, model bench (.noise; ss_cold and ff_hot before the receiver was drawn) |
| ls_out as a share of the rail | 0.573 | 0.704 | 0.811 | | extracted, schematic core, level_shifter |
| Level shifter gain at 20 MHz | 0.962 | 0.956 | 0.950 | | extracted, schematic core, level_shifter |
| Gain from vbn to ls_out at 20 MHz | 0.022 | 0.014 | 0.008 | | level shifter extracted, level_shifter_isolation |
| Corner of the level shifter's bias filter | 0.79 | 0.93 | 1.14 | MHz | level shifter extracted, level_shifter_isolation |
| bias_en low to ls_out at the rail | 28.2 | 19.0 | 12.5 | ns | level shifter extracted, level_shifter_modes |
| Extractor differential gain at 100 kHz | 5.90 | 5.35 | 4.72 | | extracted, schematic core, extractor |
| Extractor output pole | 163 | 178 | 199 | MHz | extracted, schematic core, extractor |
| Restorer gap at its input, clock high | 1.98 | 1.68 | 1.58 | mV | extracted, schematic core, restorer |
| Restorer gap at its input, clock low | 87.6 | 98.4 | 81.2 | mV | extracted, schematic core, restorer |
| Bias line in power-down | 0.0001 | 0.0070 | 0.46 | mV | extracted, bias_mirror |
| Bias line when biased | 713 | 662 | 618 | mV | extracted, bias_mirror |
| Core gap at the extractor input, clock high | 0.86 | 0.71 | 0.67 | mV | core extracted, core_gap |
| Core gap at the extractor input, clock low | 16.1 | 19.5 | 18.1 | mV | core extracted, core_gap |
| Extractor gain inside the core | 5.77 | 5.25 | 4.65 | | core extracted, core_gain |
| Extractor input step to core output | 10.42 | 9.10 | 7.94 | ns | core extracted, core |

The core rows come from the core's own configuration, which runs the
extracted core alone, and the rows marked level_shifter_isolation and
level_shifter_modes from the level shifter's own configuration, in the same CI
run.

At the bottom of the droop, on a 1.48 V rail at ss_cold, ls_out sits at 0.513
of the rail, the level shifter gain is 0.960, the restorer's gaps 3.08 mV and
85.2 mV, the core's gaps 1.29 mV and 17.1 mV, and ls_out reaches the rail
37.2 ns after bias_en falls (runs above). The extractor's tail keeps 99.0 mV above its saturation voltage there (headroom
bench, extracted, schematic core), with 17.9 uA in the tail and a level
shifter load VSG of 0.720 V. The extractor's gain there was 5.37 in an
earlier run (schematic blocks, commit 9f86711). The supply network's ringing
takes the instantaneous rail to 1.35 V at ss_cold at the droop bottom, for a
few nanoseconds at each step, and the extractor's tail to 0.14 V with it
(figures of the design review, read from the link's inner waveforms, not a
row); the link bench runs through it at every corner.

The first active current row is the whole macro's, the vdd and vccd pins
together, on the whole extraction with the logic top as its routed kit cells
on vccd, averaged over whole clock periods from the first half-symbol that
ready vouches for to the end of the wake bench (`signoff run
signoff/macro.toml` in the CI run at commit f8fbbab). The
specification binds it at tt alone; at ff_hot, at 1.9 V and 85 C, the macro
draws 92.98 uA, over the 90 uA that binds at tt. The link
bench's row is the vdd pin alone over the whole PRBS, with the logic top in
d_cosim. The bench's own 5 uA reference, a pfet mirror from the rail, draws
another 10.0 to 10.6 uA, which belongs to your reference and not to the
macro. The logic top's leakage comes from its 258 routed kit cells at
transistor level on a meter of their own, with the clock stopped and rx_data
low, after a reset pulse, so that the held command starts at zero.

The noise is an estimate. ngspice has no periodic noise analysis, so the figure
is the .noise output of the restorer's load nodes with the clock held high,
integrated from 10 kHz to 10 GHz and referred to the extractor input by the
decide path's gain. The poly resistors give 50% of its rms value at tt (24%
at commit 034e42b, before the level shifter had its bias filter).

## Wake-up

bias_en follows enable at once, so the bias mirror and the level shifter
settle while enable is synchronised in two flip-flops. The sequencer then
counts clock cycles through the phases below. Enable low, or rst_n low, clears
every register at once without waiting for a clock edge, so a low pulse of any
length powers the chain down and restarts the whole sequence. The clock of the
sequencer is stopped while enable is low.

| Phase | Cycles | Time at 20 MHz | Asserted |
|---|---|---|---|
| Power-down | | | precharge |
| Synchronise enable | 2 | 100 ns | bias_en, precharge |
| Precharge the baseline to ls_out | 4 | 200 ns | bias_en, precharge, clk_en |
| Track the mean with a third of the resistor | 9 | 450 ns | bias_en, track, clk_en |
| Settle | 1 | 50 ns | bias_en, clk_en, and ready from the falling edge halfway through |
| Receive | | from 0.73 to 0.78 us | bias_en, clk_en, ready |
| Idle, listen high and no sync word in the window | | until enable falls | precharge, idle |

Precharge stays high in power-down. The tracker's precharge switch then ties
the baseline to ls_out, which a switch in the level shifter clamps to the rail
while bias_en is low, and the level shifter's bias filter is bypassed onto the
clamped bias line. On wake-up the tracker's capacitor slews down with ls_out as
soon as the sinks conduct. Ready rises on the falling clock edge half a period
before the first half-symbol that it vouches for.

rx_data is valid from the first bit after ready, 0.922 us after enable at
every corner with data running and the droop starting at enable, and at
ss_cold on a rail already at 1.48 V (wake and wake_drooped benches,
extracted). The benches raise enable just after a falling clock edge, the
slowest phase that simulation shows, and with the sequence's last boundary in
the middle of a bit. A rise of enable just after a rising clock edge can lose
the sequencer's first edge in silicon, which would make it 0.948 us. At the
smallest decodable step of each corner the wake-up still has no error after
ready (the note on the one-microsecond wake-up).

Entering power-down from active operation, the clamp brings ls_out to the
rail within 50 ns (row ls_clamp_ns, 37.2 ns at most), the baseline follows
through the closed precharge switch, and the vdd pin draws 175.8 nA at ff_hot
averaged from 1 to 2 us after enable and the reference fall, against a steady
174.5 nA (powerdown_entry bench, extracted). The counts are parameters of
rtl/sequencer.sv. The sequencer's self-checking testbench (2,543,769 checks,
none failed), with the listen window among its cases, and the reset test of
the whole logic top (834 checks, no unknown output) pass in Icarus (sequencer
bench, CI run at commit 2b4b940). The logic top's flow figures are under
Commands.

![Wake-up at ss_cold](plots/wake_ss_cold.png)

## Commands

The logic top (rtl/kea_logic.sv) holds the wake-up sequencer and an
address-match correlator on the sequencer's gated clock. The correlator takes
one sample of rx_data at each rising clock edge from the first half-symbol that
ready vouches for, looks for the sync word in the last 16 half-symbols, and
decodes the frame that follows it. A frame with this macro's address and a
good check raises wake_cpu and cmd_valid and sets cmd, so the CPU is woken only
by its own command.

| Field | Bits | Half-symbols | Content |
|---|---|---|---|
| Preamble | 8 or more | 16 or more | ones (half-symbols 1010...) |
| Sync | | 16 | 1110110100011000, first sent first |
| Address | 8 | 16 | the receiving macro's addr[7:0], most significant bit first |
| Command | 8 | 16 | most significant bit first |
| Check | 8 | 16 | CRC-8 of address and command, x^8 + x^2 + x + 1, initial value 0, most significant bit first, no final inversion |

A bit of 1 is sent as a high half-symbol followed by a low one. From the sync to
the end of the check a frame lasts 64 half-symbols (3.2 us), and 4.0 us with the
shortest preamble. The sync holds runs of three equal half-symbols, which
Manchester data never has, and it differs in at least four half-symbols from
every window of valid data and from every window of the preamble that
overlaps it. It ends on a symbol boundary, so it also gives the symbol phase
that the clock, aligned to half-symbols only, cannot give. The correlator looks
for it in every state and restarts on it, and a frame is dropped at its first
pair of equal half-symbols. A frame with one corrupted half-symbol therefore
fails as a Manchester violation, and one with two in the same symbol fails
its check.

| Pin | Direction | Function |
|---|---|---|
| addr[7:0] | input | this macro's address, strapped |
| listen | input | low to receive for as long as enable is high, high for the listen mode |
| wake_ack | input | clears wake_cpu, without a clock |
| wake_cpu | output | rises with cmd_valid on the first accepted frame and stays high until wake_ack or rst_n |
| cmd[7:0] | output | the last accepted command, held until the next one or rst_n |
| cmd_valid | output | high for one clock period from the rising edge that samples the check's last half-symbol |
| idle | output | the listen window closed with no sync word, and the chain is powered down |

cmd_valid rises 3.1 to 3.4 ns after the end of the check's last half-symbol,
at the rising clock edge that samples it, and stays high for one clock period
(frames bench at every corner, extracted). Enable low restarts the search for
a sync word but clears neither wake_cpu nor cmd, so the CPU can read them
after the timer has powered the receiver down. wake_ack acts without a clock because the clock
is stopped while enable is low.

With listen high the receiver listens for a window of 128 half-symbols
(6.4 us, parameter N_LISTEN) from ready. If no sync word ends inside it, the
logic drops bias_en, clk_en and ready, raises precharge as in power-down,
raises idle, and keeps this state until enable falls. A sync word inside the
window keeps the chain on for the rest of the wake-up. A sender that does not
know the timer's schedule can repeat its frame back to back for one timer
period, because every window of 95 half-symbols or more then holds a whole
sync word.

| Listen mode | ss_cold | tt | ff_hot | Unit | Source |
|---|---|---|---|---|---|
| Frames to this address missed, through the droop and the ripple | 0 | 0 | 0 | | extracted, frames |
| Frames accepted or wake-ups raised that no frame to this address asked for | 0 | 0 | 0 | | extracted, frames |
| Enable to idle, still rail, listen high | | 7.177 | | us | extracted, listen |
| Charge from the vdd and vccd pins, one empty wake-up | | 545.4 | | pC | whole extraction, macro_listen |
| Energy of one empty wake-up, vdd and vccd pins | | 982 | | pJ | whole extraction, macro_listen |
| Average supply current, one empty wake-up every millisecond | | 556 | | nA | whole extraction, macro_listen and powerdown |

The frames bench sends a preamble, a frame to address 26, a second preamble
and a frame to address A6, this macro's, with command 4B, as 150 mV steps
through the supply network, with the 30 mV ripple and the 0.22 V droop ramp
ending with the second frame's check. The other address differs from this
macro's in its top bit alone. The charge and energy of an empty wake-up come
from the listen bench's still rail and enable run on the whole extraction,
with the logic top as its routed kit cells (`signoff sim signoff/macro.toml
macro_listen --corner tt` at commit 389758f). They count the vdd
pin from enable to 1 us after idle and the vccd pin, the logic top's own
switching included, from enable to idle. That run also goes idle 7.177 us
after enable, and its vccd pin draws 28.18 uA on average from ready to idle,
almost all of it the logic top's clock. The average current adds one
wake-up's charge a millisecond to the power-down currents of the vdd and vccd
pins and the logic top's leakage at tt (1.11, 5.43 and 4.50 nA, powerdown
bench in the CI run at commit f8fbbab). The frames
figures come from the CI run at commit 2b4b940, before the receiver was drawn,
and the idle time from the listen bench in the CI run at commit ba4860d, on
the drawn receiver, which also gives no missed or false frame.

The logic's self-checking testbench sends clean frames at both symbol phases,
a frame to every other address, every single and every pair of corrupted
half-symbols from the sync to the end of the check, and 1,000,000 half-symbols
of random data, and it misses no frame and accepts none that it should not
(539 frames to accept, 1,257,003 checks, correlator bench). The logic top
goes through the stock flow as a 100 by 100 um block for the macro, with
0.917 ns of slack at the slow corner and 0.157 ns at the fast one, both
hold, and no routing violation (flow bench, `signoff run
signoff/kea_rail.toml` in the CI run at commit f8fbbab).
Each of its register groups takes its clock through one of the kit's clock
gates, which passes no edge in a cycle where the group cannot change.

The model gives the frame error rate as the chance that any of the 64
half-symbols from the sync to the check is wrong, each with its own margin on
the frame's pattern, after a 16-bit preamble, with the droop ramp starting
with the preamble, so the tracker's lag has built up by the sync. With the
three-sigma offset and the noise, the frame error rate falls below 1e-12 from
a step of 88.5 mV at tt, 91.5 mV at ss_cold and 85.5 mV at ff_hot, and for the
nominal die with no noise every frame is decoded from 66.5, 70.5 and 61.5 mV.
The frame needs 7.5 to 13.5 mV more than the PRBS7 window of the error-rate
curves, because the baseline wanders further over the sync's runs of three
half-symbols. The same frame with its sync sent as valid data (ED) is decoded
by the nominal die from 57.4 mV at tt, against 66.1 mV with the sync (model,
parameters of the same tt run). At the 150 mV of the frames bench the model's rate is below
1e-15 at every corner. These are model figures from `make curves` at commit
89bced0 (table doc/frame_error_curves.csv).

![Frame error rate against step](plots/frame_error.png)

## Error rate

The error model (kea_rail/model.py) gives each half-symbol a decision margin at
the extractor input: half the rail step times the level shifter gain, less the
droop lag, the baseline wander of the pattern, the ripple that passes the
extractor and the restorer's load nodes, half the decide gap, half the clock's
disturbance of ls_out, and the offset. The margin in the hold phase uses the
wide gap instead. The error probability of a half-symbol is the Gaussian tail
of its margin over the input noise. The model bench takes every parameter from
block runs at its own corner and compares the model, for the same nominal die
with no offset and no noise, with a bisection of the transistors.

The curves below are model figures over the model bench's window,
half-symbols 40 to 261 (2.0 to 13.1 us: the whole droop ramp and 1.1 us of its
bottom), with the three-sigma offset of the mismatch run (7.47 mV at the rail,
taken at tt and applied at every corner) and the noise. Circles are the model
bench's transistor runs, nominal dies with silent devices, and the dotted
curves are the model for those same dies, with no offset and no noise. With a
three-sigma offset the error rate falls below 1e-12 from a step of about
78 mV at tt, 84 mV at ss_cold and 72 mV at ff_hot, against the 150 mV of the
link, so the 75 mV stretch figure holds for the nominal die but not for a
three-sigma one. At 150 mV the model's error rate stays below 1e-15 up to a
droop over 10 us of 0.58 V at ss_cold, 0.69 V at tt and 0.84 V at ff_hot. The
curves come from `make curves` at commit 89bced0, whose circuits and logic are
those of commit 2b4b940.

Past the 0.22 V of the specification the droop curves are the model alone. The
model keeps each block's gains at its corner's bias point and has no headroom
term, while on a deeper droop the rail falls below the 1.48 V at which the
extractor's tail margin is checked (99.0 mV at ss_cold). No transistor run
backs those parts of the curves.

![Error rate against step](plots/error_vs_step.png)

![Error rate against droop](plots/error_vs_droop.png)

The curves' table is doc/error_curves.csv, written by `make curves` with the
plots.

## Link

![Link at ss_cold](plots/link_ss_cold.png)

The link run at ss_cold, the corner with the longest delay, sends 127 bits of
PRBS7 as 150 mV steps through the supply network, with the droop starting under
the counted pattern and the ripple added at the die (four blocks extracted,
`make plots` at commit 9928104, whose circuits are those of commit 9f89179).

## Design notes

The design has no feedback amplifier and no self-biased block. Every current
comes from the reference pin through the bias mirror, so there is no loop whose
stability or start-up must be shown, and the wake-up is bound by the
sequencer's fixed count. In power-down bias_en pulls the bias line to vss
(0.46 mV at most, bias_mirror bench, extracted) and clamps the restorer's
internal nodes to the rails, so the analog blocks carry no bias current,
and a clamp holds ls_out, and through the closed precharge switch the
baseline, at the rail. The level shifter's sinks take vbn through a low-pass
of their own (0.79 to 1.14 MHz), so the restorer's resolutions on vbn reach
ls_out at a gain of 0.022 at most at 20 MHz, where a plain copy of vbn passed
them at 1.37 (level shifter's configuration, extracted, and the note on the
restorer's kickback). The bias line carries no decoupling capacitor, so it
settles within the two synchronising cycles of the wake-up.

## Layout

![The macro](plots/macro.png)

The macro is 239.06 by 213.36 um (51,005 um²). The receiver stands on the
west side and the logic top, routed by the stock flow, on the east, with a
channel of metal2 columns between them that joins their nets and carries the
signal pins to the north edge. Two metal3 bars along the south edge join the
vss and vccd straps of both cells. The macro is clean in Magic's and
KLayout's DRC, matches spice/kea_rail.spice in netgen LVS (4027 devices, 30
pins), and its LEF passes the sign-off's check against the layout
(CI run at commit f8fbbab). `make macro` writes build/gds/kea_rail.gds and
build/lef/kea_rail.lef, and verilog/kea_rail.v is its view for a chip's
netlist.

The receiver and the top have rows of their own, on their own extraction
(the receiver's in the CI run at commit ba4860d, the macro's at commit
f8fbbab). macro_errors runs the wake bench's
enable, droop and data through the whole extraction, the logic top as its
routed kit cells on vccd, with no co-simulation. On it the first valid bit
still comes 0.922 us after enable at every corner, as on the receiver with
the logic in d_cosim.

| Row | Limit | ss_cold | tt | ff_hot | Configuration |
|---|---|---|---|---|---|
| Baseline tracker time constant through the receiver | 0.5 to 1 us | 0.855 | 0.717 | 0.583 | receiver |
| Half-symbol errors after ready, wake-up with droop and data | 0 | 0 | 0 | 0 | macro |
| Active current, vdd and vccd pins, logic top on transistors | at most 90 uA at tt | | 83.22 | | macro |

The CI run that signs off the drawn macro takes 52 min 32 s on 8 cores, most
of it the three corners of the macro's wake bench, each 40 to 46 minutes on
the whole extraction beside the other configurations' runs (the README's run
times).

Every signal pin is a 0.2 by 1.0 um metal2 rectangle on the north edge but
iref, a metal3 rectangle on the west edge. The supplies are full-height
metal4 straps for a chip's power grid to join from metal5, as the stock flow
joins a macro. The LEF gives each input's gate area and each pin's diffusion
area for the antenna check, and covers the rest of the macro with
obstructions from local interconnect to metal3, and on metal4 wherever it is
not a strap. The table is written from the LEF by `tools/pin_table.py
build/lef/kea_rail.lef` (positions in um from the macro's lower left corner).

| Pin | Direction | Layer | Edge | Position (um) |
|---|---|---|---|---|
| clk | input | met2 | north | x 119.06, 0.20 by 1.00 |
| enable | input | met2 | north | x 119.66, 0.20 by 1.00 |
| rst_n | input | met2 | north | x 135.86, 0.20 by 1.00 |
| listen | input | met2 | north | x 134.66, 0.20 by 1.00 |
| wake_ack | input | met2 | north | x 136.46, 0.20 by 1.00 |
| addr[7] | input | met2 | north | x 128.06, 0.20 by 1.00 |
| addr[6] | input | met2 | north | x 127.46, 0.20 by 1.00 |
| addr[5] | input | met2 | north | x 126.86, 0.20 by 1.00 |
| addr[4] | input | met2 | north | x 126.26, 0.20 by 1.00 |
| addr[3] | input | met2 | north | x 125.66, 0.20 by 1.00 |
| addr[2] | input | met2 | north | x 125.06, 0.20 by 1.00 |
| addr[1] | input | met2 | north | x 124.46, 0.20 by 1.00 |
| addr[0] | input | met2 | north | x 123.86, 0.20 by 1.00 |
| rx_data | output | met2 | north | x 123.26, 0.20 by 1.00 |
| ready | output | met2 | north | x 135.26, 0.20 by 1.00 |
| idle | output | met2 | north | x 134.06, 0.20 by 1.00 |
| wake_cpu | output | met2 | north | x 137.06, 0.20 by 1.00 |
| cmd_valid | output | met2 | north | x 133.46, 0.20 by 1.00 |
| cmd[7] | output | met2 | north | x 132.86, 0.20 by 1.00 |
| cmd[6] | output | met2 | north | x 132.26, 0.20 by 1.00 |
| cmd[5] | output | met2 | north | x 131.66, 0.20 by 1.00 |
| cmd[4] | output | met2 | north | x 131.06, 0.20 by 1.00 |
| cmd[3] | output | met2 | north | x 130.46, 0.20 by 1.00 |
| cmd[2] | output | met2 | north | x 129.86, 0.20 by 1.00 |
| cmd[1] | output | met2 | north | x 129.26, 0.20 by 1.00 |
| cmd[0] | output | met2 | north | x 128.66, 0.20 by 1.00 |
| iref | input | met3 | west | y 11.00, 0.60 by 0.40 |
| vdd | inout | met4 | straps | x 93.10 to 95.60; y 9.00 to 210.35 |
| vccd | inout | met4 | straps | x 111.56 to 114.06, 170.92 to 172.52, 198.06 to 199.66, 225.20 to 226.80; y 4.50 to 210.35 |
| vss | inout | met4 | straps | x 89.60 to 92.10, 157.35 to 158.95, 184.49 to 186.09, 211.63 to 213.23; y 0.00 to 210.35 |

![The receiver](plots/receiver.png)

The receiver is 117.06 by 201.36 um (23,571 um²). The tracker stands upright
with the core turned over it, pins down onto a channel. The level shifter
and the bias mirror stand west of them, and a row of kit cells (the control
buffers, the AND gate of the logic's clock, the clock gate and the output
buffer) east of
the tracker. Each net runs on straight metal2 and metal3 tracks. ls_out
rises on metal3 from the level shifter to the tracker and the core, the
baseline on metal2 from the tracker to the core, and vbn on a metal3 column
west of the leaves. The logic bus passes under the tracker below a vss
shield track, and bias_en crosses ls_out once, in metal1 under a grounded
metal2 plate. Metal4 straps carry vss, vdd and vccd over the whole height.
The receiver is clean in both DRC decks and matches spice/receiver.spice in
LVS (121 devices, 12 ports) in its own configuration (CI run at commit ba4860d).

In the receiver's extraction, no clock or logic input couples to ls_out or
the baseline at all (clk, clk_seq, clk_gated, enable, clk_en, bias_en,
precharge, track, rx and rx_data, 0 fF each). The buffered controls that
end on the tracker and the level shifter couple a little: bias_en_i 0.787 fF
to ls_out, precharge_i 0.099 and 0.147 fF to ls_out and the baseline, and
track_i 0.147 fF to the baseline. None of them moves while a command is
received. ls_out carries 35.1 fF in all and the baseline 45.1 fF, most of it
the tracker's own wiring (`make receiver-match` at commit 4db57b9, whose receiver is drawn as
at ba4860d). The wiring
between the blocks, each net's total as tools/net_caps.py counts it in the
receiver's extraction less the same count over the four leaves' own
extractions (`signoff extract` of each, same commit), adds
17.0 fF to vbn, 13.5 fF to ls_out, 1.0 fF to the baseline and 4.5 fF to rx.
That is less than the estimates that the block benches still carry (40, 20,
15 and 10 fF), so those benches load the nets on the heavy side.

The four analog leaves are drawn by short gdstk scripts (layout/) on the
kit's Magic device bodies, and the receiver and the top by one script each
from the leaves' and the logic top's GDS, with no router. Each leaf is clean
in Magic's and KLayout's DRC and matches its schematic in netgen LVS in its
own configuration (CI run at commit ba4860d, the leaves unchanged since
commit 2b4b940).

![Drawn blocks](plots/layout.png)

| Block | Size | Area | Drawn |
|---|---|---|---|
| Bias mirror | 19.44 by 11.78 um | 229 um² | the diode, the reference switch, the clamp and its inverter in one row inside tap rings; vbn leaves on one metal2 track |
| Level shifter | 31.06 by 57.34 um | 1,781 um² | the lvt PMOS diode in two 5 um fingers over two sink units of the mirror's own 5 by 1 um body, the ls_out clamp, the bypass, and the bias filter's six 50 um res_high_po segments and 15 by 15 um MiM capacitor |
| Baseline tracker | 52.00 by 136.18 um | 7,081 um² | three 123.8 um res_high_po segments in a tap ring, the 30 by 30 um MiM capacitor beside them, and the precharge and track switches at the segments' ends; baseline runs on metal3 between resistors and capacitor, away from every clock and logic net |
| Core (extractor and restorer) | 36.48 by 95.41 um | 3,481 um² | the lvt input pair in four fingers a side, placed ABBA with a dummy at each end and with matched drain, source and clock tracks; interleaved load resistors with a dummy at each end; the restorer's cross-coupled pairs mirrored about the axis; a tap ring round the pair and its loads; vbn on a column between the pair's gates |

The areas are the sign-off's figures. Every MiM capacitor keeps its metal4 to
a strip over its top-plate contacts, because Magic counts metal4 over the
plate as wiring that the device model already holds. In the core, outp and
outn carry 19.79 and 19.76 fF of extracted wiring (0.16% apart), their
couplings to the extractor's tail are 1.99 and 2.15 fF, the clock's couplings
to the restorer's load nodes a and b are 0.273 and 0.251 fF, and vbn couples
0.356 and 0.366 fF to outp and outn, 0.136 fF to m and none to out, and
0.004 fF to out_n and none to rx (`make core-match` at commit 9f89179). The
baseline couples 0.147 fF to each tracker switch's gate line and 0.106 fF to
each inverted one, and 28.7 fF to vss (extracted tracker, `tools/net_caps.py
--net baseline` at commit 9f89179).