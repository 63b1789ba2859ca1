# Command frame

import itertools

import numpy as np

SYNC = (1, 1, 1, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 0, 0)
PREAMBLE_BITS = 8
FIELD_BITS = 8
CRC_POLYNOMIAL = 0x07
OWN_ADDRESS = 0xA6

# Sync, address, command and check, in half-symbols
FRAME_HALVES = len(SYNC) + 2 * 3 * FIELD_BITS


def crc8(data):
    # Shift each byte in from its top bit, with no reflection and no final XOR
    check = 0
    for byte in data:
        check ^= byte
        for _ in range(8):
            check = ((check << 1) ^ CRC_POLYNOMIAL if check & 0x80 else check << 1) & 0xFF
    return check


def field_bits(value):
    return [(value >> shift) & 1 for shift in range(FIELD_BITS - 1, -1, -1)]


def frame_bits(address, command):
    check = crc8((address, command))
    return field_bits(address) + field_bits(command) + field_bits(check)


def manchester_halves(bits):
    # A one is high then low, a zero low then high
    halves = []
    for bit in bits:
        halves.extend((1, 0) if bit else (0, 1))
    return halves


def frame_half_symbols(address, command, preamble_bits=PREAMBLE_BITS):
    if preamble_bits < PREAMBLE_BITS:
        raise ValueError(f"a preamble of {preamble_bits} bits, at least {PREAMBLE_BITS} needed")
    return (manchester_halves([1] * preamble_bits) + list(SYNC)
            + manchester_halves(frame_bits(address, command)))


def distance(first, second):
    return sum(a != b for a, b in zip(first, second, strict=True))


def data_windows(length=len(SYNC)):
    # Take every window of valid Manchester data, on the symbol phase and half a symbol off it
    for bits in itertools.product((0, 1), repeat=length // 2 + 1):
        halves = manchester_halves(bits)
        yield tuple(halves[:length])
        yield tuple(halves[1:length + 1])


def data_distance():
    return min(distance(window, SYNC) for window in data_windows())


def frame_distance(data_bits=16):
    # Slide the sync along preamble, sync and every following run of data bits
    bits = (np.arange(2 ** data_bits)[:, None] >> np.arange(data_bits - 1, -1, -1)) & 1
    data = np.repeat(bits, 2, axis=1)
    data[:, 1::2] ^= 1
    lead = manchester_halves([1] * PREAMBLE_BITS) + list(SYNC)
    halves = np.hstack((np.tile(lead, (len(data), 1)), data))
    windows = np.lib.stride_tricks.sliding_window_view(halves, len(SYNC), axis=1)
    distances = np.sum(windows != np.array(SYNC), axis=2)
    distances[:, 2 * PREAMBLE_BITS] = len(SYNC)
    return int(distances.min())
