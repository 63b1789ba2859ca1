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

Every figure below comes from the schematic (no block is drawn yet). All were
made by the `signoff run signoff/kea_rail.toml` inside one `.ci/run` of commit
54f68c7, in a fresh clone on 2026-12-23, which ended SIGNOFF OPEN. That CI run
took 1 min 29 s in all on 8 cores (installs, build, 67 tests and the sign-off),
and CI prints its elapsed time as its last line. The worst corner is given for
each row.

| Row | Limit | Figure | Worst corner |
|---|---|---|---|
| Half-symbol errors, 127-bit PRBS7, droop and ripple | 0 | 0 | every corner |
| Rail edge to output delay, worst edge | ≤ 25 ns | 9.38 ns | ss_cold |
| Enable to first valid bit, droop from enable | ≤ 2 us | 1.57 us | every corner |
| Enable to first valid bit, rail already at 1.48 V | ≤ 2 us | 1.57 us | ss_cold |
| Active supply current | ≤ 90 uA | 51.3 uA | tt |
| Analog power-down current, reference gated | ≤ 200 nA | 114 nA | ff_hot |
| Analog power-down current, stretch goal | ≤ 30 nA (tt) | 0.60 nA | tt |
| Logic supply current in power-down, clock running | ≤ 200 nA | 4.9 nA | ss_cold |
| Threshold offset, three sigma of 30 samples | ≤ 20 mV | 8.6 mV | tt |
| Extractor tail margin at a 1.48 V rail | ≥ 0 mV | 95 mV | ss_cold |
| Baseline tracker time constant | 0.5 to 1 us | 0.55 to 0.84 us | ff_hot |
| Level shifter gain at 20 MHz | ≥ 0.9 | 0.947 | ff_hot |
| Extractor differential gain | ≥ 4 | 4.34 | ff_hot |
| Restorer gap, clock high | ≤ 10 mV | 2.5 mV | ss_cold |
| Restorer gap, clock low | ≥ 50 mV | 77 mV | ss_cold |
| Bias line in power-down | ≤ 10 mV | 0.46 mV | ff_hot |

The logic supply figure leaves out the sequencer, which runs in d_cosim and
draws no current in ngspice. Its own leakage needs the synthesised netlist.

![Rail and decoded stream at ss_cold](doc/plots/link_ss_cold.png)

The plot shows the rail at the macro's pin through the whole link run at
ss_cold, with the droop starting under the counted pattern, and 1 us of rx_data
against the sent half-symbols. It comes from the schematic, from a signoff run of
commit c9af73a. The macro has not changed since, and the benches changed only in
the bench clock's amplitude, which now follows the corner's supply. `make plots`
draws it again (it needs matplotlib).

The headroom bench also prints the level shifter load's VSG, 0.73 V at ss_cold
on a 1.48 V rail, and the tail current, 17.9 uA there.

Rows that are not built yet (the model, the sequencer's own bench and reset
test, the flow) and the parts still to come (the drawn core, the planted
faults, the crossing runs) are listed in `signoff/pending`, which CI prints.

## Run times

The sign-off's spec check took 75 s of wall time in the CI run above, with its
runs spread over 8 cores. Each run's own wall time, read from its log files,
was:

| Bench | Seconds a run | Runs |
|---|---|---|
| link | 65 to 75 | 3 corners |
| wake | 22 to 28 | 3 corners |
| wake_drooped | 26 | ss_cold at 1.48 V |
| tracker | 19 to 22 | 3 corners |
| powerdown | 5 to 6 | 3 corners |
| offset | 1 to 2 | 30 mismatch samples at tt |
| restorer, level_shifter, extractor, bias_mirror, headroom | 2 or less | 3 corners (headroom: ss_cold at 1.48 V) |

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

`.ci/run` installs what the project uses, builds everything from source, runs
the tests and then `signoff run signoff/kea_rail.toml` whole.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Python 3 with
NumPy and pytest, the SKY130 kit, and `signoff`, the sign-off tool. The last
line of a `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the macro top (kea_rail.spice) |
| rtl/ | the wake-up sequencer |
| tb/ | ngspice testbenches |
| kea_rail/ | the PRBS7 stimulus writer and the error counter |
| tools/ | the sizing table generator (`make tables`) |
| doc/ | design review, sizing tables and design notes |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the error counter and stimulus, with their cases |
