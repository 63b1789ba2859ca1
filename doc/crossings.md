# Crossing runs

The locked corners pair the slow process with cold and the fast process with
heat, each with its passives on the same side and its own supply. The
specification's ranges also allow the crossings between them. At ff and 85 C a
fixed bias gives the least gm, so the extractor has the least gain and the
restorer's latch is weakest, and a 1.7 V or 1.48 V rail takes supply away from
both. At ss, 85 C and 1.48 V the slow devices have the least overdrive on the
lowest rail, and the passives can sit on the other side from the
transistors. These runs take each
block's shortest bench, and the link, to those crossings once, outside CI.
Every bench simulates the four drawn analog blocks from their extractions,
except the extractor, restorer and headroom benches, which include the
extractor's and restorer's schematics themselves, as they do in the sign-off.

## Crossings

| Case | Process | Rail | Temperature | res and cap | Benches |
|---|---|---|---|---|---|
| ff_hot_low_1v7 | ff | 1.7 V | 85 C | low | every block bench, link |
| ff_hot_low_1v48 | ff | 1.48 V | 85 C | low | every block bench |
| ss_hot_1v48 | ss | 1.48 V | 85 C | high | every block bench |
| ss_hot_1v7 | ss | 1.7 V | 85 C | high | link |
| ss_cold_passives_low_1v7 | ss | 1.7 V | -40 C | low | every block bench, link |
| ff_hot_passives_high_1v9 | ff | 1.9 V | 85 C | high | every block bench, link |
| ss_cold_mismatch | ss | 1.7 V | -40 C | high | link, nominal and 10 mismatch samples |

The block benches are bias_mirror, level_shifter, extractor, restorer,
tracker, headroom, disturb, powerdown, powerdown_entry and wake. The link starts at the crossing's rail
and its own 0.22 V droop takes it down to 1.48 V, so it runs at 1.7 V where the
block benches run at 1.48 V. A link starting at 1.48 V would lie outside the
1.7 to 1.9 V supply range.

## Running the crossings

Build the stimulus and the sequencer first, then start the runs:

```
make all
make crossings
```

`make crossings` is not part of `all` and not part of CI. It builds the core's
layout, then runs 55 cases with `signoff sim`, on 4 cores unless you set
`CROSSINGS_JOBS`, and takes about 13 minutes on 5 cores. Each case prints a line when it starts,
then the lines that signoff printed, then its end and the count of cases done.
The mismatch case runs last, alone, on all the cores it is given.

Each case leaves its folder `build/crossings/CASE/BENCH`, with `spec/table.md`,
`spec/values.csv` and every run's deck and log, and beside it `BENCH.log` (what
signoff printed) and `BENCH.cmd` (the exact command). A case fails when `signoff
sim` exits with an error, which it does for a missed row and for a row that it
could not judge. The other cases still run, and the target then lists the
failed cases and exits with an error.

The target writes the commit into `build/crossings/commit`, and fails if the
commit or the files under spice/, tb/, signoff/ and the other inputs change
during the run, because the cases would then mix two designs. On a work tree
that other designers are changing, run it in a clean clone.

The configuration crossings/kea_rail.toml includes the project's sign-off
configuration, adds the four crossing corners and the mismatch row
errors_mismatch, and is never run by CI. `signoff validate` reads it as valid,
and `signoff lock` still passes. Every case passes these options to `signoff
sim`:

| Option | Reason |
|---|---|
| `--corner` | the crossing, in place of each row's corners |
| `--at vdd=` | the crossing's rail for every row, including rows that carry their own 1.48 V |
| `--samples 0` | leaves the mismatch row out of the single runs (the mismatch case gives `--samples 10`) |

Because `--at` sets the rail for every row, a row at the corner supply and its
twin at 1.48 V (ls_gain_20mhz_low, decide_gap_low_mv, hold_gap_low_mv) give the
same figure in a case. The tables show it once.

## Results

These figures come from `make crossings CROSSINGS_JOBS=5` in a clean clone at
commit dc38eac, with no uncommitted change under the simulated folders. All
55 cases met every row. The tracker's own configuration also judges the two
passive crossings, ss_cold_passives_low and ff_hot_passives_high, as rows of
its own at every CI run.

### Block benches

