# PRBS7 stimulus tests

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# Hold numpy to one thread here and in every command the tests start
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kea_rail import eye, frame, stimulus  # noqa: E402

BITS = stimulus.prbs7(stimulus.BIT_COUNT)
LEVELS = stimulus.manchester(BITS)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("stim")
    result = subprocess.run([sys.executable, "-m", "kea_rail.stimulus", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stderr, file=sys.stderr)
    assert result.returncode == 0
    return out, result.stdout


def pwl_of(path):
    lines = path.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("v1 "))
    body = []
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        body.append(line[1:])
    numbers = [float(value) for value in " ".join(body).replace(")", " ").split()]
    assert len(numbers) % 2 == 0
    return np.array(numbers[0::2]), np.array(numbers[1::2])


# Bit stream

def test_prbs7_follows_its_recurrence():
    # x^7 + x^6 + 1 gives a[n] = a[n-6] xor a[n-7], opening with the all-ones seed
    reference = [1] * 7
    while len(reference) < stimulus.BIT_COUNT:
        reference.append(reference[-6] ^ reference[-7])
    assert BITS == reference
    assert "".join(map(str, BITS[:20])) == "11111110000001000001"


def test_prbs7_period():
    assert all(BITS[n + 127] == BITS[n] for n in range(len(BITS) - 127))
    assert sum(BITS[:127]) == 64
    assert sum(BITS[20:147]) == 64
    assert len(set(BITS[:127])) == 2


def test_manchester_levels():
    assert len(LEVELS) == 2 * len(BITS) == 320
    for bit, first, second in zip(BITS, LEVELS[0::2], LEVELS[1::2]):
        assert (first, second) == ((1, -1) if bit else (-1, 1))


def test_link_window():
    first, count = stimulus.LINK_FIRST_HALF, stimulus.LINK_COUNT
    assert first * stimulus.HALF_SYMBOL_S == pytest.approx(2.0e-6)
    assert count == 254
    assert stimulus.transitions(LEVELS, first, count) == 190
    window = LEVELS[first:first + count]
    assert window.count(1) == window.count(-1) == 127


# Written files

def test_command_figures(written):
    _, stdout = written
    assert stdout.split("\n")[:2] == ["link_ones = 64", "link_transitions = 190"]


def test_record(written):
    out, _ = written
    record = json.loads((out / "prbs7.json").read_text())
    assert record["half_symbol_s"] == 5e-8
    assert record["edge_s"] == 2e-9
    assert record["bits"] == BITS
    assert record["levels"] == LEVELS
    assert record["link"] == {"first_half": 40, "count": 254}
    assert eye.read_stimulus(out / "prbs7.json")["levels"] == LEVELS


def test_subcircuit_text(written):
    out, _ = written
    lines = (out / "tx_data.spice").read_text().splitlines()
    assert "kea_rail/stimulus.py" in lines[0] and lines[0].startswith("*")
    assert lines[1] == ".subckt tx_data pos neg"
    assert lines[2].startswith("v1 pos neg pwl(")
    assert lines[-1] == ".ends tx_data"


def test_pwl_first_edges(written):
    out, _ = written
    times, volts = pwl_of(out / "tx_data.spice")
    ns = np.round(times * 1e9, 6)

    # Bits 1111111 then 0: every boundary changes up to 650 ns, none at 700 ns
    expected = [(0, 0.075)]
    level = 0.075
    for boundary in [50 * k for k in range(1, 14)] + [750]:
        expected += [(boundary, level), (boundary + 2, -level)]
        level = -level
    count = len(expected)
    assert ns[:count].tolist() == pytest.approx([time for time, _ in expected])
    assert volts[:count].tolist() == pytest.approx([level for _, level in expected])


def test_pwl_ramps_and_levels(written):
    out, _ = written
    times, volts = pwl_of(out / "tx_data.spice")
    assert np.all(np.diff(times) > 0)
    assert times[-1] == pytest.approx(16.0e-6)

    # Each ramp starts on a boundary and lasts 2 ns
    ramps = np.flatnonzero(np.diff(volts) != 0)
    starts = times[ramps] * 1e9
    assert np.allclose((times[ramps + 1] - times[ramps]) * 1e9, 2.0)
    assert np.allclose(starts, np.round(starts / 50) * 50)
    changes = [k for k in range(1, len(LEVELS)) if LEVELS[k] != LEVELS[k - 1]]
    assert np.allclose(starts, 50.0 * np.array(changes))

    # Levels match mid-way through every half-symbol
    middles = (np.arange(len(LEVELS)) + 0.5) * 50e-9
    assert np.allclose(np.interp(middles, times, volts), 0.075 * np.array(LEVELS))


