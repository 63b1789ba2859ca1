# Logic top flow run

import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
TIMING_SCRIPT = FLOW / "timing.tcl"
SDC = FLOW / "constraint.sdc"

PLATFORM = "sky130hd"
DESIGN = "kea_logic"
RTL_FILES = tuple(ROOT / "rtl" / f"{name}.sv" for name in ("kea_logic", "sequencer", "correlator", "clock_gate"))
CORNERS = ("slow", "fast")
NUM_CORES = 3
TOOLS = ("make", "yosys", "openroad", "klayout")
FLOW_FOLDERS = ("logs", "objects", "reports", "results", "timing")

FLOW_TIMEOUT_S = 600
TIMING_TIMEOUT_S = 120

# report_checks and report_worst_slack round to the same three digits
WORST_TOLERANCE_NS = 0.0015

SECTIONS = ("check", "setup", "hold", "worst", "end")
SECTION_LINE = re.compile(r"^==== (\w+)\s*$")
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
WORST_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)


class FlowError(Exception):
    pass


def log(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise FlowError(f"{where}: '{text}' is not finite")
    return value


# Report parsing

def split_sections(text):
    sections = {}
    order = []
    current = None
    for line in text.splitlines():
        match = SECTION_LINE.match(line)
        if match:
            current = match.group(1)
            if current in sections:
                raise FlowError(f"timing report repeats section '{current}'")
            sections[current] = []
            order.append(current)
        elif current is not None:
            sections[current].append(line)
        elif line.lstrip().startswith("[ERROR") or line.startswith("Error"):
            raise FlowError(f"timing report: {line.strip()}")
    if tuple(order) != SECTIONS:
        missing = [name for name in SECTIONS if name not in order]
        if missing:
            raise FlowError(f"timing report is truncated or incomplete, no section {', '.join(missing)}")
        raise FlowError(f"timing report sections out of order: {', '.join(order)}")
    if any(line.strip() for line in sections["end"]):
        raise FlowError("timing report has text after its end marker")
    return sections


def path_slacks(lines, name):
    starts = sum(1 for line in lines if line.startswith("Startpoint:"))
    slacks = []
    for line in lines:
        if "No paths found" in line:
            raise FlowError(f"{name}: no paths found")
        if "slack" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"{name}: unreadable slack line '{line.strip()}'")
        value = number(match.group(1), name)
        if (match.group(2) == "MET") != (value >= 0):
            raise FlowError(f"{name}: slack {value} is marked {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise FlowError(f"{name}: no slack found")
    if starts != len(slacks):
        raise FlowError(f"{name}: {starts} paths but {len(slacks)} slack lines, the report is truncated")
    return slacks


def worst_slacks(lines):
    worst = {}
    for line in lines:
        if not line.strip():
            continue
        match = WORST_LINE.match(line)
        if not match:
            raise FlowError(f"worst slack: unreadable line '{line.strip()}'")
        kind = match.group(1)
        if kind in worst:
            raise FlowError(f"worst slack: '{kind}' given twice")
        worst[kind] = number(match.group(2), f"worst slack {kind}")
    for kind in ("max", "min"):
        if kind not in worst:
            raise FlowError(f"worst slack: no '{kind}' line")
    return worst


def parse_timing(text):
    """Worst setup and hold slack in ns from one corner's timing report."""
    sections = split_sections(text)

    # check_setup prints nothing when every input, output and clock is constrained
    problems = [line.strip() for line in sections["check"] if line.strip()]
    if problems:
        raise FlowError(f"check_setup: {' / '.join(problems)}")

    setup = min(path_slacks(sections["setup"], "setup"))
    hold = min(path_slacks(sections["hold"], "hold"))

    # cross-check the listed paths against the timer's own worst figures
    worst = worst_slacks(sections["worst"])
    for name, listed, kind in (("setup", setup, "max"), ("hold", hold, "min")):
        if abs(listed - worst[kind]) > WORST_TOLERANCE_NS:
            raise FlowError(f"{name}: worst listed path {listed} differs from worst slack {worst[kind]}")
    return {"setup": setup, "hold": hold}


def corner_slack(text):
    slacks = parse_timing(text)
    return min(slacks["setup"], slacks["hold"])


def parse_violations(route_log, drc_report):
    """Detailed-routing violations left at the end of routing."""
    counts = []
    done = False
    for line in route_log.splitlines():
        if "Number of violations" in line:
            match = VIOLATIONS_LINE.search(line)
            if not match:
                raise FlowError(f"route log: unreadable line '{line.strip()}'")
            value = match.group(1)
            if not value.isdigit():
                raise FlowError(f"route log: violation count '{value}' is not a count")
            counts.append(int(value))
            done = False
        elif ROUTE_DONE in line:
            done = True
    if not counts:
        raise FlowError("route log: no violation count")
    if not done:
        raise FlowError("route log is truncated, detailed routing did not complete after its last count")

    # the final DRC report lists exactly the violations left
    listed = sum(1 for line in drc_report.splitlines() if DRC_ENTRY.match(line))
    if listed != counts[-1]:
        raise FlowError(f"route log counts {counts[-1]} violations, the DRC report lists {listed}")
    return counts[-1]


# Work folder

def work_folder():
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base).resolve() if base else ROOT / "build" / "flow"


