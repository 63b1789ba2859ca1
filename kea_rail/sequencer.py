# Logic benches in Icarus

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
RTL_FILES = ("clock_gate.sv", "sequencer.sv", "correlator.sv", "kea_logic.sv")

# bench top, source and the counts it reports, for each command bench
BENCHES = {
    "sequencer": (
        ("sequencer_tb", ROOT / "tb" / "sequencer_tb.sv", ("failures",)),
        ("sequencer_reset_tb", ROOT / "tb" / "sequencer_reset_tb.sv", ("unknown_outputs",)),
    ),
    "correlator": (
        ("kea_logic_tb", ROOT / "tb" / "kea_logic_tb.sv", ("missed_frames", "false_wakes")),
    ),
}

# Each bench stops itself after a fixed number of cycles and takes under a
# minute. This limit only catches a hung simulator, and reaching it fails the run.
TIME_LIMIT_S = 600

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
FINISH = re.compile(r"\$finish called at")

# first words of the line a bench prints for each counted event
EVENT_LINES = {
    "failures": "FAIL at ",
    "unknown_outputs": "UNKNOWN at ",
    "missed_frames": "MISSED at ",
    "false_wakes": "FALSE at ",
}


class ToolError(Exception):
    exit_status = 2


class BenchError(Exception):
    exit_status = 3


def read_counts(text, names):
    # Take exactly one checks line and one line for each count, all whole numbers
    values = {"checks": []}
    values.update((name, []) for name in names)
    last_figure = -1
    lines = text.splitlines()
    for number, line in enumerate(lines):
        match = FIGURE.match(line)
        if match and match.group(1) in values:
            values[match.group(1)].append(match.group(2))
            last_figure = number
    counts = {}
    for key, found in values.items():
        if not found:
            raise BenchError(f"no '{key} =' line")
        if len(found) > 1:
            raise BenchError(f"{len(found)} '{key} =' lines, expected one")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"'{key} = {found[0]}' is not a count")
        counts[key] = int(found[0])

    # Refuse a bench that checked nothing or printed more events than it counted
    if counts["checks"] == 0:
        raise BenchError("the bench made no checks")
    for name in names:
        events = sum(1 for line in lines if line.startswith(EVENT_LINES[name]))
        if events > counts[name]:
            marker = EVENT_LINES[name].strip()
            raise BenchError(f"{events} '{marker}' lines but {name} = {counts[name]}")

    # A log cut short ends before the simulator's own end line
    if not any(FINISH.search(line) for line in lines[last_figure + 1:]):
        raise BenchError("no $finish after the counts, the log is incomplete")
    return counts.pop("checks"), counts


def find_tools():
    tools = {}
    for name in ("iverilog", "vvp"):
        path = shutil.which(name)
        if path is None:
            raise ToolError(f"{name} not found, Icarus Verilog 13 is needed")
        tools[name] = path
    try:
        version = subprocess.run([tools["iverilog"], "-V"], capture_output=True, text=True,
                                 timeout=60).stdout.splitlines()
    except (OSError, subprocess.SubprocessError) as error:
        raise ToolError(f"cannot run {tools['iverilog']}: {error}")
    if not version or "version 13." not in version[0]:
        raise ToolError(f"{tools['iverilog']} is not Icarus Verilog 13 "
                        f"({version[0] if version else 'no version line'})")
    return tools


def run_logged(command, log, what):
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} still running after {TIME_LIMIT_S} s, see {log}")
    except OSError as error:
        raise ToolError(f"cannot run {command[0]}: {error}")
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-20:])
        raise BenchError(f"{what} exited with status {result.returncode}, see {log}\n{tail}")
    return Path(log).read_text(errors="replace")


def run_bench(tools, sources, top, bench, names, work):
    # Compile the RTL with the bench
    program = work / f"{top}.vvp"
    print(f"sequencer: compiling {bench.name} with {', '.join(str(path) for path in sources)}",
          file=sys.stderr)
    run_logged([tools["iverilog"], "-g2012", "-Wall", "-s", top, "-o", str(program),
                *[str(path) for path in sources], str(bench)],
               work / f"{top}.compile.log", f"iverilog for {top}")

    # Simulate and read the counts
    print(f"sequencer: running {top}", file=sys.stderr)
    log = work / f"{top}.log"
    text = run_logged([tools["vvp"], "-n", str(program)], log, f"vvp {top}")
    try:
        checks, counts = read_counts(text, names)
    except BenchError as error:
        raise BenchError(f"{log}: {error}")
    found = ", ".join(f"{name} {count}" for name, count in counts.items())
    print(f"sequencer: {top} made {checks} checks, {found}", file=sys.stderr)
    return counts


def run(rtl, work, bench="sequencer"):
    sources = [rtl / name for name in RTL_FILES]
    for path in sources + [source for _, source, _ in BENCHES[bench]]:
        if not path.is_file():
            raise ToolError(f"{path} not found")
    tools = find_tools()
    work.mkdir(parents=True, exist_ok=True)
    print(f"sequencer: working in {work}", file=sys.stderr)
    counts = {}
    for top, source, names in BENCHES[bench]:
        counts.update(run_bench(tools, sources, top, source, names, work))
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kea_rail.sequencer")
    parser.add_argument("--bench", choices=sorted(BENCHES), default="sequencer",
                        help="sequencer: model and reset benches; correlator: frame bench")
    parser.add_argument("--rtl", type=Path, default=RTL,
                        help="folder holding " + ", ".join(RTL_FILES))
    parser.add_argument("--out", type=Path, help="work folder, $SIGNOFF_DIR by default")
    args = parser.parse_args(argv)

    folder = args.out
    if folder is None and os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    # Keep a temporary folder only when a bench fails, for its logs
    scratch = folder is None
    if scratch:
        folder = Path(tempfile.mkdtemp(prefix="sequencer_"))
    try:
        counts = run(args.rtl.resolve(), folder.resolve(), args.bench)
    except (ToolError, BenchError) as error:
        print(f"sequencer: error: {error}", file=sys.stderr)
        if scratch and not any(folder.iterdir()):
            folder.rmdir()
        return error.exit_status
    if scratch:
        shutil.rmtree(folder)

    # Print the figures only once every bench has given its counts
    for name, count in counts.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
