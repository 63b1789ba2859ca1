#!/usr/bin/env python3
# Sizing tables from the kit's MOSFETs

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

DEVICES = {
    "nfet_01v8_lvt": "n",
    "nfet_01v8": "n",
    "pfet_01v8": "p",
    "pfet_01v8_lvt": "p",
}

# name: (kit corner, supply in V, temperature in C)
CORNERS = {
    "tt": ("tt", 1.8, 27.0),
    "ss_cold": ("ss", 1.7, -40.0),
    "ff_hot": ("ff", 1.9, 85.0),
}

LENGTHS = [0.15, 0.35, 0.5, 1.0, 2.0, 4.0]
WIDTH = 5.0
DIFFUSION = 0.29
VGS_START = 0.2
VGS_STEP = 0.025
PROBES = ["id", "gm", "gds", "vdsat", "vth", "cgg", "cgso", "cgdo", "cgbo"]
COLUMNS = ["L_um", "VGS_V", "ID_W_uA_per_um", "gm_ID_per_V", "gm_gds",
           "VDSsat_V", "Cgg_gm_ns", "Vth_V"]
READING_LENGTHS = [0.5, 1.0]
READING_GMID = [10.0, 15.0, 20.0]
RUN_TIMEOUT = 600
GATE_TOLERANCE = 0.02
SIZE_LIMIT = 300_000

GENERATOR = "tools/tables.py"


def fail(message):
    print(f"tables: FAIL: {message}", file=sys.stderr)
    sys.exit(1)


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    library = combined / "sky130.lib.spice"
    models = combined / "continuous" / "models_fet.spice"
    for path in (library, models):
        if not path.is_file():
            fail(f"kit file not found: {path}")
    return library, models


def model_bins(models_text, device):
    """Return (lmin, lmax, wmin, wmax) in um for every bin of the device."""
    subckt = re.search(
        rf"^\.subckt\s+sky130_fd_pr__{device}\s.*?^M\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)",
        models_text, re.M | re.S | re.I)
    if not subckt:
        fail(f"no subcircuit for {device} in the kit's FET models")
    base = subckt.group(1)

    bins = []
    pattern = rf"^\.model\s+{re.escape(base)}\.\d+\s+[np]mos\b(.*?)(?=^[^+*\s])"
    for match in re.finditer(pattern, models_text, re.M | re.S | re.I):
        body = match.group(1)
        limits = []
        for name in ("lmin", "lmax", "wmin", "wmax"):
            value = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", body)
            if not value:
                fail(f"bin of {base} without {name}")
            limits.append(float(value.group(1)) * 1e6)
        bins.append(tuple(limits))
    if not bins:
        fail(f"no model bins found for {base}")
    return base, bins


def available_lengths(bins):
    tolerance = 1e-6
    usable = []
    for length in LENGTHS:
        for lmin, lmax, wmin, wmax in bins:
            if (lmin - tolerance <= length <= lmax + tolerance
                    and wmin - tolerance <= WIDTH <= wmax + tolerance):
                usable.append(length)
                break
    return usable


def probe(device, index, name):
    return f"@m.xm{index}.msky130_fd_pr__{device}[{name}]"


