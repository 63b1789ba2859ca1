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
held. A bias mirror feeds every block from an outside 5 uA reference, and a
SystemVerilog sequencer brings the chain up in a fixed number of clock cycles.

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
 iref ┘         └ bias_en                     clk ─► AND ─┴─► clk_seq ─► sequencer
                                         enable ─┘
```

The sequencer (rtl/sequencer.sv) runs in ngspice through d_cosim, so each
transistor bench joins it to the macro in its own deck. Every control line
from it passes a kit buffer inside the macro before it reaches an analog block.

## Results

The datasheet (doc/datasheet.md) gives every figure at the three corners, with
the pins, the operating conditions, the wake-up sequence and the error-rate
curves. The extractor and restorer are drawn as one layout core, and every
macro bench (link, wake, wake_drooped, powerdown, offset, tracker, disturb and
model) simulates that core from its extracted netlist, with the other blocks as
schematics. The block benches (bias_mirror, level_shifter, extractor, restorer
and headroom) carry their own schematics, so their figures are schematic ones.
The figures below come from `signoff sim` of each bench at commit ab72fee, and
the model, sequencer and flow benches' from `make curves` and `signoff sim` at
commit 4281e22, which has the same circuits. `.ci/run` in a fresh clone made
them again. The worst corner is given for each row.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| Half-symbol errors, 127-bit PRBS7, droop and ripple | 0 | 0 | every corner | extracted core |
| Rail edge to output delay, worst edge | ≤ 25 ns | 13.85 ns | ss_cold | extracted core |
| Enable to first valid bit, droop from enable | ≤ 2 us | 1.572 us | every corner | extracted core |
| Enable to first valid bit, rail already at 1.48 V | ≤ 2 us | 1.572 us | ss_cold | extracted core |
| Active supply current, analog pin | ≤ 90 uA | 46.5 uA | tt | extracted core |
| Analog power-down current, reference gated | ≤ 200 nA | 174.5 nA | ff_hot | extracted core |
| Analog power-down current, stretch goal | ≤ 30 nA (tt) | 1.11 nA | tt | extracted core |
| Logic supply current in power-down, clock running | ≤ 200 nA | 4.89 nA | ss_cold | extracted core |
| Sequencer leakage, clock stopped, reported | none | 0.52 nA (tt), 3.98 nA (ff_hot) | | synthesised kit cells |
| Threshold offset, three sigma of 30 samples | ≤ 20 mV | 7.61 mV | tt | extracted core |
| Model against transistors, smallest decodable step | ≤ 15% (tt) | 8.74% | tt | model and extracted core |
| Smallest decodable step, stretch goal | ≤ 75 mV (tt) | 52.73 mV | tt | extracted core |
| ls_out less baseline, clock disturbance peak to peak | ≤ 2 mV | 0.169 mV | ff_hot | extracted core |
| Baseline tracker time constant | 0.5 to 1 us | 0.582 to 0.856 us | ff_hot | extracted core |
| Extractor tail margin at a 1.48 V rail | ≥ 0 mV | 94.8 mV | ss_cold | schematic |
| Level shifter gain at 20 MHz, every block on vbn | ≥ 0.9 | 0.942 | ff_hot | schematic |
| Level shifter gain at 20 MHz, 1.48 V rail | ≥ 0.9 | 0.949 | ss_cold | schematic |
| Extractor differential gain | ≥ 4 | 4.55 | ff_hot | schematic |
| Restorer gap, clock high | ≤ 10 mV | 1.98 mV | ss_cold | schematic |
| Restorer gap, clock high, 1.48 V rail | ≤ 10 mV | 3.08 mV | ss_cold | schematic |
| Restorer gap, clock low | ≥ 50 mV | 81.2 mV | ff_hot | schematic |
| Restorer gap, clock low, 1.48 V rail | ≥ 50 mV | 85.2 mV | ss_cold | schematic |
| Bias line in power-down | ≤ 10 mV | 0.46 mV | ff_hot | schematic |
| Sequencer self-checking testbench, failed checks | 0 | 0 of 720,984 | | RTL in Icarus |
| Sequencer outputs unknown after reset | 0 | 0 | | RTL in Icarus |
| Sequencer worst slack, slow corner, 5% derate | ≥ 0 ns | 1.004 ns (hold) | | stock flow, routed |
| Sequencer worst slack, fast corner, 5% derate | ≥ 0 ns | 0.159 ns (hold) | | stock flow, routed |
| Sequencer routing violations | 0 | 0 | | stock flow, routed |

The core configuration judges the drawn core alone. It is clean in Magic's and
KLayout's DRC and matches the schematic in netgen LVS, and its rows are met on
the extracted netlist. The core's gaps are taken at its own inputs, where the
restorer's limits are referred through the extractor's gain (10 mV over at most
6, and 50 mV over at least 4).

| Row | Limit | Figure | Worst corner |
|---|---|---|---|
| Extractor input step to core output | ≤ 25 ns | 9.68 ns | ss_cold |
| Core gap, clock high | ≤ 1.67 mV | 0.83 mV | ss_cold |
| Core gap, clock high, 1.48 V rail | ≤ 1.67 mV | 1.25 mV | ss_cold |
| Core gap, clock low | ≥ 12.5 mV | 15.9 mV | ss_cold |
| Core gap, clock low, 1.48 V rail | ≥ 12.5 mV | 16.9 mV | ss_cold |

The active current is that of the analog pin (vdd) alone. Beside it, at tt,
the logic pin (vccd) draws 1.5 uA and the bench's 5 uA reference 10.4 uA from
the rail, both printed by the link bench. The logic figures of the macro
benches leave out the sequencer, which runs in d_cosim and draws no current in
ngspice. Its leakage comes from the power-down bench, which runs the sequencer
synthesised to 35 kit cells (`make synth`) on a meter of its own with its clock
stopped. Most of its 0.52 nA at tt is ngspice's gmin across the cells'
junctions (0.17 nA with gmin at 1e-15 S instead of 1e-12 S).

The model bench bisects the smallest rail step that the macro decodes with no
error, on 31 bits of the PRBS7 stream with the link's droop slope and ripple, to
within 2 mV, and evaluates kea_rail/model.py for the same nominal die with no
offset or noise term. It takes the model's parameters from its own block runs
at the corner: the level shifter's gain, the tracker's time constant, the
extractor's gain and pole, the decide path to the restorer's load nodes, the
core's gaps and delay, the clock disturbance and the .noise estimate. At tt the
transistors decode down to 52.73 mV and the model gives 57.34 mV, 8.74% apart.
`make curves` runs it at the three corners with a 30-sample mismatch run and
draws the datasheet's error-rate curves, which are model figures.

The level shifter puts ls_out at 0.57 of the rail at ss_cold, 0.70 at tt and
0.81 at ff_hot, and at 0.51 of a 1.48 V rail at ss_cold. The headroom bench
prints the load's VSG, 0.73 V at ss_cold on 1.48 V, and the extractor tail
current there, 17.9 uA. That is 9% short of its 20 uA, because the tail units
see 0.17 V where the mirror diode sees 0.71 V, and it is not mended: the
extractor's gain there is still 5.17 (schematic).

The design was also taken outside CI to the crossings of process, temperature,
supply and passives that the specification's ranges allow, and the link to 10
mismatch samples at ss_cold on the extracted core. Every row was met there. The
runs are recorded in doc/crossings.md.

![Layout core](doc/plots/core_layout.png)

The layout core is 36.5 um by 91.4 um. The lvt input pair is split into four
fingers a side, placed ABBA with a dummy at each end, and the load resistors
are interleaved. The restorer's cross-coupled pairs are mirrored about the
core's axis, and the clock runs in the top channel, away from vbn. `make
layout` writes the GDS into build/, and `make layout-plot` draws the plot again.

![Rail and decoded stream at ss_cold](doc/plots/link_ss_cold.png)

The link plot shows the rail at the macro's pin through the whole link run at
ss_cold, with the droop starting under the counted pattern, and 1 us of rx_data
against the sent half-symbols. It comes from the extracted core, from a
`signoff sim` of the link bench at commit 4281e22. `make plots` draws it and
the wake-up plot of the datasheet again, and `make curves` the error-rate
curves (both need matplotlib).

`signoff/pending`, which CI prints, lists what is not yet signed off.

## Run times

The bench runs behind the figures above were made by `signoff sim` with up to
ten runs at once on 8 cores, so each took longer than it would alone. Their
wall times, read from the times of their files, were:

| Bench | Seconds a run | Runs |
|---|---|---|
| model | 206 to 214 (233 alone) | tt in CI, three corners in `make curves` |
| link | 94 to 95 | 3 corners |
| flow | 64 | one, no corner |
| disturb | 32 to 43 | 3 corners |
| wake | 34 to 36 | 3 corners |
| powerdown | 22 to 29 | 3 corners |
| tracker | 24 to 25 | 3 corners |
| wake_drooped | 19 | ss_cold at 1.48 V |
| sequencer | 11 | one, no corner |
| core, core_gap (core configuration) | 4 to 9 | 3 corners and ss_cold at 1.48 V |
| restorer | 3 to 6 | 3 corners and ss_cold at 1.48 V |
| offset | 2 to 3 | 30 mismatch samples at tt |
| level_shifter, extractor, bias_mirror, headroom | 1 or less | 3 corners (headroom: ss_cold at 1.48 V) |

The model bench is the longest serial run of `signoff run`, so it sets the
least wall time of the sign-off. The planted faults rerun their rows: the
tracker, restorer and sequencer faults rerun the tracker, restorer and
sequencer benches, and the layout fault the core configuration's LVS.

## Quick start

On a fresh machine with the kit in `$PDK_ROOT`, this builds the stimulus and the
sequencer and runs the receiver on the PRBS at tt, printing its figures:

```
make all && signoff sim signoff/kea_rail.toml link --corner tt
```

This runs the tests:

```
make test
```

`.ci/run` installs what the project uses, builds everything from source (the
layout core too), runs the tests and then `signoff run` whole on each
configuration in signoff/, the macro (kea_rail.toml) and the drawn core
(core.toml).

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
| spice/ | one block a file, the layout core (core.spice) and the macro top (kea_rail.spice) |
| layout/ | the layout core's gdstk script, its device bodies and its plot |
| rtl/ | the wake-up sequencer |
| flow/ | the sequencer's configuration and script for the stock OpenROAD flow |
| tb/ | ngspice testbenches, the model bench's decks (tb/model) and the sequencer's SystemVerilog testbenches |
| kea_rail/ | the PRBS7 stimulus writer, the error counter, the error model and its bench, and the sequencer bench's runner |
| tools/ | the sizing table generator (`make tables`), the kit-cell netlist writer and the plot scripts |
| doc/ | datasheet, design review, crossing runs, sizing tables, error-rate table and design notes |
| crossings/ | the configuration of the crossing runs, outside CI |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measuring code and the model, with their cases, and the planted faults |