def flow_paths(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {
        "results": work / "results" / tail,
        "logs": work / "logs" / tail,
        "reports": work / "reports" / tail,
        "timing": work / "timing",
    }


def read_fresh(path, since, may_be_empty=False):
    """Text of a report written by this run."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    if path.stat().st_mtime < since:
        raise FlowError(f"stale report {path}, older than this run")
    text = path.read_text(errors="replace")
    if not text.strip() and not may_be_empty:
        raise FlowError(f"empty report {path}")
    return text


def require_fresh(path, since):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"missing result {path}")
    if path.stat().st_mtime < since:
        raise FlowError(f"stale result {path}, older than this run")


def collect(work, since):
    """Figures from the reports of a run that started at time since."""
    paths = flow_paths(work)
    figures = {}
    for corner in CORNERS:
        text = read_fresh(paths["timing"] / f"{corner}.rpt", since)
        figures[f"slack_{corner}_ns"] = corner_slack(text)
    route_log = read_fresh(paths["logs"] / "5_2_route.log", since)
    drc_report = read_fresh(paths["reports"] / "5_route_drc.rpt", since, may_be_empty=True)
    figures["violations"] = parse_violations(route_log, drc_report)
    return figures


# Tools

def check_tools():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no flow Makefile at {makefile}")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")
    for path in (CONFIG, SDC, TIMING_SCRIPT) + RTL_FILES:
        if not path.is_file():
            raise FlowError(f"missing {path}")
    return makefile


def flow_environment(work):
    env = dict(os.environ)
    # abc stalls with a long TMPDIR
    env["TMPDIR"] = "/tmp"
    env["WORK_HOME"] = str(work)
    # FLOW_NUM_CORES lowers the thread count outside CI
    cores = os.environ.get("FLOW_NUM_CORES", str(NUM_CORES))
    if not cores.isdigit() or int(cores) < 1:
        raise FlowError(f"FLOW_NUM_CORES must be a positive count, got '{cores}'")
    env["NUM_CORES"] = cores
    return env


def run_logged(command, env, log_path, timeout_s, stage_pattern=None):
    """Run a command into a log file, naming each flow stage as it starts."""
    seen = set()
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(command, cwd=log_path.parent, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace",
                                   start_new_session=True)
        expired = threading.Event()

        def stop():
            expired.set()
            os.killpg(process.pid, signal.SIGTERM)

        timer = threading.Timer(timeout_s, stop)
        timer.start()
        try:
            for line in process.stdout:
                log_file.write(line)
                if stage_pattern:
                    match = stage_pattern.search(line)
                    if match and match.group(1) not in seen:
                        seen.add(match.group(1))
                        log(f"stage {match.group(1)}")
            status = process.wait()
        finally:
            timer.cancel()
    if expired.is_set():
        raise FlowError(f"{command[0]} timed out after {timeout_s} s, see {log_path}")
    if status != 0:
        raise FlowError(f"{command[0]} exited with status {status}, see {log_path}")


def make_variable(makefile, env, work, name):
    result = subprocess.run(["make", "-s", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"print-{name}"],
                            cwd=work, env=env, capture_output=True, text=True, timeout=120)
    prefix = f"{name}:"
    lines = [line for line in result.stdout.splitlines() if line.startswith(prefix)]
    if result.returncode != 0 or len(lines) != 1:
        raise FlowError(f"cannot read {name} from the flow: {result.stderr.strip()}")
    values = lines[0][len(prefix):].split()
    if len(values) != 1 or not Path(values[0]).is_file():
        raise FlowError(f"{name} must name exactly one Liberty file, got '{lines[0]}'")
    return values[0]


def run_flow(makefile, env, work):
    stage = re.compile(r"(?:, stage |logs/\S+/)(\d_\w+?)(?:\.log|\s*$)")
    log(f"running the stock flow in {work}")
    started = time.monotonic()
    run_logged(["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}"], env, work / "flow.log",
               FLOW_TIMEOUT_S, stage)
    log(f"flow done in {time.monotonic() - started:.0f} s")


def run_timing(makefile, env, work, since):
    paths = flow_paths(work)
    paths["timing"].mkdir(parents=True, exist_ok=True)
    results = paths["results"]
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        require_fresh(results / name, since)

    # one corner loaded in each session
    for corner in CORNERS:
        library = make_variable(makefile, env, work, f"{corner.upper()}_LIB_FILES")
        log(f"timing at the {corner} corner with {Path(library).name}")
        corner_env = dict(env, TIMING_LIB=library, TIMING_ODB=str(results / "6_final.odb"),
                          TIMING_SPEF=str(results / "6_final.spef"), TIMING_SDC=str(SDC))
        command = ["openroad", "-exit", "-no_init", "-no_splash", str(TIMING_SCRIPT)]
        run_logged(command, corner_env, paths["timing"] / f"{corner}.rpt", TIMING_TIMEOUT_S)


def main():
    try:
        makefile = check_tools()

        # clear the work folder so that no figure can come from an older run
        work = work_folder()
        work.mkdir(parents=True, exist_ok=True)
        for name in FLOW_FOLDERS:
            shutil.rmtree(work / name, ignore_errors=True)
            if (work / name).exists():
                raise FlowError(f"cannot clear {work / name}")
        since = time.time() - 1

        env = flow_environment(work)
        run_flow(makefile, env, work)
        run_timing(makefile, env, work, since)
        figures = collect(work, since)
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in ("slack_slow_ns", "slack_fast_ns"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
