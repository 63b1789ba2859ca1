# Command frame counter

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from kea_rail.eye import (ENABLE, READY, SLACK_S, VCCD, InputError, MeasureError, enable_and_ready,
                          logic_states, read_wave)

CMD_VALID = "v(cmd_valid)"
WAKE = "v(wake_cpu)"
COMMAND = tuple(f"v(cmd{bit})" for bit in range(7, -1, -1))
COLUMNS = (VCCD, ENABLE, READY, CMD_VALID, WAKE) + COMMAND

# A command must appear within this many half-symbols of the end of its check
ANSWER_HALVES = 3


def read_record(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
        half_symbol = float(record["half_symbol_s"])
        frames = [{"address": entry["address"], "command": entry["command"],
                   "last_half": entry["check_last_half"], "accept": entry["accept"]}
                  for entry in record["frames"]]
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        raise InputError(f"cannot use frame record {path}: {type(error).__name__} {error}")

    # Check the fields the counter relies on
    if not (0 < half_symbol < 1e-6):
        raise InputError(f"{path}: half_symbol_s {half_symbol} out of range")
    if not frames:
        raise InputError(f"{path}: no frames")
    for entry in frames:
        fields = (entry["address"], entry["command"], entry["last_half"])
        if not all(isinstance(value, int) and not isinstance(value, bool) for value in fields):
            raise InputError(f"{path}: address, command and check_last_half must be integers")
        if not (0 <= entry["address"] <= 0xFF and 0 <= entry["command"] <= 0xFF
                and entry["last_half"] >= 0):
            raise InputError(f"{path}: frame {entry} out of range")
        if not isinstance(entry["accept"], bool):
            raise InputError(f"{path}: accept must be true or false")
        entry["end_s"] = (entry["last_half"] + 1) * half_symbol
    return {"half_symbol_s": half_symbol, "frames": frames}


def crossings(times, difference):
    # Find every crossing of zero, interpolated, as (time, rising)
    states = difference > 0
    found = []
    for i in np.flatnonzero(states[1:] != states[:-1]):
        at = times[i] + (times[i + 1] - times[i]) * difference[i] / (difference[i] - difference[i + 1])
        found.append((float(at), bool(states[i + 1])))
    return found


def pulses(times, valid, threshold):
    # Pair each rise of cmd_valid with the fall after it
    difference = np.asarray(valid, dtype=float) - threshold
    edges = crossings(times, difference)
    if difference[0] > 0:
        edges.insert(0, (float(times[0]), True))
    if edges and edges[-1][1]:
        raise MeasureError(f"cmd_valid rises at {edges[-1][0] * 1e6:.4f} us and is still high "
                           f"at the end of the waveform")
    return [(edges[i][0], edges[i + 1][0]) for i in range(0, len(edges), 2)]


def command_at(wave, threshold, at):
    # Read cmd[7:0], most significant bit first
    value = 0
    limit = np.interp(at, wave["time"], threshold)
    for column in COMMAND:
        value = (value << 1) | int(np.interp(at, wave["time"], wave[column]) > limit)
    return value


def match(found, frames, half_symbol):
    # Give each frame to be accepted the first pulse that answers it
    answered = set()
    missed = 0
    for entry in frames:
        if not entry["accept"]:
            continue
        start, stop = entry["end_s"] - SLACK_S, entry["end_s"] + ANSWER_HALVES * half_symbol + SLACK_S
        hits = [i for i, (rise, _, command) in enumerate(found)
                if i not in answered and start <= rise <= stop and command == entry["command"]]
        if hits:
            answered.add(hits[0])
        else:
            missed += 1
    return missed, answered


def wake_faults(wave, threshold, frames, half_symbol):
    # Check that wake stays low until the first accepted check ends and is high soon after
    times = wave["time"]
    difference = wave[WAKE] - threshold
    accepted = [entry["end_s"] for entry in frames if entry["accept"]]
    first_end = min(accepted) if accepted else times[-1]
    early = bool(logic_states(times, difference, times[0], first_end).any())
    late = False
    if accepted:
        settled = first_end + ANSWER_HALVES * half_symbol
        late = not logic_states(times, difference, settled, times[-1]).all()
    return early, late


def run(wave, record):
    times = wave["time"]
    half_symbol = record["half_symbol_s"]
    frames = record["frames"]
    needed = max(entry["end_s"] for entry in frames) + ANSWER_HALVES * half_symbol
    if times[-1] < needed - SLACK_S:
        raise InputError(f"waveform ends at {times[-1] * 1e6:.4f} us, before the last frame's "
                         f"answer window closes at {needed * 1e6:.4f} us")
    threshold = wave[VCCD] / 2

    # Find enable and ready
    t_enable, t_ready = enable_and_ready(times, wave, threshold)
    print(f"frames: enable at {t_enable * 1e6:.4f} us, ready at {t_ready * 1e6:.4f} us",
          file=sys.stderr)

    # Read every cmd_valid pulse
    found = []
    for rise, fall in pulses(times, wave[CMD_VALID], threshold):
        found.append((rise, fall, command_at(wave, threshold, (rise + fall) / 2)))

    # Match pulses to the frames to be accepted
    missed, answered = match(found, frames, half_symbol)
    for i, (rise, fall, command) in enumerate(found):
        verdict = "answers a frame" if i in answered else "answers no frame"
        print(f"frames: cmd_valid {rise * 1e6:.4f} to {fall * 1e6:.4f} us, command 0x{command:02X}, "
              f"{verdict}", file=sys.stderr)
    false = len(found) - len(answered)

    # Check wake_cpu
    early, late = wake_faults(wave, threshold, frames, half_symbol)
    if early:
        print("frames: wake_cpu is high before the first frame to be accepted", file=sys.stderr)
    if late:
        print("frames: wake_cpu is low after the first frame to be accepted", file=sys.stderr)
    print(f"frame_missed = {missed + late}")
    print(f"frame_false = {false + early}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kea_rail.frames")
    parser.add_argument("wave", type=Path, help="ngspice wrdata file")
    parser.add_argument("record", type=Path, help="frames.json from kea_rail.stimulus")
    args = parser.parse_args(argv)

    try:
        record = read_record(args.record)
        wave = read_wave(args.wave, COLUMNS)
        print(f"frames: {len(wave['time'])} points to {wave['time'][-1] * 1e6:.3f} us "
              f"from {args.wave}", file=sys.stderr)
        run(wave, record)
    except (InputError, MeasureError) as error:
        print(f"frames: error: {error}", file=sys.stderr)
        return error.exit_status
    return 0


if __name__ == "__main__":
    sys.exit(main())