def write_deck(path, library, device, corner, lengths):
    process, vdd, temperature = CORNERS[corner]
    area = DIFFUSION * WIDTH
    perimeter = 2 * (WIDTH + DIFFUSION)
    vectors = [probe(device, i, p) for i in range(len(lengths)) for p in PROBES]

    # PMOS sources are reversed so the sweep value reads as VSG and VSD
    if DEVICES[device] == "n":
        sources = [f"vd d 0 {vdd / 2:g}", f"vg g 0 dc {vdd / 2:g} ac 1"]
    else:
        sources = [f"vd 0 d {vdd / 2:g}", f"vg 0 g dc {vdd / 2:g} ac 1"]
    gate_sum = " + ".join(probe(device, i, p) for i in range(len(lengths))
                          for p in ("cgg", "cgso", "cgdo", "cgbo"))

    lines = [f"* {device} sweep at {corner}",
             f".lib {library} {process}",
             f".temp {temperature:g}",
             *sources]
    for i, length in enumerate(lengths):
        lines.append(f"xm{i} d g 0 0 sky130_fd_pr__{device} l={length:g} w={WIDTH:g} "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    lines += [".save i(vg) " + " ".join(vectors),
              f".dc vg {VGS_START:g} {vdd:g} {VGS_STEP:g}",
              ".control",
              "set num_threads=1",
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "wrdata sweep.txt " + " ".join(vectors),
              "op",
              f"let gate_op = {gate_sum}",
              'echo "gate_capacitance_op $&gate_op"',
              "ac lin 1 1e6 1e6",
              "let gate_ac = abs(imag(i(vg)))/(2*pi*1e6)",
              'echo "gate_capacitance_ac $&gate_ac"',
              "quit",
              ".endc",
              ".end"]
    path.write_text("\n".join(lines) + "\n")
    return vectors


def run_sweep(ngspice, work, library, device, corner, lengths):
    folder = work / f"{device}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = folder / "sweep.spice"
    result = folder / "sweep.txt"
    log = folder / "sweep.log"
    if result.exists():
        result.unlink()
    vectors = write_deck(deck, library, device, corner, lengths)

    start = time.monotonic()
    try:
        with open(log, "w") as handle:
            status = subprocess.run([ngspice, "-b", deck.name], cwd=folder,
                                    stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=RUN_TIMEOUT).returncode
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{device} {corner}: ngspice timed out after {RUN_TIMEOUT} s")
    elapsed = time.monotonic() - start

    text = log.read_text(errors="replace")
    if status != 0:
        raise RuntimeError(f"{device} {corner}: ngspice exit status {status}, see {log}")
    for line in text.splitlines():
        if re.search(r"\berror\b|could not find|unknown", line, re.I):
            raise RuntimeError(f"{device} {corner}: ngspice reported '{line.strip()}'")
    if not result.is_file():
        raise RuntimeError(f"{device} {corner}: no sweep output in {folder}")

    # Compare the probed gate capacitance with the AC gate current
    found = dict(re.findall(r"^gate_capacitance_(op|ac) (\S+)$", text, re.M))
    if set(found) != {"op", "ac"}:
        raise RuntimeError(f"{device} {corner}: gate capacitance check missing from {log}")
    probed, measured = float(found["op"]), float(found["ac"])
    if abs(probed - measured) > GATE_TOLERANCE * measured:
        raise RuntimeError(f"{device} {corner}: probed Cgg {probed:.4g} F, "
                           f"AC gate current gives {measured:.4g} F")
    deviation = probed / measured - 1
    return parse_sweep(result, vectors, corner, device), elapsed, deviation


def parse_sweep(path, vectors, corner, device):
    lines = path.read_text().splitlines()
    if not lines:
        raise RuntimeError(f"{device} {corner}: empty sweep output")
    header = lines[0].split()
    if header[1:] != vectors:
        raise RuntimeError(f"{device} {corner}: unexpected columns in {path}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RuntimeError(f"{path}:{number}: unparsed line '{line}'")
        if len(values) != len(header):
            raise RuntimeError(f"{path}:{number}: {len(values)} fields, expected {len(header)}")
        rows.append(values)
    data = np.array(rows)

    # Check the sweep grid against the requested one
    vdd = CORNERS[corner][1]
    expected = VGS_START + VGS_STEP * np.arange(round((vdd - VGS_START) / VGS_STEP) + 1)
    if data.shape[0] != expected.size or np.max(np.abs(data[:, 0] - expected)) > 1e-6:
        raise RuntimeError(f"{device} {corner}: sweep has {data.shape[0]} points, "
                           f"expected {expected.size} from {VGS_START} to {vdd} V")
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{device} {corner}: non-finite values in {path}")
    return data


def derive(data, device, corner, lengths):
    """Return one table per length, columns as in COLUMNS."""
    temperature = CORNERS[corner][2]
    thermal_voltage = 8.617333e-5 * (temperature + 273.15)
    vgs = data[:, 0]
    tables = {}
    for i, length in enumerate(lengths):
        block = data[:, 1 + i * len(PROBES): 1 + (i + 1) * len(PROBES)]
        values = dict(zip(PROBES, block.T))
        current = np.abs(values["id"])
        gm = values["gm"]
        gate_capacitance = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]

        # Reject results that no MOSFET can give
        label = f"{device} {corner} L={length:g}"
        if np.any(current <= 0) or np.any(np.diff(current) <= 0):
            raise RuntimeError(f"{label}: drain current not rising with VGS")
        if np.any(gm <= 0) or np.any(values["gds"] <= 0) or np.any(gate_capacitance <= 0):
            raise RuntimeError(f"{label}: non-positive gm, gds or Cgg")
        if np.max(gm / current) > 1.0 / thermal_voltage:
            raise RuntimeError(f"{label}: gm/ID above 1/UT")

        tables[length] = np.column_stack([
            np.full_like(vgs, length),
            vgs,
            current / WIDTH * 1e6,
            gm / current,
            gm / values["gds"],
            np.abs(values["vdsat"]),
            gate_capacitance / gm * 1e9,
            np.abs(values["vth"]),
        ])
    return tables


def write_csv(path, device, corner, lengths, skipped, tables):
    process, vdd, temperature = CORNERS[corner]
    polarity = DEVICES[device]
    lines = [f"# Generated by {GENERATOR} with ngspice. Do not edit.",
             f"# sky130_fd_pr__{device}, corner {corner} (process {process}, "
             f"{vdd:g} V, {temperature:g} C), W = {WIDTH:g} um, VDS = {vdd / 2:g} V, "
             "source and body at ground"]
    if polarity == "p":
        lines.append("# PMOS values are magnitudes (VGS is VSG, VDS is VSD)")
    if skipped:
        lines.append("# L = " + ", ".join(f"{s:g}" for s in skipped)
                     + " um omitted, the kit has no model bin for it")
    lines.append(",".join(COLUMNS))
    for length in lengths:
        for row in tables[length]:
            lines.append(",".join(f"{value:.4g}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def reading_point(table, target):
    """VGS and ID/W where gm/ID falls through target, or None."""
    vgs, density, gm_id = table[:, 1], table[:, 2], table[:, 3]
    peak = int(np.argmax(gm_id))
    for k in range(peak, len(vgs) - 1):
        if gm_id[k] >= target > gm_id[k + 1]:
            fraction = (gm_id[k] - target) / (gm_id[k] - gm_id[k + 1])
            point = vgs[k] + fraction * (vgs[k + 1] - vgs[k])
            log_density = np.log(density[k]) + fraction * (np.log(density[k + 1]) - np.log(density[k]))
            return point, float(np.exp(log_density))
    return None


def nearest(lengths, wanted):
    return min(lengths, key=lambda length: abs(length - wanted))


def write_readme(path, results, lengths_of, skipped_of):
    lines = [f"<!-- Generated by {GENERATOR}; edit the text there. -->",
             "# Sizing tables",
             "",
             "The kea-rail circuits are sized from these gm/ID and delay tables. Each "
             "table is a DC sweep in ngspice of one kit device at one corner, with the "
             "operating-point values taken from the device model. You pick the gm/ID "
             "that a stage needs, read off ID/W, VGS and the delay at the chosen length, "
             f"and scale the width from the current. The device is {WIDTH:g} um wide, with "
             f"ad = as = {DIFFUSION:g}·W um² and pd = ps = 2·(W + {DIFFUSION:g}) um. "
             "Source and body are grounded and the drain is held at VDD/2. VGS runs from "
             f"{VGS_START:g} V to VDD in {VGS_STEP * 1000:g} mV steps.",
             "",
             "| Corner | Process | VDD (V) | Temperature (C) |",
             "|---|---|---|---|"]
    for corner, (process, vdd, temperature) in CORNERS.items():
        lines.append(f"| {corner} | {process} | {vdd:g} | {temperature:g} |")

    lines += ["",
              "Each file is named after the device and corner (for example "
              "`nfet_01v8_lvt_tt.csv`) and holds one block of rows per length.",
              "",
              "| Column | Unit | Meaning |",
              "|---|---|---|",
              "| L_um | um | drawn length |",
              "| VGS_V | V | gate-source voltage |",
              "| ID_W_uA_per_um | uA/um | drain current density |",
              "| gm_ID_per_V | 1/V | transconductance efficiency |",
              "| gm_gds | | intrinsic gain |",
              "| VDSsat_V | V | the model's vdsat |",
              "| Cgg_gm_ns | ns | intrinsic delay |",
              "| Vth_V | V | the model's vth at the sweep's VDS |",
              "",
              "Cgg is the total gate capacitance, which is the model's intrinsic cgg "
              "plus the overlap terms cgso, cgdo and cgbo, because the model's cgg alone "
              "leaves out the overlap. Each run checks the sum against the gate current "
              "of a 1 MHz AC analysis "
              f"at VGS = VDD/2 and stops if they differ by more than {GATE_TOLERANCE:.0%}.",
              "",
              "PMOS tables are mirrored, so VGS, VDS,sat and Vth are given as magnitudes. "
              "Values are rounded to 4 significant figures."]

    missing = [(device, skipped_of[device]) for device in DEVICES if skipped_of[device]]
    for device, skipped in missing:
        lengths = ", ".join(f"{s:g}" for s in skipped)
        lines.append("")
        lines.append(f"The {device} tables have no rows at L = {lengths} um, because the "
                     "kit has no model bin for that length.")

    lines += ["",
              "## Regenerating",
              "",
              "You regenerate the tables with `make tables` from the top of the work tree. "
              "It needs ngspice, Python with numpy and the sky130A kit under `$PDK_ROOT`, "
              "and takes under a minute. "
              "The script runs one ngspice job per device and corner, two at a time, and "
              "stops with an error if a run fails, a length has no model, or a result is "
              "out of the physical range.",
              "",
              "## Reading points",
              "",
              "VGS and ID/W where gm/ID reaches 10, 15 and 20 /V, interpolated between "
              "sweep points. A dash marks a value outside the sweep.",
              "",
              "| Device | Corner | L (um) | VGS @ 10 (V) | ID/W @ 10 (uA/um) "
              "| VGS @ 15 (V) | ID/W @ 15 (uA/um) | VGS @ 20 (V) | ID/W @ 20 (uA/um) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for device in DEVICES:
        for corner in ("tt", "ss_cold"):
            for wanted in READING_LENGTHS:
                length = nearest(lengths_of[device], wanted)
                cells = []
                for target in READING_GMID:
                    point = reading_point(results[device, corner][length], target)
                    cells += ["–", "–"] if point is None else [f"{point[0]:.3f}", f"{point[1]:.3g}"]
                lines.append(f"| {device} | {corner} | {length:g} | " + " | ".join(cells) + " |")

    lines += ["",
              "Note that the pfet_01v8 model has a shoulder in gm/ID just below threshold "
              "(near 17 /V at tt), so its gm/ID = 20 point at tt lies deep in weak "
              "inversion.",
              "",
              "|Vth| at L = 1 um with the drain at VDD/2:",
              "",
              "| Device | " + " | ".join(f"{corner} (V)" for corner in CORNERS) + " |",
              "|---|" + "---|" * len(CORNERS)]
    for device in DEVICES:
        length = nearest(lengths_of[device], 1.0)
        cells = []
        for corner in CORNERS:
            table = results[device, corner][length]
            row = int(np.argmin(np.abs(table[:, 1] - CORNERS[corner][1] / 2)))
            cells.append(f"{table[row, 7]:.3f}")
        lines.append(f"| {device} | " + " | ".join(cells) + " |")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Generate the gm/ID sizing tables.")
    parser.add_argument("--out", default="doc/tables", help="folder for the tables")
    parser.add_argument("--work", default="build/tables", help="folder for the ngspice runs")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2],
                        help="ngspice runs at once")
    arguments = parser.parse_args()

    ngspice = shutil.which("ngspice")
    if not ngspice:
        fail("ngspice not found on PATH")
    library, models = kit_paths()
    models_text = models.read_text()
    out = Path(arguments.out)
    work = Path(arguments.work).resolve()
    out.mkdir(parents=True, exist_ok=True)
    work.mkdir(parents=True, exist_ok=True)

    # Find the lengths the kit models at this width
    lengths_of, skipped_of = {}, {}
    for device in DEVICES:
        base, bins = model_bins(models_text, device)
        lengths_of[device] = available_lengths(bins)
        skipped_of[device] = [s for s in LENGTHS if s not in lengths_of[device]]
        note = ""
        if skipped_of[device]:
            note = ", no bin at L = " + ", ".join(f"{s:g}" for s in skipped_of[device]) + " um"
        print(f"tables: {device} ({base}) has {len(bins)} bins{note}", flush=True)
        if not lengths_of[device]:
            fail(f"{device} has no model bin at any tabulated length")

    # Run the sweeps
    start = time.monotonic()
    jobs = [(device, corner) for device in DEVICES for corner in CORNERS]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(run_sweep, ngspice, work, library, device, corner,
                               lengths_of[device]): (device, corner)
                   for device, corner in jobs}
        for future in concurrent.futures.as_completed(futures):
            device, corner = futures[future]
            try:
                data, elapsed, deviation = future.result()
                results[device, corner] = derive(data, device, corner, lengths_of[device])
            except RuntimeError as error:
                for other in futures:
                    other.cancel()
                fail(str(error))
            print(f"tables: {device} {corner} done in {elapsed:.1f} s, Cgg against "
                  f"AC {deviation * 100:+.2f}% ({len(results)}/{len(jobs)})", flush=True)

    # Write the tables
    total = 0
    for device, corner in jobs:
        path = out / f"{device}_{corner}.csv"
        write_csv(path, device, corner, lengths_of[device], skipped_of[device],
                  results[device, corner])
        total += path.stat().st_size
    write_readme(out / "README.md", results, lengths_of, skipped_of)
    print(f"tables: wrote {len(jobs)} tables, {total / 1000:.0f} kB, "
          f"in {time.monotonic() - start:.1f} s", flush=True)
    if total > SIZE_LIMIT:
        fail(f"tables take {total} bytes, above the {SIZE_LIMIT} byte budget")


if __name__ == "__main__":
    main()
