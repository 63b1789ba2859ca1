# Command frame tests

import json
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
sys.path.insert(0, str(ROOT))

from kea_rail import frame, stimulus  # noqa: E402


# Frame definition

def test_crc_check_value():
    assert frame.crc8(b"123456789") == 0xF4
    assert frame.crc8(b"") == 0x00
    assert frame.crc8((0x80,)) == 0x89


def test_crc_of_a_whole_frame_is_zero():
    for address, command in ((0x25, 0x3C), (0xA5, 0xC3), (0x00, 0xFF)):
        assert frame.crc8((address, command, frame.crc8((address, command)))) == 0


def test_fields_go_most_significant_bit_first():
    assert frame.field_bits(0xA5) == [1, 0, 1, 0, 0, 1, 0, 1]
    assert frame.frame_bits(0x25, 0x3C) == (frame.field_bits(0x25) + frame.field_bits(0x3C)
                                            + frame.field_bits(0x5B))
    assert frame.manchester_halves([1, 0]) == [1, 0, 0, 1]


def test_sync_pattern():
    assert int("".join(map(str, frame.SYNC)), 2) == 0xED18
    text = "".join(map(str, frame.SYNC))
    assert "111" in text and "000" in text
    assert sum(frame.SYNC) == 8


def test_frame_lengths():
    assert frame.FRAME_HALVES == 64
    assert frame.FRAME_HALVES * stimulus.HALF_SYMBOL_S == pytest.approx(3.2e-6)
    halves = frame.frame_half_symbols(0xA5, 0xC3)
    assert len(halves) == 80
    assert len(halves) * stimulus.HALF_SYMBOL_S == pytest.approx(4.0e-6)
    assert halves[:16] == [1, 0] * 8
    assert tuple(halves[16:32]) == frame.SYNC
    assert len(frame.frame_half_symbols(0xA5, 0xC3, preamble_bits=12)) == 88
    with pytest.raises(ValueError):
        frame.frame_half_symbols(0xA5, 0xC3, preamble_bits=7)


def test_sync_far_from_data():
    # Both phases of every 16 half-symbol data window
    windows = set(frame.data_windows())
    assert (1, 0) * 8 in windows and (0, 0, 1, 1) * 4 in windows
    assert len(windows) > 2 ** 9
    assert frame.data_distance() >= 4
    print(f"sync distance from data: {frame.data_distance()}", file=sys.stderr)


def test_sync_far_from_its_neighbours():
    assert frame.frame_distance() >= 4
    print(f"sync distance along preamble, sync and data: {frame.frame_distance()}", file=sys.stderr)
    halves = frame.frame_half_symbols(0xA5, 0xC3)
    assert frame.distance(halves[16:32], frame.SYNC) == 0


def test_distance_counts_differences():
    assert frame.distance((1, 0, 1), (1, 1, 0)) == 2
    with pytest.raises(ValueError):
        frame.distance((1, 0), (1, 0, 1))


# Counter waveforms

HALF = stimulus.HALF_SYMBOL_S
OWN_END = stimulus.FRAME_CHECK_END_S[1]
OTHER_END = stimulus.FRAME_CHECK_END_S[0]
RAMP = 1e-9
GRID = 10e-9
NAMES = ("time", "v(vccd)", "v(enable)", "v(ready)", "v(cmd_valid)", "v(wake_cpu)") + tuple(
    f"v(cmd{bit})" for bit in range(7, -1, -1))
OWN_COMMAND = stimulus.FRAME_COMMANDS[1]
OTHER_COMMAND = stimulus.FRAME_COMMANDS[0]
STOP = stimulus.FRAMES_STOP_S
ANSWER = (OWN_END + 1.5 * HALF, HALF, OWN_COMMAND)


def step(times, at):
    return np.clip((times - at) / RAMP + 0.5, 0.0, 1.0)


def high_during(times, spans):
    fraction = np.zeros_like(times)
    for rise, fall in spans:
        fraction += step(times, rise) * (1.0 if fall is None else 1.0 - step(times, fall))
    return np.clip(fraction, 0.0, 1.0)


