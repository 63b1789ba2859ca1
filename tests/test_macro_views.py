# The macro's Verilog view against its schematic

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SUPPLIES = ("vdd", "vccd", "vss")


def verilog_ports(text):
    """Bit names and directions of the view's ports, and the supplies under USE_POWER_PINS."""
    header = text[text.index("module kea_rail"):text.index(");")]
    power = header[header.index("`ifdef USE_POWER_PINS"):header.index("`endif")]
    ports, supplies = [], []
    for line in header.splitlines():
        found = re.match(r"\s*(input|output|inout)\s*(\[(\d+):(\d+)\])?\s*(\w+)", line)
        if not found:
            continue
        direction, _, high, low, name = found.groups()
        if high is None:
            bits = [name]
        else:
            step = -1 if int(high) > int(low) else 1
            bits = [f"{name}[{index}]" for index in range(int(high), int(low) + step, step)]
        (supplies if line in power else ports).extend((bit, direction) for bit in bits)
    return ports, supplies


def schematic_ports(text):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt kea_rail "))
    words = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def test_view_has_the_schematic_ports_in_order():
    ports, supplies = verilog_ports((ROOT / "verilog" / "kea_rail.v").read_text())
    schematic = schematic_ports((ROOT / "spice" / "kea_rail.spice").read_text())
    assert [name for name, _ in supplies] == list(SUPPLIES)
    assert all(direction == "inout" for _, direction in supplies)
    assert list(SUPPLIES) + [name for name, _ in ports] == schematic


def test_outputs_are_the_logic_and_receiver_outputs():
    ports, _ = verilog_ports((ROOT / "verilog" / "kea_rail.v").read_text())
    outputs = {name for name, direction in ports if direction == "output"}
    assert outputs == {"rx_data", "ready", "idle", "wake_cpu", "cmd_valid"} | {f"cmd[{i}]" for i in range(8)}
