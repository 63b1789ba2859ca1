# Model bench: minimum decodable rail step, model against transistors

import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

from kea_rail import eye, model, stimulus

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "tb"
CELLS = ("receiver", "bias_mirror", "level_shifter", "baseline_tracker", "core")
KIT_CELLS = ("sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dlclkp_1")

# Pattern: the link's PRBS7 stream from the link's first half-symbol (2.0 us)
# to 13.1 us, through the whole droop ramp and 1.1 us of its bottom
PATTERN_FIRST_HALF = stimulus.LINK_FIRST_HALF
PATTERN_COUNT = 222

# Bisection of the rail step, in volts
STEP_MAX_V = 0.150
RESOLUTION_V = 0.002

RUN_LIMIT_S = 1800


class BenchError(Exception):
    pass


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# Deck preparation

def expand(path, root, run, cells, seen=()):
    path = Path(path)
    if path in seen:
        raise BenchError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read deck {path}: {error}")
    text = text.replace("$ROOT", str(root)).replace("$RUN", str(run))

    # Inline the project's includes, dropping the schematics of listed cells
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            target = Path(match.group(1).strip('"'))
            if target.parent == root / "spice" and target.stem in cells:
                lines.append(f"* {target.name}: taken from the bench netlist")
                continue
            if target.is_relative_to(root):
                lines.append(expand(target, root, run, cells, seen + (path,)))
                continue
        lines.append(line)
    return "\n".join(lines)


def place_cosimulators(text, run):
    """Copy each d_cosim program into the run folder and name it there by a relative path."""
    # ngspice lowers the case of every path in a deck, so an absolute path to the
    # .vvp fails under any folder with a capital letter, and the copy's own name
    # must be lower case too.
    def relative(match):
        source = Path(match.group(2))
        if not source.is_file():
            raise BenchError(f"co-simulator {source} not found")
        name = source.name.lower()
        target = Path(run) / name
        if source.resolve() != target.resolve():
            shutil.copyfile(source, target)
        return f'{match.group(1)}"./{name}"'
    return re.sub(r'(sim_args\s*=\s*\[\s*)"([^"]+)"', relative, text)


def cosimulator_failed(output):
    """Name the first sign in ngspice's output that a co-simulator did not load."""
    for pattern in (r"mismatched XSPICE/co-simulator \w+ counts", r"^.*\.vvp: Unable to open input file"):
        found = re.search(pattern, output, re.IGNORECASE | re.MULTILINE)
        if found:
            return found.group(0).strip()
    return None


def run_ngspice(deck, folder, limit_s):
    """Run a deck in batch mode; stop at once if a co-simulator did not load."""
    # An unloaded co-simulator can leave ngspice waiting with no end, so its
    # warning is read as the output arrives.
    try:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice not found")
    expired = threading.Event()

    def stop():
        expired.set()
        process.kill()

    timer = threading.Timer(limit_s, stop)
    timer.start()
    lines, failed = [], None
    try:
        for line in process.stdout:
            lines.append(line)
            failed = cosimulator_failed(line)
            if failed:
                process.kill()
                break
        process.wait()
    finally:
        timer.cancel()
        process.stdout.close()
    return (None if expired.is_set() else process.returncode), "".join(lines), failed


def kit_cells(names, library):
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the kit's cell netlists {library}: {error}")
    blocks = []
    for name in names:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise BenchError(f"{library} has no subcircuit {name}")
        blocks.append(match.group(0))
    return "\n\n".join(blocks) + "\n"


