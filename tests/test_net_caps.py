# Extracted net capacitance tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import net_caps  # noqa: E402


def pairs():
    return net_caps.read_capacitors((CASES / "net_caps_pair.spice").read_text())


def test_totals_sum_every_capacitor_on_a_net():
    found = pairs()
    assert net_caps.total(found, "outp") == pytest.approx(9.5e-15)
    assert net_caps.total(found, "outn") == pytest.approx(6.5e-15)
    assert net_caps.total(found, "tail") == pytest.approx(3.0e-15)


def test_coupling_ignores_the_order_of_the_nets():
    found = pairs()
    assert net_caps.coupling(found, "outp", "vss") == pytest.approx(6.0e-15)
    assert net_caps.coupling(found, "vss", "outp") == pytest.approx(6.0e-15)
    assert net_caps.coupling(found, "outn", "tail") == pytest.approx(1.0e-15)
    assert net_caps.coupling(found, "outn", "vdd") == 0.0


def test_couplings_list_every_other_net_largest_first():
    found = pairs()
    listed = [(net, round(value * 1e15, 6)) for net, value in net_caps.couplings(found, "outp")]
    assert listed == [("vss", 6.0), ("tail", 2.0), ("outn", 1.5)]
    assert net_caps.couplings(found, "g") == []


def test_mismatch_is_taken_over_the_larger_in_either_order():
    assert net_caps.mismatch_pct(9.5, 6.5) == pytest.approx(100 * 3 / 9.5)
    assert net_caps.mismatch_pct(6.5, 9.5) == pytest.approx(100 * 3 / 9.5)
    with pytest.raises(ValueError):
        net_caps.mismatch_pct(0.0, 0.0)


def test_garbled_and_empty_netlists_fail():
    with pytest.raises(net_caps.NetlistError, match="not a number"):
        net_caps.read_capacitors((CASES / "net_caps_garbled.spice").read_text())
    with pytest.raises(net_caps.NetlistError, match="no capacitor"):
        net_caps.read_capacitors("* empty\n.end\n")


def test_command_prints_the_pair_and_fails_on_an_unknown_net():
    command = [sys.executable, str(ROOT / "tools" / "net_caps.py"), str(CASES / "net_caps_pair.spice")]
    result = subprocess.run(command + ["--pair", "outp", "outn", "--to", "outp", "outn", "tail"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["outp 9.500 fF, outn 6.500 fF, 31.58% apart",
                                          "tail to outp 2.000 fF, to outn 1.000 fF, 50.00% apart"]
    result = subprocess.run(command + ["--pair", "outp", "outx"], capture_output=True, text=True)
    assert result.returncode == 1 and "outx" in result.stderr


def test_command_prints_uncoupled_pairs_and_every_coupling_of_a_net():
    command = [sys.executable, str(ROOT / "tools" / "net_caps.py"), str(CASES / "net_caps_pair.spice")]
    result = subprocess.run(command + ["--to", "outp", "outn", "vdd", "--net", "tail"], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["vdd to outp 0.000 fF, to outn 0.000 fF, neither coupled",
                                          "tail couples to outp 2.000 fF, outn 1.000 fF"]
    result = subprocess.run(command + ["--net", "vbn"], capture_output=True, text=True)
    assert result.returncode == 1 and "vbn" in result.stderr