| Row | Limit | ff_hot_low_1v7 | ff_hot_low_1v48 | ss_hot_1v48 | ss_cold_passives_low_1v7 | ff_hot_passives_high_1v9 |
|---|---|---|---|---|---|---|
| Level shifter gain at 20 MHz | at least 0.9 | 0.949 | 0.948 | 0.954 | 0.956 | 0.956 |
| Extractor gain at 100 kHz | at least 4 | 4.54 | 4.34 | 5.04 | 4.49 | 6.19 |
| Restorer gap, clock high | at most 10 mV | 1.65 | 1.71 | 2.22 | 1.98 | 1.59 |
| Restorer gap, clock low | at least 50 mV | 80.0 | 78.4 | 111 | 87.2 | 81.4 |
| Extractor tail margin | at least 0 mV | 663 | 477 | 295 | 278 | 834 |
| Tracker time constant | 0.5 to 1 us | 0.589 | 0.590 | 0.917 | 0.518 | 0.975 |
| ls_out disturbance, clock running | at most 2 mV | 0.123 | 0.114 | 0.094 | 0.091 | 0.142 |
| Analog power-down current | at most 200 nA | 150 | 128 | 2.49 | 0.063 | 175 |
| Analog current 1 to 2 us after entering power-down | at most 200 nA | 151 | 130 | 4.09 | 0.98 | 176 |
| Logic supply in power-down, clock running | at most 200 nA | 0.50 | 3.84 | -0.36 | 4.89 | 0.74 |
| Sequencer leakage, clock stopped | reported | 2.67 | 2.09 | 0.24 | 0.37 | 3.45 |
| Bias line in power-down | at most 10 mV | 0.470 | 0.498 | 0.0180 | 0.00007 | 0.462 |
| Enable to first valid bit | at most 2 us, and 1 us for the sequence's own row | 0.922 | 0.922 | 0.922 | 0.922 | 0.922 |

The power-down stretch goal (30 nA) binds at tt alone, so its misses at the ff
crossings gate nothing. The logic supply figure at ss_hot_1v48 is below zero
because the meter averages the charge of the clock's edges, which nearly
cancels there.

The analog power-down current is highest at ff, 85 C and 1.9 V, the process,
temperature and rail of the locked ff_hot corner (which runs low passives), and
of the ff_hot_passives_high_1v9 crossing, and keeps 13% of margin there. Most of
it is the leakage of the restorer's output mirrors, whose gates and drains are
clamped to opposite rails in power-down. The entry figure is the same floor
plus at most 1.3 nA, because the level shifter's clamp and the tracker's
precharge switch hold ls_out and the baseline at the rail.

### Link

| Row | Limit | ff_hot_low_1v7 | ss_hot_1v7 | ss_cold_passives_low_1v7 | ff_hot_passives_high_1v9 |
|---|---|---|---|---|---|
| Half-symbol errors | 0 | 0 | 0 | 0 | 0 |
| Rail edge to output delay | at most 25 ns | 11.07 | 13.53 | 14.48 | 10.84 |
| Active supply current | at most 90 uA (tt) | 48.1 | 45.2 | 41.8 | 50.5 |

The active current row binds at tt alone and is shown for reference.

### Link under mismatch

The link ran at ss_cold once without mismatch and once for each of 10
fixed-seed mismatch samples (signoff's own draw, with no `--seed`). Only the
errors have a mismatch row. The delay and current spreads are read from the
samples' own logs.

| Figure | Limit | Without mismatch | 10 samples |
|---|---|---|---|
| Half-symbol errors | 0 | 0 | 0 in every sample |
| Rail edge to output delay | at most 25 ns | 14.64 ns | 13.53 to 16.60 ns |
| Active supply current | at most 90 uA (tt) | 41.8 uA | 36.9 to 46.9 uA |

## Failures found and mended

The first run of the crossings, at commit 29bd3e6 on the schematic, missed
three rows, and the drawn tracker later missed twice. Each was mended at its
cause before the run above. The figures of the last column are those of
their time, and the tables above give today's.

| Case | Row | Figure then | Cause | Fix | Figure now |
|---|---|---|---|---|---|
| ff_hot_low_1v48, extractor | extractor_gain | 3.98 against at least 4 | fixed bias at 85 C, low load resistors, and 5% less tail current on 1.48 V | load resistors 22.5 um to 23.7 um | 4.18 |
| ss_cold_passives_low_1v7, tracker | tau_us | 0.499 us against at least 0.5 us | res_high_po is 14% lower at -40 C than at 85 C, against the 3% of the sizing | tracker segments 122 um to 125 um | 0.513 us |
| ss_hot_1v48, bias_mirror | vbn_off_mv | 0.0173 mV, not judged | signoff takes the small value for a missing unit prefix | the bench lists vbn_off_mv in as_printed | 0.0173 mV, met |
| ff_hot_passives_high_1v9, tracker (drawn) | tau_us | 1.017 us against at most 1 us | the extraction added about 99 fF to the baseline | segments 125 um to 119 um | 0.970 us |
| ss_cold_passives_low_1v7, tracker (drawn) | tau_passives_low_us | 0.495 us against at least 0.5 us, once the plate's metal4 was kept to its contact strip | 79 fF of the 99 fF was metal4 over the MiM plate, which the model already holds | segments 119 um to 123.8 um | 0.515 us in the tracker's configuration |

Each has a design note. An earlier drawing of the core, before its output node
was shortened and its output mirrors doubled, gave one error and a 24 ns delay
at ss_cold, and three of the ten mismatch samples failed. That drawing was never
committed, and the figures above replace it.

## Not run

- The core configuration's own benches (core, core_gap and core_gain) were
  not taken to the crossings. The core's figures at the crossings come from
  the macro benches above.
- The wake_drooped and offset benches, and the level shifter's own
  isolation and clamp benches.
- The link from a 1.48 V start, which lies outside the supply range, and the
  block benches at ss and 85 C on 1.7 V.
- Resistors and capacitors on opposite sides. The sign-off tool sets res and
  cap together for sky130.
- Mismatch anywhere but the link at ss_cold.
