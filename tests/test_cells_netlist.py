# Kit-cell netlist tests

import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "cells_netlist.py"

spec = importlib.util.spec_from_file_location("cells_netlist", TOOL)
cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cells)

KIT = """* two kit cells
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
"""

LIBRARY = {
    "sky130_fd_sc_hd__buf_1": {"attributes": {"blackbox": 1},
                               "ports": {"A": {"direction": "input"}, "X": {"direction": "output"}}},
    "sky130_fd_sc_hd__inv_1": {"attributes": {"blackbox": 1},
                               "ports": {"A": {"direction": "input"}, "Y": {"direction": "output"}}},
}


def buffers(pairs):
    return {f"b{n}": {"type": "sky130_fd_sc_hd__buf_1", "connections": {"A": [a], "X": [x]}}
            for n, (a, x) in enumerate(pairs)}


def split_design():
    """A 2-bit bus in and out after splitnets -ports, its bits declared out of order."""
    ports = {
        "en": {"direction": "input", "bits": [2]},
        "d[1]": {"direction": "input", "bits": [4]},
        "d[0]": {"direction": "input", "bits": [3]},
        "q[0]": {"direction": "output", "bits": [5]},
        "q[1]": {"direction": "output", "bits": [6]},
        "ok": {"direction": "output", "bits": [7]},
    }
    top = {"ports": ports, "cells": buffers([(3, 5), (4, 6), (2, 7)]), "netnames": {}}
    return {"modules": {"top": top, **LIBRARY}}


def header(text):
    line = next(line for line in text.splitlines() if line.startswith(".subckt"))
    return line.split()[2:]


def write(tmp_path, design):
    (tmp_path / "design.json").write_text(json.dumps(design))
    (tmp_path / "kit.spice").write_text(KIT)
    return subprocess.run([sys.executable, str(TOOL), str(tmp_path / "design.json"), str(tmp_path / "kit.spice"),
                           str(tmp_path / "cells.spice"), "--top", "top", "--name", "top_cells"],
                          capture_output=True, text=True, timeout=60)


# Pin order

def test_split_bus_runs_from_its_lowest_bit(tmp_path):
    result = write(tmp_path, split_design())
    print(result.stderr, file=sys.stderr)
    assert result.returncode == 0
    assert header((tmp_path / "cells.spice").read_text()) == ["en", "d_0", "d_1", "q_0", "q_1", "ok", "vccd", "vss"]


def test_whole_bus_uses_its_declared_indices():
    # a [4:3] bus as one port, bit position 0 is index 3
    module = {"ports": {"a": {"direction": "input", "bits": [2, 3], "offset": 3},
                        "y": {"direction": "output", "bits": [4, 5], "offset": 3, "upto": 1}}}
    ports, order = cells.port_bits(module)
    assert order == [("a_3", "input"), ("a_4", "input"), ("y_3", "output"), ("y_4", "output")]
    assert ports == {2: "a_3", 3: "a_4", 4: "y_4", 5: "y_3"}


def test_bit_names_may_not_collide():
    module = {"ports": {"d[0]": {"direction": "input", "bits": [2]},
                        "d_0": {"direction": "input", "bits": [3]}}}
    with pytest.raises(cells.NetlistError, match="d_0"):
        cells.port_bits(module)


def test_port_without_cell_fails(tmp_path):
    design = split_design()
    design["modules"]["top"]["cells"] = buffers([(3, 5), (4, 6)])
    result = write(tmp_path, design)
    assert result.returncode != 0
    assert not (tmp_path / "cells.spice").exists()
