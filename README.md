# kea-rail

kea-rail is a SKY130 hard macro that receives 10 Mb/s Manchester-coded debug and
test commands superimposed on a microcontroller's core rail. It decodes them
through a 0.22 V droop and 30 mV of digital ripple, and it powers down
completely between the wake-ups that the always-on timer gives it.

A level shifter copies the rail down through a PMOS diode load, a baseline
tracker low-pass filters that copy, and an lvt differential pair compares the
copy with its own average. A differential Schmitt restorer turns the result
into logic. Its hysteresis is narrow while the 20 MHz half-symbol clock is high
and a half-symbol is decided, and wide while the clock is low and the output is
held. A bias mirror feeds every block from an outside 5 uA reference, the level
shifter through a low-pass of its own, and a SystemVerilog sequencer brings
the chain up in a fixed number of clock cycles, within 1 us of enable. An
address-match correlator beside it finds each command frame in the decoded
stream and wakes the CPU only on a frame with the macro's own address, and in
listen mode it powers the chain down again after 6.4 us in which no frame
began.

```
 vdd ─┬─────────────────────────────────────────────────────┐
      │                                                     │
 ┌────┴─────┐ ls_out  ┌───────────┐ outp, outn ┌────────────┴┐ rx  ┌─────┐
 │ level    ├───┬────►│ extractor ├───────────►│ restorer    ├────►│ buf ├──► rx_data
 │ shifter  │   │     │ (lvt pair)│            │ (Schmitt)   │     └─────┘
 └────▲─────┘   │     └──▲─────▲──┘            └──▲───────▲──┘
      │     ┌───┴─────┐  │     │ baseline         │       │ clk_gated
      │     │ baseline├──┼─────┘                  │   ┌───┴──────┐
      │     │ tracker │◄─┼── precharge, track     │   │ clock    │◄── clk_en
      │     └─────────┘  │                        │   │ gate     │
 ┌────┴──────────────────┴──┐ vbn                 │   └───▲──────┘
 │ bias mirror, power-down  ├─────────────────────┘       │
 └────▲─────────▲───────────┘                             │
 iref ┘         └ bias_en                     clk ─► AND ─┴─► clk_seq ─► logic top
                                         enable ─┘
```

The logic top (rtl/kea_logic.sv) holds the sequencer (rtl/sequencer.sv) and
the correlator (rtl/correlator.sv) on the sequencer's clock, and takes
rx_data back from the core. Every control line from it passes a kit buffer
inside the receiver before it reaches an analog block.

The hard macro has two cells under its top, each drawn on its own:

```
 ┌─────────────────────────────── kea_rail ─────────────────────────────────┐
 │ ┌──────────── receiver ─────────────┐        ┌──────── kea_logic ────────┐│
 │ │ bias mirror, level shifter,       │ bias_en, precharge, track, clk_en  ││
 │ │ baseline tracker, core            │◄───────┤ sequencer and correlator, ││
 │ │ (four drawn leaves)               │ clk_seq│ routed by the stock flow  ││
 │ │ control buffers, clock gate,      ├───────►│ on vccd                   ││
 │ │ output buffer (kit cells)         │ rx_data│                           ││
 │ └──▲────▲────▲───────────────┬──────┘        └──▲───────────────┬────────┘│
 └────┼────┼────┼───────────────┼──────────────────┼───────────────┼─────────┘
    iref  clk enable         rx_data  rst_n, listen, wake_ack,  ready, idle,
                                       addr[7:0]                wake_cpu,
                                                                cmd_valid, cmd[7:0]
```

The receiver (spice/receiver.spice, layout/receiver.py) holds the four analog
leaves and the kit cells between them, joined on straight tracks. The logic
top goes through the stock OpenROAD flow as one block, kea_logic, with its
pins on the edge that faces the receiver (`make logic-macro`). The top
(spice/kea_rail.spice, layout/kea_rail.py) places the two, joins them through
a channel of metal2 columns, and brings every signal pin to the north edge
(iref to the west edge) and the supplies to metal4 straps. `make macro` writes
build/gds/kea_rail.gds and build/lef/kea_rail.lef, and verilog/kea_rail.v is
the view for a chip's netlist, with its supplies under USE_POWER_PINS.

