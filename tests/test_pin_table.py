# Pin table tests

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def table(path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "pin_table.py"), str(path)],
                            capture_output=True, text=True)
    return result


def test_edges_and_positions():
    result = table(ROOT / "tests" / "cases" / "pin_table.lef")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[2] == "| a | input | met2 | north | x 5.00, 0.20 by 1.00 |"
    assert lines[3] == "| y | output | met3 | east | y 3.00, 0.60 by 0.40 |"
    assert lines[4] == "| vss | inout | met4 | straps | x 2.00 to 3.60, 12.00 to 13.60; y 0.00 to 8.00 |"


def test_pin_without_rectangle_fails(tmp_path):
    text = (ROOT / "tests" / "cases" / "pin_table.lef").read_text()
    broken = tmp_path / "broken.lef"
    broken.write_text(text.replace("        RECT 4.900 9.000 5.100 10.000 ;\n", ""))
    result = table(broken)
    assert result.returncode != 0
    assert "pin a has no rectangle" in result.stderr
