# Half-symbol error counter

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

SAMPLE_S = 48e-9
HOLD_START_S = 25e-9
MIN_CLEAN_HALVES = 40

# Boundaries are compared with 1 ps of slack, so an edge printed exactly on a
# boundary is not moved to the next half-symbol by rounding.
SLACK_S = 1e-12

RX = "v(rx_data)"
VCCD = "v(vccd)"
READY = "v(ready)"
ENABLE = "v(enable)"


class InputError(Exception):
    exit_status = 2


class MeasureError(Exception):
    exit_status = 3


def read_wave(path, columns):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read waveform {path}: {error}")

    # Skip leading '#' lines, which the committed test waveforms use to name
    # their generator, then take the header of names
    lines = text.splitlines()
    index = 0
    while index < len(lines) and (not lines[index].strip() or lines[index].lstrip().startswith("#")):
        index += 1
    if index == len(lines):
        raise InputError(f"{path}: no header line")
    names = lines[index].split()
    missing = [name for name in ("time",) + tuple(columns) if name not in names]
    if missing:
        raise InputError(f"{path}: header lacks column {', '.join(missing)}")
    if len(set(names)) != len(names):
        raise InputError(f"{path}: header repeats a column name")

    # Parse every row, refusing anything that is not a full row of finite numbers
    rows = []
    for number, line in enumerate(lines[index + 1:], start=index + 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise InputError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}:{number}: not a number in '{line.strip()}'")
        if not all(math.isfinite(value) for value in row):
            raise InputError(f"{path}:{number}: non-finite value in '{line.strip()}'")
        rows.append(row)
    if len(rows) < 2:
        raise InputError(f"{path}: {len(rows)} data rows, at least 2 needed")

    # Check the time axis
    data = np.array(rows)
    wave = {name: data[:, names.index(name)] for name in ("time",) + tuple(columns)}
    steps = np.diff(wave["time"])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0))
        raise InputError(f"{path}: time does not increase after {wave['time'][bad]:.9e} s")
    return wave


