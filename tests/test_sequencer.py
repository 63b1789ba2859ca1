# Sequencer bench runner tests

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
sys.path.insert(0, str(ROOT))

from kea_rail import sequencer  # noqa: E402


def counts(name, *figures):
    return sequencer.read_counts((CASES / name).read_text(), figures)


def run_runner(*arguments, env=None):
    result = subprocess.run([sys.executable, "-m", "kea_rail.sequencer", *arguments],
                            cwd=ROOT, capture_output=True, text=True, timeout=900, env=env)
    print(result.stderr, file=sys.stderr)
    return result


def figures(stdout):
    pairs = [line.split("=") for line in stdout.splitlines() if "=" in line]
    return {name.strip(): int(value) for name, value in pairs}


def copied_rtl(folder):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    return folder / "rtl"


def patched_rtl(folder, patch):
    rtl = copied_rtl(folder)
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder, check=True, timeout=60)
    return rtl


# Reading the logs

def test_clean_logs_count_zero():
    assert counts("sequencer_clean.log", "failures") == (720984, {"failures": 0})
    assert counts("sequencer_reset_clean.log", "unknown_outputs") == (225, {"unknown_outputs": 0})
    assert counts("correlator_clean.log", "missed_frames", "false_wakes") == (
        1257003, {"missed_frames": 0, "false_wakes": 0})


def test_counts_are_read_not_tallied():
    assert counts("sequencer_failures.log", "failures") == (720984, {"failures": 1080738})
    assert counts("sequencer_reset_unknown.log", "unknown_outputs") == (
        225, {"unknown_outputs": 260})


def test_correlator_counts_are_kept_apart():
    assert counts("correlator_missed.log", "missed_frames", "false_wakes") == (
        1257003, {"missed_frames": 4, "false_wakes": 0})
    assert counts("correlator_false.log", "missed_frames", "false_wakes") == (
        1257003, {"missed_frames": 0, "false_wakes": 1})


def test_count_names_are_kept_apart():
    with pytest.raises(sequencer.BenchError, match="no 'unknown_outputs ="):
        counts("sequencer_clean.log", "unknown_outputs")
    with pytest.raises(sequencer.BenchError, match="no 'failures ="):
        counts("correlator_clean.log", "missed_frames", "false_wakes", "failures")


@pytest.mark.parametrize("name, message", [
    ("sequencer_missing.log", "no 'failures ="),
    ("sequencer_truncated.log", "no 'checks ="),
    ("sequencer_garbled.log", "not a count"),
    ("sequencer_duplicated.log", "2 'failures =' lines"),
    ("sequencer_no_checks.log", "no checks"),
    ("sequencer_no_finish.log", "incomplete"),
    ("sequencer_contradiction.log", "4 'FAIL at' lines but failures = 0"),
])
def test_bad_logs_are_refused(name, message):
    with pytest.raises(sequencer.BenchError, match=message):
        counts(name, "failures")


@pytest.mark.parametrize("name, message", [
    ("correlator_missing.log", "no 'false_wakes ="),
    ("correlator_duplicated.log", "2 'missed_frames =' lines"),
    ("correlator_contradiction.log", "1 'FALSE at' lines but false_wakes = 0"),
])
def test_bad_correlator_logs_are_refused(name, message):
    with pytest.raises(sequencer.BenchError, match=message):
        counts(name, "missed_frames", "false_wakes")


# Failing tools

def test_hung_simulation_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sequencer, "TIME_LIMIT_S", 0.5)
    with pytest.raises(sequencer.BenchError, match="still running"):
        sequencer.run_logged([sys.executable, "-c", "import time; time.sleep(10)"],
                             tmp_path / "hung.log", "sleeper")


def test_crashed_simulation_fails(tmp_path):
    with pytest.raises(sequencer.BenchError, match="status 1"):
        sequencer.run_logged([sys.executable, "-c", "print('failures = 0'); raise SystemExit(1)"],
                             tmp_path / "crash.log", "crasher")


def test_missing_icarus_prints_no_figure(tmp_path):
    result = run_runner("--out", str(tmp_path / "work"), env={"PATH": str(tmp_path)})
    assert result.returncode == 2
    assert "iverilog not found" in result.stderr
    assert result.stdout == ""


def test_compile_error_prints_no_figure(tmp_path):
    rtl = copied_rtl(tmp_path)
    broken = rtl / "sequencer.sv"
    broken.write_text(broken.read_text().replace("endmodule", ""))
    result = run_runner("--rtl", str(rtl), "--out", str(tmp_path / "work"))
    assert result.returncode == 3
    assert "iverilog for sequencer_tb exited" in result.stderr
    assert result.stdout == ""


def test_missing_rtl_file_prints_no_figure(tmp_path):
    rtl = copied_rtl(tmp_path)
    (rtl / "correlator.sv").unlink()
    result = run_runner("--bench", "correlator", "--rtl", str(rtl), "--out", str(tmp_path / "work"))
    assert result.returncode == 2
    assert "correlator.sv not found" in result.stderr
    assert result.stdout == ""


# Benches on the design and on the planted faults

def test_design_passes(tmp_path):
    result = run_runner("--out", str(tmp_path / "work"))
    assert result.returncode == 0
    assert figures(result.stdout) == {"failures": 0, "unknown_outputs": 0}


def test_correlator_passes(tmp_path):
    result = run_runner("--bench", "correlator", "--out", str(tmp_path / "work"))
    assert result.returncode == 0
    assert figures(result.stdout) == {"missed_frames": 0, "false_wakes": 0}


def test_patches_say_they_are_test_bugs():
    patches = sorted(FAULTS.glob("sequencer_*.patch")) + sorted(FAULTS.glob("correlator_*.patch"))
    assert len(patches) == 3
    for patch in patches:
        assert patch.read_text().startswith("Deliberate test bug:")


def test_counter_fault_is_caught(tmp_path):
    rtl = patched_rtl(tmp_path, FAULTS / "sequencer_counter_rst_only.patch")
    result = run_runner("--rtl", str(rtl), "--out", str(tmp_path / "work"))
    assert result.returncode == 0
    assert figures(result.stdout)["failures"] > 0
    log = (tmp_path / "work" / "sequencer_tb.log").read_text()
    assert "free.ready = 1, expected 0" in log


def test_reset_fault_is_caught(tmp_path):
    rtl = patched_rtl(tmp_path, FAULTS / "sequencer_reset_assign.patch")
    result = run_runner("--rtl", str(rtl), "--out", str(tmp_path / "work"))
    assert result.returncode == 0
    assert figures(result.stdout)["unknown_outputs"] > 0


def test_address_fault_is_caught(tmp_path):
    rtl = patched_rtl(tmp_path, FAULTS / "correlator_address_short.patch")
    result = run_runner("--bench", "correlator", "--rtl", str(rtl), "--out", str(tmp_path / "work"))
    assert result.returncode == 0
    assert figures(result.stdout)["false_wakes"] > 0
    log = (tmp_path / "work" / "kea_logic_tb.log").read_text()
    assert "(other addresses)" in log
