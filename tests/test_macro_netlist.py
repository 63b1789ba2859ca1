# Routed netlist to SPICE tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "macro_netlist.py"
PORTS = "clk d[0:1] ok q[1:0]"


def convert(tmp_path, verilog=None, ports=PORTS):
    source = CASES / "macro_small.v"
    if verilog is not None:
        source = tmp_path / "case.v"
        source.write_text(verilog)
    output = tmp_path / "top.spice"
    result = subprocess.run([sys.executable, str(TOOL), str(source), str(CASES / "macro_kit.spice"),
                             str(CASES / "macro_kit.lef"), str(output), "--ports", ports],
                            capture_output=True, text=True)
    text = output.read_text() if result.returncode == 0 else ""
    return result, text


def statements(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def edited(old, new):
    text = (CASES / "macro_small.v").read_text()
    assert old in text
    return text.replace(old, new, 1)


def test_small_netlist(tmp_path):
    result, text = convert(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = statements(text)
    assert lines[0].split() == [".subckt", "top", "clk", "d[0]", "d[1]", "ok", "q[1]", "q[0]", "vccd", "vss"]
    assert lines[-1] == ".ends"
    cells = {line.split()[0]: line.split()[1:] for line in lines[1:-1]}
    assert cells == {
        "xANTENNA_1": ["clk", "vss", "vss", "vccd", "vccd", "sky130_fd_sc_hd__diode_2"],
        "x_1_": ["d[1]", "vss", "vss", "vccd", "vccd", "q[1]", "sky130_fd_sc_hd__inv_1"],
        "xcore_flop__DFF_": ["d[0]", "vss", "vss", "vccd", "vccd", "core_sum[0]", "sky130_fd_sc_hd__inv_1"],
        "x_2_": ["core_sum[0]", "vss", "vss", "vccd", "vccd", "q[0]", "sky130_fd_sc_hd__inv_1"],
        "x_3_": ["vss", "vss", "vccd", "vccd", "net1", "x_3__lo_open", "sky130_fd_sc_hd__conb_1"],
        "x_4_": ["net1", "vss", "vss", "vccd", "vccd", "ok", "sky130_fd_sc_hd__inv_1"],
        "x_5_": ["clk", "vss", "vss", "vccd", "vccd", "x_5__y_open", "sky130_fd_sc_hd__inv_1"],
    }
    assert "1 fill_1, 1 tapvpwrvgnd_1" in text


@pytest.mark.parametrize("ports, message", [
    ("clk d[1:0] ok q[1:0] extra", "unknown ['extra']"),
    ("clk d[1:0] q[1:0]", "missing ['ok']"),
    ("clk d[1:0] ok q[1:0] clk", "repeats"),
])
def test_port_order_checked(tmp_path, ports, message):
    result, _ = convert(tmp_path, ports=ports)
    assert result.returncode == 1
    assert message in result.stderr


@pytest.mark.parametrize("old, new, message", [
    (".A(d[1]),", "", "input pin _1_.A"),
    (".A(d[1]),", ".A(1'b0),", "constant"),
    ("output ok;", "output ok;\n assign ok = clk;", "assign is not read"),
    (".HI(net1),\n    .VGND(vss),", ".HI(net1),\n    .VGND(vccd),", "supply pin _3_.VGND is on vccd"),
    (".Y(ok));", ".Y());", "port ok reaches no cell"),
    (".Y(q[0]));", ".Y(q[1]));", "two drivers"),
    (".A(d[1]),", ".A(d[4]),", "d[4] is not a declared bus bit"),
    (" inout vccd;\n", "", "net vccd is not declared"),
    ("sky130_fd_sc_hd__inv_1 _2_", "sky130_fd_sc_hd__inv_9 _2_", "no .subckt in the kit"),
    ("endmodule", "", "no complete module"),
    ("    .Y(ok));", "    .Y(ok)", "expected '.'"),
])
def test_broken_netlist_fails(tmp_path, old, new, message):
    result, _ = convert(tmp_path, verilog=edited(old, new))
    assert result.returncode == 1
    assert message in result.stderr


def test_truncated_netlist_fails(tmp_path):
    text = (CASES / "macro_small.v").read_text()
    result, _ = convert(tmp_path, verilog=text[:text.index(".Y(ok)")])
    assert result.returncode == 1
    assert "text after the last statement" in result.stderr