@pytest.mark.parametrize("name, stop_us", [("tx_data.spice", 16), ("frames.spice", 11.6)])
def test_ngspice_reads_pwl(written, tmp_path, name, stop_us):
    out, _ = written
    levels = LEVELS if name == "tx_data.spice" else stimulus.frames_levels()
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    # Simulate the source alone and save it as the benches do
    deck = tmp_path / "pwl_check.spice"
    wave = tmp_path / "pwl_check.dat"
    deck.write_text(f"""* tx_data read-back check
.include {out / name}
x1 p 0 tx_data
r1 p 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {stop_us}u
wrdata {wave} v(p)
.endc
.end
""")
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"^\s*error", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE)

    # Check levels and the first ramp
    data = eye.read_wave(wave, ("v(p)",))
    middles = (np.arange(len(levels)) + 0.5) * 50e-9
    assert np.allclose(np.interp(middles, data["time"], data["v(p)"]), 0.075 * np.array(levels),
                       atol=1e-6)
    assert np.interp([50e-9, 51e-9, 52e-9], data["time"], data["v(p)"]) == pytest.approx(
        [0.075, 0.0, -0.075], abs=1e-6)


# Frames bench

FRAME_LEVELS = stimulus.frames_levels()


def test_frames_layout():
    assert len(FRAME_LEVELS) == stimulus.FRAMES_HALVES == 232
    assert stimulus.FRAMES_HALVES * 50e-9 == pytest.approx(stimulus.FRAMES_STOP_S)
    assert FRAME_LEVELS[:32] == [1, -1] * 16
    assert FRAME_LEVELS[96:152] == [1, -1] * 28
    assert FRAME_LEVELS[216:] == [1, -1] * 8

    # Each sync opens where the constants say, and the check closes 64 half-symbols on
    sync = [1 if half else -1 for half in frame.SYNC]
    for first, last, start, end in zip(stimulus.FRAME_SYNC_FIRST, stimulus.FRAME_CHECK_LAST,
                                       stimulus.FRAME_SYNC_START_S, stimulus.FRAME_CHECK_END_S):
        assert FRAME_LEVELS[first:first + 16] == sync
        assert last - first + 1 == frame.FRAME_HALVES
        assert first * 50e-9 == pytest.approx(start)
        assert (last + 1) * 50e-9 == pytest.approx(end)


def test_frames_fields():
    assert stimulus.FRAME_ADDRESSES == (0x26, 0xA6)
    assert stimulus.FRAME_COMMANDS == (0x3C, 0x4B)
    for address, command, check, first in zip(stimulus.FRAME_ADDRESSES, stimulus.FRAME_COMMANDS,
                                              stimulus.FRAME_CHECKS, stimulus.FRAME_SYNC_FIRST):
        assert check == frame.crc8((address, command))
        halves = [1 if level > 0 else 0 for level in FRAME_LEVELS[first + 16:first + 64]]
        expected = frame.manchester_halves(frame.field_bits(address) + frame.field_bits(command)
                                           + frame.field_bits(check))
        assert halves == expected


def test_frames_record(written):
    out, _ = written
    record = json.loads((out / "frames.json").read_text())
    assert record["half_symbol_s"] == 5e-8
    assert record["edge_s"] == 2e-9
    assert record["levels"] == FRAME_LEVELS
    assert record["own_address"] == 0xA6
    assert record["frames"] == [
        {"address": 0x26, "command": 0x3C, "check": 0x64, "sync_first_half": 32,
         "check_last_half": 95, "accept": False},
        {"address": 0xA6, "command": 0x4B, "check": 0x90, "sync_first_half": 152,
         "check_last_half": 215, "accept": True},
    ]


def test_frames_subcircuit(written):
    out, _ = written
    lines = (out / "frames.spice").read_text().splitlines()
    assert "kea_rail/stimulus.py" in lines[0] and lines[0].startswith("* tx_data:")
    assert lines[1] == ".subckt tx_data pos neg"
    assert lines[2].startswith("v1 pos neg pwl(")
    assert lines[-1] == ".ends tx_data"

    # Ramps of 2 ns on boundaries, 150 mV steps, levels as recorded
    times, volts = pwl_of(out / "frames.spice")
    assert np.all(np.diff(times) > 0)
    assert times[-1] == pytest.approx(11.6e-6)
    ramps = np.flatnonzero(np.diff(volts) != 0)
    assert np.allclose((times[ramps + 1] - times[ramps]) * 1e9, 2.0)
    assert np.allclose(np.abs(np.diff(volts)[ramps]), 0.15)
    changes = [k for k in range(1, len(FRAME_LEVELS)) if FRAME_LEVELS[k] != FRAME_LEVELS[k - 1]]
    assert np.allclose(times[ramps] * 1e9, 50.0 * np.array(changes))
    middles = (np.arange(len(FRAME_LEVELS)) + 0.5) * 50e-9
    assert np.allclose(np.interp(middles, times, volts), 0.075 * np.array(FRAME_LEVELS))