def waveform(path, pulses=(ANSWER,), wake_at=OWN_END + 2 * HALF, wake_drop=None, stop=STOP,
             ready_at=1.0e-6, drop=(), swap_rows=False, bus_lead=20e-9):
    # Each pulse is (rise, width, command), and the bus holds its command from bus_lead before it
    corners = [0.1e-6, stop]
    corners += [at for at in (ready_at, wake_at, wake_drop) if at is not None]
    for rise, width, _ in pulses:
        corners += [rise - bus_lead, rise] + ([rise + width] if width is not None else [])
    corners = np.array(corners)
    times = np.concatenate((np.arange(0.0, stop, GRID), corners - RAMP / 2, corners + RAMP / 2, [stop]))
    times = np.unique(np.round(times[(times >= 0) & (times <= stop)] * 1e12)) * 1e-12

    # Scale the logic levels by a rail that sags 0.2 V over the run
    rail = 1.8 - 0.2 * times / stop
    columns = {"time": times, "v(vccd)": rail}
    columns["v(enable)"] = rail * step(times, 0.1e-6)
    columns["v(ready)"] = rail * (step(times, ready_at) if ready_at is not None else 0.0)
    columns["v(cmd_valid)"] = rail * high_during(
        times, [(rise, None if width is None else rise + width) for rise, width, _ in pulses])
    wake = high_during(times, [(wake_at, wake_drop)]) if wake_at is not None else 0.0 * times
    columns["v(wake_cpu)"] = rail * wake
    changes = [(rise - bus_lead, command) for rise, _, command in pulses]
    bounds = [at for at, _ in changes[1:]] + [None]
    for bit in range(8):
        spans = [(at, until) for (at, command), until in zip(changes, bounds) if (command >> bit) & 1]
        columns[f"v(cmd{bit})"] = rail * high_during(times, spans)

    # Write it as ngspice's wrdata does
    names = [name for name in NAMES if name not in drop]
    rows = [" ".join(f"{columns[name][i]:.9e}" for name in names) for i in range(len(times))]
    if swap_rows:
        rows[100], rows[101] = rows[101], rows[100]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    path = tmp_path_factory.mktemp("record") / "frames.json"
    path.write_text(json.dumps(stimulus.frames_record(stimulus.frames_levels())))
    return path


