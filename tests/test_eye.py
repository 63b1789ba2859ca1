# Error counter tests

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

# Hold numpy to one thread here and in every command the tests start
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STIMULUS = CASES / "prbs7.json"
sys.path.insert(0, str(ROOT))

from kea_rail import eye, stimulus  # noqa: E402

LINK_COLUMNS = (eye.RX, eye.VCCD)


def run_eye(mode, wave, record=STIMULUS):
    result = subprocess.run([sys.executable, "-m", "kea_rail.eye", mode, str(wave), str(record)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stderr, file=sys.stderr)
    return result


def figures(stdout):
    pairs = [line.split("=") for line in stdout.splitlines() if "=" in line]
    return {name.strip(): value.strip() for name, value in pairs}


def link_case(name):
    wave = eye.read_wave(CASES / name, LINK_COLUMNS)
    record = eye.read_stimulus(STIMULUS)
    return wave["time"], wave[eye.RX], wave[eye.VCCD] / 2, record


def window_errors(name, threshold=None):
    times, rx, rail_threshold, record = link_case(name)
    flags = eye.half_symbol_errors(times, rx, rail_threshold if threshold is None else threshold,
                                   record["levels"], record["first_half"], record["count"])
    return set((np.flatnonzero(flags) + record["first_half"]).tolist())


def link_delay_ns(name):
    times, rx, threshold, record = link_case(name)
    worst, half = eye.worst_delay(times, rx, threshold, record["levels"], record["first_half"],
                                  record["count"], record["half_symbol_s"], record["edge_s"])
    return worst * 1e9, half


# Committed cases

def test_cases_match_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    cases = module.build_cases()
    stale = [name for name, text in cases.items() if (CASES / name).read_text() != text]
    assert not stale, f"rerun tests/cases/make_cases.py, stale: {stale}"


def test_case_levels_are_the_stimulus():
    record = eye.read_stimulus(STIMULUS)
    assert record["levels"] == stimulus.manchester(stimulus.prbs7(stimulus.BIT_COUNT))
    assert (record["first_half"], record["count"]) == (40, 254)


# Error counts

def test_clean_output_scores_zero():
    assert window_errors("link_clean.dat") == set()
    delay, _ = link_delay_ns("link_clean.dat")
    assert delay == pytest.approx(10.0, abs=0.2)


def test_injected_errors_found_exactly():
    assert window_errors("link_flip7.dat") == {40, 41, 97, 150, 211, 268, 293}


@pytest.mark.parametrize("name", ["link_stuck_low.dat", "link_stuck_high.dat"])
def test_stuck_output_scores_127(name):
    assert len(window_errors(name)) == 127


def test_swapped_polarity_scores_254():
    assert len(window_errors("link_swapped.dat")) == 254


def test_late_correct_edges_score_zero():
    assert window_errors("link_late24.dat") == set()
    delay, _ = link_delay_ns("link_late24.dat")
    assert delay == pytest.approx(23.0, abs=0.2)


def test_hold_glitch_scores_one():
    # Glitches sit in the hold phase of 120, the decide phase of 150 and outside the window
    assert window_errors("link_glitch.dat") == {120}


def test_late_hold_glitches_count():
    assert window_errors("link_glitch_late.dat") == {180, 200}


def test_threshold_follows_rail():
    assert window_errors("link_sag.dat") == {271}
    assert window_errors("link_sag.dat", threshold=0.9) == {250, 271}


def test_count_errors_small_signal():
    # Four half-symbols, low high high low, with the output stuck high in the last
    times = np.array([0, 60, 62, 150, 200, 240, 250]) * 1e-9
    rx = np.array([0, 0, 1.8, 1.8, 1.8, 1.8, 1.8])
    levels = [-1, 1, 1, -1]
    assert eye.count_errors(times, rx, 0.9, levels, 0, 3) == 0
    assert eye.count_errors(times, rx, 0.9, levels, 0, 4) == 1


# Edge delay

@pytest.mark.parametrize("name", ["link_rise12_fall19.dat", "link_rise19_fall12.dat"])
def test_worst_of_unequal_edges(name):
    delay, _ = link_delay_ns(name)
    assert delay == pytest.approx(19.0, abs=0.2)


def test_single_late_edge():
    delay, half = link_delay_ns("link_late22.dat")
    assert delay == pytest.approx(22.0, abs=0.2)
    assert half == 176


def test_crossing_interpolates():
    times = np.array([0.0, 10.0, 14.0, 50.0]) * 1e-9
    difference = np.array([-1.0, -1.0, 3.0, 3.0])
    assert eye.first_crossing(times, difference, 0.0, 50e-9, rising=True) == pytest.approx(11e-9)
    assert eye.first_crossing(times, difference, 0.0, 50e-9, rising=False) is None


def test_missing_edge_is_not_a_delay():
    times, rx, threshold, record = link_case("link_swapped.dat")
    with pytest.raises(eye.MeasureError):
        eye.worst_delay(times, rx, threshold, record["levels"], record["first_half"],
                        record["count"], record["half_symbol_s"], record["edge_s"])


# Link command

@pytest.mark.parametrize("name, errors, tpd", [
    ("link_clean.dat", 0, 10.0),
    ("link_late24.dat", 0, 23.0),
    ("link_glitch.dat", 1, 10.0),
    ("link_sag.dat", 1, 10.0),
    ("link_rise12_fall19.dat", 0, 19.0),
    ("link_rise19_fall12.dat", 0, 19.0),
    ("link_late22.dat", 0, 22.0),
])
def test_link_command(name, errors, tpd):
    result = run_eye("link", CASES / name)
    assert result.returncode == 0
    printed = figures(result.stdout)
    assert printed["errors"] == str(errors)
    assert float(printed["tpd_ns"]) == pytest.approx(tpd, abs=0.2)


@pytest.mark.parametrize("name, errors", [
    ("link_flip7.dat", 7),
    ("link_stuck_low.dat", 127),
    ("link_stuck_high.dat", 127),
    ("link_swapped.dat", 254),
])
def test_link_command_without_delay(name, errors):
    result = run_eye("link", CASES / name)
    assert result.returncode == 3
    assert figures(result.stdout) == {"errors": str(errors)}
    assert "no output crossing" in result.stderr


# Wake command

@pytest.mark.parametrize("name, first_bit, errors", [
    ("wake_recover.dat", "1.6980", "4"),
    ("wake_late_error.dat", "2.6980", "5"),
    ("wake_ready_midbit.dat", "1.5980", "0"),
    ("wake_ready_midbit_error.dat", "1.5980", "1"),
])
def test_wake_command(name, first_bit, errors):
    result = run_eye("wake", CASES / name)
    assert result.returncode == 0
    assert figures(result.stdout) == {"first_bit_us": first_bit, "errors_after_ready": errors}


@pytest.mark.parametrize("name, message", [
    ("wake_short.dat", "at least 40 needed"),
    ("wake_last_error.dat", "at least 40 needed"),
    ("wake_no_ready.dat", "ready never rises"),
])
def test_wake_command_fails(name, message):
    result = run_eye("wake", CASES / name)
    assert result.returncode == 3
    assert result.stdout == ""
    assert message in result.stderr


# Bad inputs

BAD_WAVES = ["bad_garbled.dat", "bad_header_only.dat", "bad_missing_column.dat", "bad_short_row.dat",
             "bad_time_backwards.dat", "bad_time_repeated.dat", "bad_nan.dat", "bad_truncated.dat", "no_such_file.dat"]


# A waveform that ends early is still a valid wake waveform
BAD_RUNS = [("link", name) for name in BAD_WAVES]
BAD_RUNS += [("wake", name) for name in BAD_WAVES if name != "bad_truncated.dat"]


@pytest.mark.parametrize("mode, name", BAD_RUNS)
def test_bad_wave_fails(mode, name):
    result = run_eye(mode, CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "eye: error:" in result.stderr


@pytest.mark.parametrize("mode", ["link", "wake"])
def test_empty_wave_fails(mode, tmp_path):
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    result = run_eye(mode, empty)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["bad_prbs7.json", "bad_no_levels.json", "no_such_file.json"])
def test_bad_stimulus_fails(name):
    result = run_eye("link", CASES / "link_clean.dat", CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""
