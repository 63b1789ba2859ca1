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