The macro's own benches (signoff/kea_rail.toml) run the receiver from its
extraction and the logic top in ngspice's d_cosim, so each transistor bench
joins the logic to the receiver in its own deck (tb/receiver.inc). The top's
configuration (signoff/macro.toml) runs the whole extraction of kea_rail, the
logic top as its routed kit cells, with no d_cosim.

## Results

The datasheet (doc/datasheet.md) gives every figure at the three corners, with
the pins and their positions, the operating conditions, the wake-up sequence
and the error-rate curves. All four analog blocks are drawn (the bias
mirror, the level shifter, the baseline tracker, and the extractor and
restorer as one core), and so are the receiver that joins them and the
macro's top. The link, wake, wake_drooped, frames, listen, powerdown,
powerdown_entry, tracker, disturb and model benches simulate the receiver
from its extraction, the nets between the blocks included, with the logic
top in d_cosim. The block benches drive a leaf or a part of the chain alone.
The bias_mirror bench simulates the four extracted leaves and the offset
bench the extracted bias mirror, level shifter and core (it has no
tracker). The level_shifter, extractor, restorer and headroom benches
simulate the extracted bias mirror, level shifter and tracker, with the
extractor and restorer schematics that they include themselves. The block
benches carry estimated loads on the nets between blocks, heavier than the
receiver's extraction gives. The
kit's logic cells are their SPICE netlists. Row macro_errors runs the whole
macro's extraction, the logic top as its routed kit cells, with no d_cosim.