def read_stimulus(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
        half_symbol = float(record["half_symbol_s"])
        edge = float(record["edge_s"])
        levels = record["levels"]
        first = record["link"]["first_half"]
        count = record["link"]["count"]
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        raise InputError(f"cannot use stimulus record {path}: {type(error).__name__} {error}")

    # Check the fields the counter relies on
    if not (SAMPLE_S < half_symbol < 1e-6) or not (0 <= edge < half_symbol):
        raise InputError(f"{path}: half_symbol_s {half_symbol} or edge_s {edge} out of range")
    if not isinstance(levels, list) or not levels or any(level not in (1, -1) for level in levels):
        raise InputError(f"{path}: levels must be a list of +1 and -1")
    if not all(isinstance(value, int) for value in (first, count)):
        raise InputError(f"{path}: link first_half and count must be integers")
    if first < 1 or count < 1 or first + count > len(levels):
        raise InputError(f"{path}: link window {first}+{count} outside {len(levels)} half-symbols")
    return {"half_symbol_s": half_symbol, "edge_s": edge, "levels": levels,
            "first_half": first, "count": count}


def logic_states(times, difference, start, stop):
    inside = slice(np.searchsorted(times, start, "right"), np.searchsorted(times, stop, "left"))
    ends = np.interp([start, stop], times, difference)
    return np.concatenate(([ends[0]], difference[inside], [ends[1]])) > 0


def half_symbol_errors(times, rx, threshold, levels, first, count, half_symbol=50e-9):
    times = np.asarray(times, dtype=float)
    difference = np.asarray(rx, dtype=float) - threshold
    halves = np.arange(first, first + count)
    boundaries = halves * half_symbol
    if boundaries[0] + HOLD_START_S < times[0] or boundaries[-1] + SAMPLE_S > times[-1]:
        raise ValueError("half-symbols extend beyond the waveform")

    # Sample each half-symbol late in its hold phase
    samples = np.interp(boundaries + SAMPLE_S, times, difference) > 0
    expected = np.asarray(levels)[halves] > 0
    errors = samples != expected

    # Flag any threshold crossing inside a hold phase
    for index, boundary in enumerate(boundaries):
        states = logic_states(times, difference, boundary + HOLD_START_S, boundary + half_symbol)
        if states.min() != states.max():
            errors[index] = True
    return errors


def count_errors(times, rx, threshold, levels, first, count, half_symbol=50e-9):
    return int(half_symbol_errors(times, rx, threshold, levels, first, count, half_symbol).sum())


def first_crossing(times, difference, start, stop, rising):
    inside = slice(np.searchsorted(times, start, "right"), np.searchsorted(times, stop, "left"))
    grid = np.concatenate(([start], times[inside], [stop]))
    values = np.concatenate((np.interp([start], times, difference), difference[inside],
                             np.interp([stop], times, difference)))
    before, after = values[:-1], values[1:]
    if rising:
        hits = np.flatnonzero((before <= 0) & (after > 0))
    else:
        hits = np.flatnonzero((before > 0) & (after <= 0))
    if hits.size == 0:
        return None
    i = hits[0]
    return grid[i] + (grid[i + 1] - grid[i]) * before[i] / (before[i] - after[i])


def worst_delay(times, rx, threshold, levels, first, count, half_symbol=50e-9, edge=2e-9):
    times = np.asarray(times, dtype=float)
    difference = np.asarray(rx, dtype=float) - threshold
    if first < 1:
        raise ValueError("the first half-symbol has no previous level")
    if first * half_symbol < times[0] or (first + count) * half_symbol > times[-1]:
        raise ValueError("half-symbols extend beyond the waveform")

    # Time every expected edge from the middle of the rail ramp
    worst, worst_half, missing = None, None, []
    for k in range(first, first + count):
        if levels[k] == levels[k - 1]:
            continue
        boundary = k * half_symbol
        crossing = first_crossing(times, difference, boundary, boundary + half_symbol, levels[k] > 0)
        if crossing is None:
            missing.append(k)
            continue
        delay = crossing - (boundary + edge / 2)
        if worst is None or delay > worst:
            worst, worst_half = delay, k
    if missing:
        shown = ", ".join(str(k) for k in missing[:8]) + (" ..." if len(missing) > 8 else "")
        raise MeasureError(f"{len(missing)} expected edges have no output crossing "
                           f"within their half-symbol (half-symbols {shown})")
    if worst is None:
        raise MeasureError("no expected edge in the window")
    return worst, worst_half


def rising_edge(times, signal, threshold):
    times = np.asarray(times, dtype=float)
    difference = np.asarray(signal, dtype=float) - threshold
    return first_crossing(times, difference, times[0], times[-1], rising=True)


def first_valid_bit(times, rx, threshold, levels, t_ready, half_symbol=50e-9):
    times = np.asarray(times, dtype=float)

    # Take every half-symbol whose sample falls inside the waveform
    last = min(len(levels), math.floor((times[-1] - SAMPLE_S + SLACK_S) / half_symbol) + 1) - 1
    first_ready = max(0, math.ceil(t_ready / half_symbol - SLACK_S / half_symbol))
    first_pair = 2 * math.ceil(first_ready / 2)
    if first_ready > last:
        raise MeasureError(f"ready rises at {t_ready * 1e6:.4f} us, after the last sampled half-symbol")
    errors = half_symbol_errors(times, rx, threshold, levels, first_ready,
                                last - first_ready + 1, half_symbol)

    # Start after the last error, on a bit boundary
    wrong = np.flatnonzero(errors) + first_ready
    start = first_pair
    if wrong.size and wrong[-1] >= first_pair:
        start = 2 * (int(wrong[-1]) // 2 + 1)
    clean = last - start + 1
    if clean < MIN_CLEAN_HALVES:
        raise MeasureError(f"{max(clean, 0)} correct half-symbols from half-symbol {start} "
                           f"to the end of the waveform, at least {MIN_CLEAN_HALVES} needed")
    return start // 2, int(errors.sum())


def run_link(wave, stimulus):
    half_symbol = stimulus["half_symbol_s"]
    first, count = stimulus["first_half"], stimulus["count"]
    start, stop = first * half_symbol, (first + count) * half_symbol
    times = wave["time"]
    if times[0] > start or times[-1] < stop:
        raise InputError(f"waveform spans {times[0] * 1e6:.3f} to {times[-1] * 1e6:.3f} us, "
                         f"the link window {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    print(f"eye: link window {start * 1e6:.3f} to {stop * 1e6:.3f} us, {count} half-symbols",
          file=sys.stderr)

    # Count errors, then time the edges
    threshold = wave[VCCD] / 2
    errors = count_errors(times, wave[RX], threshold, stimulus["levels"], first, count, half_symbol)
    print(f"errors = {errors}", flush=True)
    worst, worst_half = worst_delay(times, wave[RX], threshold, stimulus["levels"],
                                    first, count, half_symbol, stimulus["edge_s"])
    print(f"eye: worst edge at half-symbol {worst_half}", file=sys.stderr)
    print(f"tpd_ns = {worst * 1e9:.3f}")


def enable_and_ready(times, wave, threshold):
    # Time the first rise of enable and of ready through the logic threshold
    t_enable = rising_edge(times, wave[ENABLE], threshold)
    if t_enable is None:
        raise MeasureError("enable never rises through vccd/2")
    t_ready = rising_edge(times, wave[READY], threshold)
    if t_ready is None:
        raise MeasureError("ready never rises through vccd/2")
    return t_enable, t_ready


def run_wake(wave, stimulus):
    times = wave["time"]
    threshold = wave[VCCD] / 2

    # Find enable and ready
    t_enable, t_ready = enable_and_ready(times, wave, threshold)
    print(f"eye: enable at {t_enable * 1e6:.4f} us, ready at {t_ready * 1e6:.4f} us",
          file=sys.stderr)

    # Find the first bit after which every half-symbol is correct
    half_symbol = stimulus["half_symbol_s"]
    bit, errors = first_valid_bit(times, wave[RX], threshold, stimulus["levels"], t_ready,
                                  half_symbol)
    first_bit = (2 * bit + 1) * half_symbol + SAMPLE_S - t_enable
    print(f"eye: first valid bit {bit}", file=sys.stderr)
    print(f"first_bit_us = {first_bit * 1e6:.4f}")
    print(f"errors_after_ready = {errors}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kea_rail.eye")
    parser.add_argument("mode", choices=("link", "wake"))
    parser.add_argument("wave", type=Path, help="ngspice wrdata file")
    parser.add_argument("stimulus", type=Path, help="prbs7.json from kea_rail.stimulus")
    args = parser.parse_args(argv)

    columns = (RX, VCCD) if args.mode == "link" else (RX, VCCD, READY, ENABLE)
    try:
        stimulus = read_stimulus(args.stimulus)
        wave = read_wave(args.wave, columns)
        print(f"eye: {len(wave['time'])} points to {wave['time'][-1] * 1e6:.3f} us "
              f"from {args.wave}", file=sys.stderr)
        if args.mode == "link":
            run_link(wave, stimulus)
        else:
            run_wake(wave, stimulus)
    except (InputError, MeasureError) as error:
        print(f"eye: error: {error}", file=sys.stderr)
        return error.exit_status
    return 0


if __name__ == "__main__":
    sys.exit(main())