def run_frames(wave, record_path):
    result = subprocess.run([sys.executable, "-m", "kea_rail.frames", str(wave), str(record_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stderr, file=sys.stderr)
    return result


def counts(wave, record_path):
    result = run_frames(wave, record_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split("=")[0].strip() for line in lines] == ["frame_missed", "frame_false"]
    return tuple(int(line.split("=")[1]) for line in lines)


# Counts

def test_correct_run_scores_zero(tmp_path, record):
    wave = waveform(tmp_path / "clean.dat")
    result = run_frames(wave, record)
    assert result.returncode == 0
    assert result.stdout == "frame_missed = 0\nframe_false = 0\n"
    assert "enable at 0.1000 us, ready at 1.0000 us" in result.stderr
    assert (f"cmd_valid {(OWN_END + 1.5 * HALF) * 1e6:.4f} to {(OWN_END + 2.5 * HALF) * 1e6:.4f} us, "
            f"command 0x{OWN_COMMAND:02X}, answers a frame") in result.stderr


@pytest.mark.parametrize("case, pulses, expected", [
    ("missing", (), (1, 0)),
    ("wrong_command", ((OWN_END + 1.5 * HALF, HALF, OTHER_COMMAND),), (1, 1)),
    ("extra", (ANSWER, (7.0e-6, HALF, OWN_COMMAND)), (0, 1)),
    ("other_address", ((OTHER_END + 1.5 * HALF, HALF, OTHER_COMMAND), ANSWER), (0, 1)),
    ("twice", (ANSWER, (OWN_END + 2.8 * HALF, 10e-9, OWN_COMMAND)), (0, 1)),
    ("glitch_before_ready", ((0.5e-6, 2e-9, 0x00), ANSWER), (0, 1)),
])
def test_pulse_counts(tmp_path, record, case, pulses, expected):
    assert counts(waveform(tmp_path / f"{case}.dat", pulses=pulses), record) == expected


@pytest.mark.parametrize("delay_halves, expected", [
    (0.2, (0, 0)),
    (2.5, (0, 0)),
    (4.0, (1, 1)),
    (-0.5, (1, 1)),
])
def test_answer_window(tmp_path, record, delay_halves, expected):
    # Halving or doubling the three half-symbol window changes one of these
    pulse = (OWN_END + delay_halves * HALF, 20e-9, OWN_COMMAND)
    wave = waveform(tmp_path / "window.dat", pulses=(pulse,), wake_at=OWN_END + 2.5 * HALF)
    assert counts(wave, record) == expected


@pytest.mark.parametrize("case, wake, expected", [
    ("early", dict(wake_at=3.0e-6), (0, 1)),
    ("never", dict(wake_at=None), (1, 0)),
    ("late", dict(wake_at=OWN_END + 4 * HALF), (1, 0)),
    ("dropped", dict(wake_drop=OWN_END + 6 * HALF), (1, 0)),
    ("early_and_dropped", dict(wake_at=2.0e-6, wake_drop=OWN_END + 6 * HALF), (1, 1)),
])
def test_wake_counts(tmp_path, record, case, wake, expected):
    assert counts(waveform(tmp_path / f"{case}.dat", **wake), record) == expected


def test_command_bit_order(tmp_path):
    # 0x35 read with its bits reversed is 0xAC, and with its nibbles swapped 0x53
    entries = [{"address": 0xA6, "command": 0x35, "check": frame.crc8((0xA6, 0x35)),
                "sync_first_half": stimulus.FRAME_SYNC_FIRST[1],
                "check_last_half": stimulus.FRAME_CHECK_LAST[1], "accept": True}]
    path = tmp_path / "frames.json"
    path.write_text(json.dumps({"half_symbol_s": HALF, "frames": entries}))
    right = (OWN_END + HALF, HALF, 0x35)
    assert counts(waveform(tmp_path / "right.dat", pulses=(right,)), path) == (0, 0)
    for wrong in (0xAC, 0x53):
        pulse = (OWN_END + HALF, HALF, wrong)
        assert counts(waveform(tmp_path / "wrong.dat", pulses=(pulse,)), path) == (1, 1)


def test_command_settling_after_the_rise(tmp_path, record):
    # The bus reads 0x00 until 10 ns after cmd_valid rises, the command at the middle of the pulse
    wave = waveform(tmp_path / "settling.dat", pulses=((6.0e-6, HALF, 0x00), ANSWER), bus_lead=-10e-9)
    assert counts(wave, record) == (0, 1)


def test_command_read_mid_pulse():
    from kea_rail import frames
    times = np.array([0.0, 10e-9, 11e-9, 30e-9, 31e-9, 60e-9])
    wave = {"time": times}
    for position, column in enumerate(frames.COMMAND):
        high = (0x35 >> (7 - position)) & 1
        wave[column] = np.where((times > 10.5e-9) & (times < 30.5e-9), 1.8 * high, 1.8 * (1 - high))
    threshold = np.full(len(times), 0.9)
    assert frames.command_at(wave, threshold, 20e-9) == 0x35
    assert frames.command_at(wave, threshold, 45e-9) == 0xCA


# Bad inputs

@pytest.mark.parametrize("case, options, status, message", [
    ("missing_column", dict(drop=("v(cmd3)",)), 2, "lacks column v(cmd3)"),
    ("short", dict(stop=OWN_END + 2.8 * HALF, pulses=((OWN_END + 0.5 * HALF, 20e-9, OWN_COMMAND),),
                   wake_at=OWN_END + HALF), 2, "before the last frame's"),
    ("time_backwards", dict(swap_rows=True), 2, "time does not increase"),
    ("stuck_valid", dict(pulses=(ANSWER, (STOP - 0.1e-6, None, OWN_COMMAND))), 3, "still high"),
    ("no_ready", dict(ready_at=None), 3, "ready never rises"),
])
def test_bad_wave_fails(tmp_path, record, case, options, status, message):
    result = run_frames(waveform(tmp_path / f"{case}.dat", **options), record)
    assert result.returncode == status
    assert result.stdout == ""
    assert message in result.stderr


@pytest.mark.parametrize("case, text", [
    ("garbled", "time v(vccd)\n0.0 1.8\nnot numbers\n"),
    ("empty", ""),
    ("binary", None),
])
def test_unreadable_wave_fails(tmp_path, record, case, text):
    path = tmp_path / f"{case}.dat"
    if text is None:
        path.write_bytes(b"\xff\xfe\x00\x81" * 64)
    else:
        path.write_text(text)
    result = run_frames(path, record)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "frames: error:" in result.stderr


def test_garbled_row_fails(tmp_path, record):
    wave = waveform(tmp_path / "clean.dat")
    lines = wave.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    wave.write_text("\n".join(lines) + "\n")
    result = run_frames(wave, record)
    assert result.returncode == 2
    assert "not a number" in result.stderr


def test_missing_wave_fails(tmp_path, record):
    result = run_frames(tmp_path / "no_such_file.dat", record)
    assert result.returncode == 2
    assert result.stdout == ""


@pytest.mark.parametrize("case", ["no_frames_key", "no_last_half", "no_accept", "no_half_symbol",
                                  "empty_frames", "text_command", "not_json", "no_such_file"])
def test_bad_record_fails(tmp_path, record, case):
    content = json.loads(record.read_text())
    entry = content["frames"][1]
    if case == "no_frames_key":
        del content["frames"]
    elif case == "no_last_half":
        del entry["check_last_half"]
    elif case == "no_accept":
        del entry["accept"]
    elif case == "no_half_symbol":
        del content["half_symbol_s"]
    elif case == "empty_frames":
        content["frames"] = []
    elif case == "text_command":
        entry["command"] = "0xC3"
    path = tmp_path / "frames.json"
    if case == "not_json":
        path.write_text("{\"half_symbol_s\": 5e-8,")
    elif case != "no_such_file":
        path.write_text(json.dumps(content))
    result = run_frames(waveform(tmp_path / "clean.dat"), path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "frame record" in result.stderr or "frames.json" in result.stderr