The figures below come from `.ci/run` in a fresh clone at commit ba4860d,
under /work/Fresh-CI (a path with capitals) beside the shared documents,
with the receiver and the macro drawn; the rows of the macro's active
current, the logic supply in power-down, the logic top's leakage and its
slack from the same CI at commit f8fbbab, after the logic top took its clock gates; and the model's at ss_cold and ff_hot from
`make curves` at commit 89bced0, before the receiver was drawn. The worst
corner is given for each row. In the source column, "receiver extracted"
means the bench runs the receiver's extraction, the nets between the blocks
included, "extracted, schematic core" the extracted bias mirror, level
shifter and tracker with the bench's own extractor and restorer schematics,
and "whole extraction" the macro's top with the logic as its routed kit
cells. signoff marks the rows on the receiver "met on the schematic" because
each of those benches also drives the clock through a kit buffer of its own,
outside the macro, from the kit's SPICE; the receiver in every such run is
its extraction, as the first lines of the run's cells.spice show (`* receiver,
extracted by Magic`).

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| Half-symbol errors, 127-bit PRBS7, droop and ripple | 0 | 0 | every corner | receiver extracted |
| Half-symbol errors after ready, wake-up with droop and data, logic as kit cells | 0 | 0 | every corner | whole extraction |
| Rail edge to output delay, worst edge | ≤ 25 ns | 14.97 ns | ss_cold | receiver extracted |
| Enable to first valid bit, droop from enable | ≤ 2 us | 0.922 us | every corner | receiver extracted |
| Enable to first valid bit, rail already at 1.48 V | ≤ 2 us | 0.922 us | ss_cold | receiver extracted |
| The same two, the wake-up sequence's own target | ≤ 1 us | 0.922 us | every corner | receiver extracted |
| Active supply current, whole macro, vdd and vccd pins, logic top on transistors | ≤ 90 uA | 83.22 uA | tt | whole extraction |
| Analog power-down current, reference gated | ≤ 200 nA | 174.5 nA | ff_hot | receiver extracted |
| Analog current 1 to 2 us after entering power-down | ≤ 200 nA | 175.8 nA | ff_hot | receiver extracted |
| Analog power-down current, stretch goal | ≤ 30 nA (tt) | 1.11 nA | tt | receiver extracted |
| Logic supply current in power-down, clock running | ≤ 200 nA | 10.21 nA | ss_cold | receiver extracted |
| Logic top leakage, clock stopped, reported | none | 4.50 nA (tt), 39.90 nA (ff_hot) | | routed kit cells |
| Threshold offset, three sigma of 30 samples | ≤ 20 mV | 7.47 mV | tt | bias mirror, level shifter and core extracted (the bench has no tracker) |
| Model against transistors, smallest decodable step, half-symbols 40 to 261 (2.0 to 13.1 us, the whole droop ramp and 1.1 us of its bottom) | ≤ 15% (tt) | 3.78% | tt | model and receiver extracted |
| Smallest decodable step, stretch goal, same window | ≤ 75 mV (tt) | 56.25 mV | tt | receiver extracted |
| ls_out less baseline, clock disturbance peak to peak | ≤ 2 mV | 0.180 mV | ff_hot | receiver extracted |
| Baseline tracker time constant | 0.5 to 1 us | 0.583 to 0.855 us | ff_hot | receiver extracted |
| Extractor tail margin at a 1.48 V rail | ≥ 0 mV | 99.0 mV | ss_cold | extracted, schematic core |
| Level shifter gain at 20 MHz, every block on vbn | ≥ 0.9 | 0.950 | ff_hot | extracted, schematic core |
| Level shifter gain at 20 MHz, 1.48 V rail | ≥ 0.9 | 0.960 | ss_cold | extracted, schematic core |
| Extractor differential gain | ≥ 4 | 4.72 | ff_hot | extracted, schematic core |
| Restorer gap, clock high | ≤ 10 mV | 1.98 mV | ss_cold | extracted, schematic core |
| Restorer gap, clock high, 1.48 V rail | ≤ 10 mV | 3.08 mV | ss_cold | extracted, schematic core |
| Restorer gap, clock low | ≥ 50 mV | 81.2 mV | ff_hot | extracted, schematic core |
| Restorer gap, clock low, 1.48 V rail | ≥ 50 mV | 85.2 mV | ss_cold | extracted, schematic core |
| Bias line in power-down | ≤ 10 mV | 0.46 mV | ff_hot | receiver extracted |
| Frames to this macro missed, droop and ripple | 0 | 0 | every corner | receiver extracted, logic top in d_cosim |
| Frames falsely accepted or wake-ups raised, same run | 0 | 0 | every corner | receiver extracted, logic top in d_cosim |
| Enable to idle, listen high, still rail | ≤ 7.5 us (tt) | 7.177 us | tt | receiver extracted, logic top in d_cosim |
| Sequencer self-checking testbench, failed checks | 0 | 0 of 2,543,769 | | RTL in Icarus |
| Logic top outputs unknown after reset | 0 | 0 | | RTL in Icarus |
| Correlator testbench, frames missed | 0 | 0 of 539 | | RTL in Icarus |
| Correlator testbench, false accepts and wake-ups | 0 | 0 | | RTL in Icarus |
| Logic top worst slack, slow corner, 5% derate | ≥ 0 ns | 0.917 ns (hold) | | stock flow, routed, 100 by 100 um |
| Logic top worst slack, fast corner, 5% derate | ≥ 0 ns | 0.157 ns (hold) | | stock flow, routed, 100 by 100 um |
| Logic top routing violations | 0 | 0 | | stock flow, routed |

The 1 us wake-up rows, the power-down entry row and the rows of the
correlator and the listen mode are the project's own, beside the
specification's rows. Each drawn block also has a configuration of
its own (signoff/core.toml, bias_mirror.toml, level_shifter.toml,
baseline_tracker.toml, receiver.toml and macro.toml) that judges it alone.
Each is clean in Magic's and KLayout's DRC, matches its schematic in netgen
LVS, and meets its rows on its extracted netlist. The leaves' figures below
come from the CI run at commit 2b4b940 (their layouts and schematics have not
changed since), and the receiver's and the macro's from the CI run at commit
ba4860d. The core's gaps are taken at its own
inputs, where the restorer's limits are referred through the extractor's
gain (10 mV over at most 6, and 50 mV over at least 4).

| Row | Limit | Figure | Worst corner | Configuration |
|---|---|---|---|---|
| Extractor input step to core output | ≤ 25 ns | 10.42 ns | ss_cold | core |
| Core gap, clock high | ≤ 1.67 mV | 0.86 mV | ss_cold | core |
| Core gap, clock high, 1.48 V rail | ≤ 1.67 mV | 1.29 mV | ss_cold | core |
| Core gap, clock low | ≥ 12.5 mV | 16.1 mV | ss_cold | core |
| Core gap, clock low, 1.48 V rail | ≥ 12.5 mV | 17.1 mV | ss_cold | core |
| Extractor gain inside the core | ≥ 4 | 4.65 | ff_hot | core |
| Bias line in power-down, mirror extracted | ≤ 10 mV | 0.46 mV | ff_hot | bias_mirror |
| Level shifter gain at 20 MHz, every block on vbn | ≥ 0.9 | 0.951 | ff_hot | level_shifter |
| Level shifter gain at 20 MHz, 1.48 V rail | ≥ 0.9 | 0.961 | ss_cold | level_shifter |
| Gain from vbn to ls_out at 20 MHz | ≤ 0.1 | 0.022 | ss_cold | level_shifter |
| Corner of the level shifter's bias filter | ≤ 2 MHz | 1.14 MHz | ff_hot | level_shifter |
| bias_en low to ls_out at the rail | ≤ 50 ns | 28.2 ns | ss_cold | level_shifter |
| The same on a 1.48 V rail | ≤ 50 ns | 37.2 ns | ss_cold | level_shifter |
| Baseline tracker time constant | 0.5 to 1 us | 0.585 to 0.857 us | ff_hot | baseline_tracker |
| The same, ss, -40 C, low passives, 1.7 V | 0.5 to 1 us | 0.515 us | | baseline_tracker |
| The same, ff, 85 C, high passives, 1.9 V | 0.5 to 1 us | 0.971 us | | baseline_tracker |
| Baseline tracker time constant through the drawn receiver | 0.5 to 1 us | 0.583 to 0.855 us | ff_hot | receiver |
| Half-symbol errors after ready, wake-up with droop and data, whole extraction | 0 | 0 | every corner | macro |

Nine planted faults, each a patch that the sign-off applies to a copy, are
caught in the same run. The macro's configuration holds the restorer's hold
diodes (row hold_gap_mv), two sequencer slips (rows sequencer_failures and
sequencer_reset_unknown) and the correlator's address compared one bit short
(row false_wakes). The core's holds an input-pair finger of the wrong
width (LVS) and the extractor's loads written and drawn at half their length
(row core_extractor_gain), which halves a gain that the model takes. The level
shifter's holds a load finger left out (LVS), the bias mirror's the clamp's
gate tied to bias_en (LVS), and the tracker's a segment drawn a tenth of its
length (row tau_us).

The active current is that of the vdd and vccd pins together, on the whole
extraction with the logic top as its routed kit cells, averaged over whole
clock periods from the first half-symbol that ready vouches for to the end of
the wake bench: 83.22 uA at tt, of which 47.54 uA on vdd and 35.68 uA on
vccd (row macro_active_ua, `signoff run signoff/macro.toml` in the CI run
at commit f8fbbab). The specification binds it at tt; the same bench gives
75.81 uA at ss_cold and 92.98 uA at ff_hot. The logic top holds each register group's clock still in the
cycles where the group cannot change (the note on the logic top's active
current). The bench's 5 uA reference draws another 10.4 uA from the rail,
printed by the link bench. The benches of signoff/kea_rail.toml run the logic
top in d_cosim, which draws no current in ngspice, so their vccd figures count
the receiver's kit cells alone. The logic top's leakage comes from the
power-down bench, which runs the routed logic top's kit cells (258 cells) on
a meter of their own with the clock stopped and rx_data low, after a reset
pulse so that the held command starts at zero.

The model bench bisects the smallest rail step that the macro decodes with no
error, on half-symbols 40 to 261 of the PRBS7 stream (2.0 to 13.1 us: the whole
0.22 V droop ramp of 2 to 12 us and 1.1 us of its bottom) with the link's droop
and ripple, to within 2 mV, and evaluates kea_rail/model.py for the same
nominal die with no offset or noise term. It takes the model's parameters from
its own block runs at the corner: the level shifter's gain, the tracker's time
constant, the extractor's gain and pole, the decide path to the restorer's
load nodes, the core's gaps and delay, the clock disturbance and the .noise
estimate. At tt the transistors decode down to 56.25 mV and the model gives
58.38 mV, 3.78% apart (run above). `make curves` runs it at the three
corners with a 30-sample mismatch run and draws the datasheet's error-rate
curves, which are model figures.

The correlator looks for a 16 half-symbol sync word, which holds runs of
three and so never appears in Manchester data, then decodes an address, a
command and a CRC-8 (the frame table is in the datasheet). The frames bench
sends a frame to another address and one to the macro's own through the droop
and the ripple, on the extracted receiver with the logic top in d_cosim,
and the macro accepts exactly the second at every corner. With listen high
and a still rail the logic goes idle 7.177 us after enable at tt (listen
bench). On the whole extraction, with the logic top on transistors, an empty
wake-up costs 982 pJ from the vdd and vccd pins (`signoff sim
signoff/macro.toml macro_listen --corner tt` at commit 389758f), and at one
a millisecond the macro draws 556 nA on average with the power-down
currents added. The
model's frame error rate, from its half-symbol error rates over the frame's
64 half-symbols, falls below 1e-12 from a step of 85.5 to 91.5 mV with a
three-sigma offset (`make curves` at commit 89bced0).

The level shifter puts ls_out at 0.57 of the rail at ss_cold, 0.70 at tt and
0.81 at ff_hot, and at 0.51 of a 1.48 V rail at ss_cold. The headroom bench
prints the load's VSG, 0.72 V at ss_cold on 1.48 V, and the extractor tail
current there, 17.9 uA. That is about 10% short of its 20 uA, because the tail
units see 0.17 V where the mirror diode sees 0.71 V, and it is not mended:
the extractor's gain there is still 5.37 (schematic blocks, commit 9f86711,
the note on the extractor's load model).

The design was also taken outside CI to the crossings of process, temperature,
supply and passives that the specification's ranges allow, and the link to 10
mismatch samples at ss_cold, all on the four drawn blocks. Every row was met
in all 55 cases (`make crossings` at commit dc38eac). They are recorded in
doc/crossings.md.

![The macro](doc/plots/macro.png)

The macro is 239.06 by 213.36 um (51,005 um²): the receiver (117.06 by
201.36 um) on the west, the logic top (100 by 100 um) on the east, and the
channel between them. Its pin table, with each pin's layer, edge and
position, is in the datasheet. `make macro-plot` draws the picture again,
and `make layout-plot` the receiver's and the leaves'.

![Drawn blocks](doc/plots/layout.png)

The four drawn blocks, side by side at one scale: the bias mirror (19.4 by
11.8 um), the level shifter (31.1 by 57.3 um, most of it the six 50 um
segments and the 15 by 15 um capacitor of its bias filter), the baseline
tracker (52.0 by 136.2 um, most of it the three 123.8 um resistor segments
and the 30 by 30 um capacitor) and the core (36.5 by 95.4 um). Every MiM
capacitor keeps its metal4 to a strip over the top-plate contacts, because
Magic counts metal4 over the plate as wiring that the device model already
holds. In the core, the lvt input pair is split into four fingers a side,
placed ABBA with a dummy at each end, its drain, source and clock tracks are
laid out alike for both sides, the load row has a dummy segment at each end,
a tap ring closes round the pair and its loads, and vbn reaches the tails on
a column between the pair's gates, clear of the restorer's output stage. The
matched nets' extracted capacitances, vbn's couplings among them, are in the
note on the core's wiring (doc/notes/core_wiring_match.rst). `make layout`
writes each block's GDS into build/, and `make layout-plot` draws the plot
again.

![Rail and decoded stream at ss_cold](doc/plots/link_ss_cold.png)

The link plot shows the rail at the macro's pin through the whole link run at
ss_cold, with the droop starting under the counted pattern, and 1 us of rx_data
against the sent half-symbols. It comes from a `signoff sim` of the link bench
with the four blocks extracted (`make plots` at commit 9928104, whose circuits
are those of 9f89179). `make plots` draws it and the wake-up plot of the
datasheet again, and `make curves` the error-rate curves (both need
matplotlib).

`signoff/pending`, which CI prints, lists what is not yet signed off, one row
a figure or a part, with its reason. A key of the form CONFIG:CHECK names a
sign-off check that still fails. A key with no colon names a part of the
specification that is not built and has no check yet. Today it is empty:
every row is met, and the address-match correlator that the specification
names as later work is built.

## Run times

`.ci/run` in a fresh clone at commit f8fbbab took 52 min 32 s in all on 8
cores, against 15 min 03 s at commit 2b4b940 before the macro was drawn, so
it is past the specification's aim of 30 minutes. The macro's
configuration (signoff/macro.toml) starts first and runs its three corners
of macro_wake on three cores beside the other configurations, and those
three runs set the wall time: 2384 s at tt, 2505 s at ss_cold and 2760 s at
ff_hot on the whole extraction (4027 devices). The wall times of the other
benches, read from the times of their files, were:

| Bench | Seconds a run | Runs |
|---|---|---|
| macro_wake | 2384 to 2760 | 3 corners, whole extraction |
| powerdown | 973 to 1034 | 3 corners |
| model | 725 | tt in CI, three corners in `make curves` |
| flow | 108 | one, no corner |
| link | 102 to 105 | 3 corners |
| frames | 76 to 87 | 3 corners |
| sequencer | 56 | one, no corner |
| listen | 41 | tt |
| wake | 31 to 37 | 3 corners |
| disturb | 29 to 37 | 3 corners |
| wake_drooped | 30 | ss_cold at 1.48 V |
| powerdown_entry | 23 to 26 | 3 corners |
| correlator | 24 | one, no corner |
| tracker | 22 to 23 | 3 corners |
| restorer | 4 | 3 corners and ss_cold at 1.48 V |
| offset | 2 or less | 30 mismatch samples at tt |
| level_shifter, extractor, bias_mirror, headroom | 1 or less | 3 corners (headroom: ss_cold at 1.48 V) |

Beside the macro's runs, the model bench and the three power-down runs are
the longest runs of `signoff run signoff/kea_rail.toml`. The power-down
bench runs the 258 routed kit cells of the logic top at transistor
level. The planted faults rerun their rows or their
block's LVS: the restorer, sequencer and correlator faults rerun the restorer,
sequencer and correlator benches, the tracker fault the tracker bench and the short-load fault the
core_gain bench on the extraction of their faulty layouts, and the three other
layout faults their configuration's LVS.

## Quick start

On a fresh machine with the kit in `$PDK_ROOT`, this builds the stimulus and the
logic and runs the receiver on the PRBS at tt, printing its figures:

```
make all && signoff sim signoff/kea_rail.toml link --corner tt
```

This runs the tests:

```
make test
```

`make macro` builds the macro's GDS and LEF (build/gds/kea_rail.gds and
build/lef/kea_rail.lef), with the four leaves, the receiver and the logic top
through the stock flow before it. `make macro-link` runs the link's whole
PRBS7 pattern on the macro's whole extraction at tt, outside CI, and prints
its half-symbol errors.
It has no result yet. Its one run, at commit ba4860d (started 01:09 UTC on
the machine's 8 cores, beside the CI run and with KLU), had not finished
the 14.75 us stimulus after 2 h 36 min and was stopped, so it gave no
figure. The target's time limit is 300 minutes. At the
rate the wake bench shows alone, about 8 minutes a simulated microsecond
after a 1 to 9 minute operating point, it needs about two hours on a quiet
machine.

`.ci/run` installs what the project uses, builds everything from source (the
drawn blocks and the macro too), runs the tests and then `signoff run` whole
on each configuration in signoff/: the receiver's benches with the logic in
d_cosim (kea_rail.toml), each drawn leaf (core.toml, bias_mirror.toml,
level_shifter.toml, baseline_tracker.toml), the receiver (receiver.toml) and
the whole macro (macro.toml), which runs beside the others because its three
corner runs are the longest. It prints its elapsed time.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with
read_slang, OpenROAD and the OpenROAD flow scripts in `$FLOW_HOME`, Python 3
with NumPy, pytest and gdstk (matplotlib for the plots), Magic, netgen and
KLayout, the SKY130 kit, and `signoff`, the sign-off tool. The last line of a `signoff run` is its verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one block a file, the layout core of extractor and restorer (core.spice), the receiver (receiver.spice) and the macro's top over the receiver and the routed logic top (kea_rail.spice) |
| layout/ | one gdstk script and one device-body list a drawn leaf, the receiver's and the top's scripts (receiver.py, kea_rail.py), the macro's LEF writer (macro_lef.py), the shared helpers (common.py, body.tcl) and the plot script |
| rtl/ | the logic top, the wake-up sequencer, the correlator and the clock gate |
| verilog/ | the macro's Verilog view for a chip's netlist |
| flow/ | the logic top's configuration and script for the stock OpenROAD flow, with its pin, supply-strap and abstract steps for the macro |
| tb/ | ngspice testbenches, the model bench's decks (tb/model) and the logic's SystemVerilog testbenches |
| kea_rail/ | the command frame, the stimulus writer for the PRBS7 and frames benches, the error and frame counters, the error model and its bench, and the sequencer bench's runner |
| tools/ | the sizing table generator (`make tables`), the kit-cell netlist writer for the routed logic top, the matched-net capacitance reader (`make core-match`, `make receiver-match`), the pin table writer and the plot scripts |
| doc/ | datasheet, design review, crossing runs, sizing tables, error-rate table and design notes |
| crossings/ | the configuration of the crossing runs, outside CI |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measuring code and the model, with their cases, and the planted faults |