class Runner:
    def __init__(self, run, header, netlist, cells):
        self.run = Path(run)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.cells = cells
        for required in (self.header, self.netlist):
            if not required.is_file():
                raise BenchError(f"missing {required}")
        defined = set(re.findall(r"^\.subckt\s+(\S+)", self.netlist.read_text(), re.MULTILINE | re.IGNORECASE))
        absent = [cell for cell in cells if cell not in defined]
        if absent:
            raise BenchError(f"{self.netlist} lacks {', '.join(absent)}")
        library = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / \
            "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
        (self.run / "kit_cells.spice").write_text(kit_cells(KIT_CELLS, library))
        (self.run / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")

    def simulate(self, name, template):
        deck = self.run / f"{name}.sp"
        body = place_cosimulators(expand(DECKS / template, ROOT, self.run, self.cells), self.run)
        title, _, rest = body.partition("\n")
        lines = [title,
                 f".include {self.header}",
                 f".include {self.netlist}",
                 f".include {self.run / 'kit_cells.spice'}"]
        deck.write_text("\n".join(lines) + "\n" + rest + "\n")

        # Run ngspice on one thread in the run folder
        returncode, output, failed = run_ngspice(deck.name, self.run, RUN_LIMIT_S)
        (self.run / f"{name}.log").write_text(output)
        if failed:
            raise BenchError(f"{name}: the co-simulator did not load ('{failed}'), see {name}.log")
        if returncode is None:
            raise BenchError(f"{name}: ngspice ran past {RUN_LIMIT_S} s")
        if returncode != 0:
            raise BenchError(f"{name}: ngspice exited {returncode}, see {name}.log")
        for pattern in (r"^\s*error", r"no convergence", r"timestep too small", r"failed"):
            found = re.search(pattern, output, re.IGNORECASE | re.MULTILINE)
            if found:
                line = output[output.rfind("\n", 0, found.start()) + 1:output.find("\n", found.end())]
                raise BenchError(f"{name}: ngspice says '{line.strip()}', see {name}.log")
        return output


def printed(output, names, deck):
    # A .meas result is echoed again by print, so repeats must agree
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
        if not found:
            raise BenchError(f"{deck}: no value printed for {name}")
        try:
            numbers = [float(text) for text in found]
        except ValueError:
            raise BenchError(f"{deck}: {name} = {', '.join(found)} is not a number")
        if not all(math.isfinite(value) for value in numbers):
            raise BenchError(f"{deck}: {name} = {', '.join(found)} is not finite")
        if max(numbers) - min(numbers) > 1e-5 * max(abs(value) for value in numbers):
            raise BenchError(f"{deck}: {name} printed as {', '.join(found)}")
        values[name] = numbers[0]
    return values


# Transistor runs

def pattern_levels():
    return stimulus.manchester(stimulus.prbs7(stimulus.BIT_COUNT))


def link_errors(runner, step_v, levels):
    name = f"link_{round(step_v * 1e4):04d}"
    points = stimulus.pwl_points(levels, level_v=step_v / 2)
    (runner.run / "tx_data.spice").write_text(stimulus.subckt_text(points))
    runner.simulate(name, "model/link.sp")
    wave_path = runner.run / "link.dat"
    try:
        wave = eye.read_wave(wave_path, (eye.RX, eye.VCCD))
    except eye.InputError as error:
        raise BenchError(str(error))
    wave_path.rename(runner.run / f"{name}.dat")
    try:
        errors = eye.count_errors(wave["time"], wave[eye.RX], wave[eye.VCCD] / 2, levels,
                                  PATTERN_FIRST_HALF, PATTERN_COUNT, stimulus.HALF_SYMBOL_S)
    except ValueError as error:
        raise BenchError(f"{name}: {error}")
    log(f"step {step_v * 1e3:.2f} mV: {errors} errors in {PATTERN_COUNT} half-symbols")
    return errors


def bisect_step(decodes, low, high, resolution):
    # Keep low failing and high decoding until they lie within the resolution
    if not low < high:
        raise BenchError(f"empty bracket {low} to {high}")
    if not decodes(high):
        raise BenchError(f"a step of {high * 1e3:.1f} mV does not decode, so the bisection has no bracket")
    failed = False
    while high - low > resolution:
        middle = (low + high) / 2
        if decodes(middle):
            high = middle
        else:
            low, failed = middle, True

    # A bisection that never saw a failure has only assumed its lower end
    if not failed:
        raise BenchError(f"every step down to {high * 1e3:.2f} mV decoded, so no simulated step failed")
    return high, low


# Block runs for the model's parameters

def front_end(runner):
    output = runner.simulate("frontend", "model/frontend.sp")
    values = printed(output, ("ls_gain", "ripple_re", "ripple_im", "tau_s", "extractor_gain",
                              "extractor_pole_hz", "decide_pole_hz", "decide_ripple_re",
                              "decide_ripple_im", "decide_lf_re", "decide_lf_im"), "frontend")
    low = complex(values["decide_lf_re"], values["decide_lf_im"])
    if abs(low) == 0:
        raise BenchError("frontend: the decide path has no gain")
    parameters = {
        "ls_gain": values["ls_gain"],
        "ls_ripple_gain": complex(values["ripple_re"], values["ripple_im"]),
        "tau_s": values["tau_s"],
        "extractor_gain": values["extractor_gain"],
        "extractor_pole_hz": values["extractor_pole_hz"],
        "decide_response": complex(values["decide_ripple_re"], values["decide_ripple_im"]) / low,
        "decide_pole_hz": values["decide_pole_hz"],
    }
    return parameters, abs(low)


def gaps(runner):
    output = runner.simulate("gaps", "core_gap.sp")
    values = printed(output, ("decide_gap_mv", "hold_gap_mv"), "gaps")
    return {"decide_gap_v": values["decide_gap_mv"] * 1e-3, "hold_gap_v": values["hold_gap_mv"] * 1e-3}


def delay(runner):
    output = runner.simulate("delay", "core.sp")
    return {"delay_s": printed(output, ("tpd_ns",), "delay")["tpd_ns"] * 1e-9}


def disturbance(runner):
    output = runner.simulate("disturb", "disturb.sp")
    values = printed(output, ("ls_disturb_mv", "clock_fall_ns"), "disturb")
    return {"disturb_v": values["ls_disturb_mv"] * 1e-3, "clock_fall_s": values["clock_fall_ns"] * 1e-9}


def noise_summary(text):
    # Integrated output noise, in total and from the poly resistor bodies
    total, bodies = None, []
    for line in text.splitlines():
        match = re.match(r"\s*(onoise_total\S*)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise BenchError(f"noise summary: '{line.strip()}' is not a number")
        if name == "onoise_total":
            total = value
        elif name.startswith("onoise_total_r.") and name.endswith(".rbody"):
            bodies.append(value)
    if total is None or not total > 0:
        raise BenchError("noise summary has no positive onoise_total")
    if not bodies:
        raise BenchError("noise summary lists no poly resistor body")
    return total, math.sqrt(sum(value * value for value in bodies))


def input_noise(runner, decide_gain):
    runner.simulate("noise", "model/noise.sp")
    try:
        text = (runner.run / "noise_summary.txt").read_text()
    except OSError as error:
        raise BenchError(f"noise: {error}")
    total, resistors = noise_summary(text)
    if not resistors > 0:
        raise BenchError("noise: the poly resistors make no noise")
    return {"noise_v": total / decide_gain}, resistors / total


# Bench

def figures(runner, levels):
    conditions = model.Conditions(tuple(levels), PATTERN_FIRST_HALF, PATTERN_COUNT)

    # Take the model's parameters from the blocks at this corner
    log("front end, small signal")
    values, decide_gain = front_end(runner)
    log("core thresholds")
    values.update(gaps(runner))
    log("core delay")
    values.update(delay(runner))
    log("clock disturbance")
    values.update(disturbance(runner))
    log("front end noise")
    noise, resistor_share = input_noise(runner, decide_gain)
    values.update(noise)
    parameters = model.Parameters(**values)
    vmin_model = model.minimum_step(conditions, model.nominal(parameters))
    log(f"model: {vmin_model * 1e3:.2f} mV on the nominal die")

    # Bisect the transistors' smallest clean step
    runs = []

    def decodes(step_v):
        errors = link_errors(runner, step_v, levels)
        runs.append({"step_mv": step_v * 1e3, "errors": errors, "count": PATTERN_COUNT})
        return errors == 0

    vmin, failing = bisect_step(decodes, 0.0, STEP_MAX_V, RESOLUTION_V)
    return parameters, resistor_share, vmin_model, vmin, failing, runs


def main():
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        log(f"error: {missing.args[0]} is not set; run this bench through signoff")
        return 2
    log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, run folder {run}")

    try:
        runner = Runner(run, header, netlist, CELLS)
        parameters, resistor_share, vmin_model, vmin, failing, runs = figures(runner, pattern_levels())
        error_pct = model.agreement_pct(vmin_model, vmin)
    except (BenchError, ValueError) as error:
        log(f"error: {error}")
        return 1

    # Keep the record for the datasheet curves
    record = {"parameters": model.to_record(parameters),
              "first_half": PATTERN_FIRST_HALF, "count": PATTERN_COUNT,
              "vmin_mv": vmin * 1e3, "failing_mv": failing * 1e3, "vmin_model_mv": vmin_model * 1e3,
              "runs": runs}
    (run / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    # Print the parameters, then the figures
    print(f"ls_gain = {parameters.ls_gain:.4f}")
    print(f"tau_us = {parameters.tau_s * 1e6:.4f}")
    print(f"extractor_gain = {parameters.extractor_gain:.3f}")
    print(f"extractor_pole_mhz = {parameters.extractor_pole_hz / 1e6:.1f}")
    print(f"decide_pole_mhz = {parameters.decide_pole_hz / 1e6:.1f}")
    print(f"decide_gap_mv = {parameters.decide_gap_v * 1e3:.3f}")
    print(f"hold_gap_mv = {parameters.hold_gap_v * 1e3:.2f}")
    print(f"delay_ns = {parameters.delay_s * 1e9:.2f}")
    print(f"clock_fall_ns = {parameters.clock_fall_s * 1e9:.2f}")
    print(f"disturb_mv = {parameters.disturb_v * 1e3:.3f}")
    print(f"noise_uv = {parameters.noise_v * 1e6:.1f}")
    print(f"poly_noise_share = {resistor_share:.3f}")
    print(f"vmin_mv = {vmin * 1e3:.2f}")
    print(f"vmin_model_mv = {vmin_model * 1e3:.2f}")
    print(f"error_pct = {error_pct:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
