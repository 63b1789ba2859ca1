# Model bench tests

import math
import os
import sys
from pathlib import Path

os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from kea_rail import model_bench  # noqa: E402


def threshold_decoder(threshold, calls):
    def decodes(step):
        calls.append(step)
        return step >= threshold
    return decodes


@pytest.mark.parametrize("threshold", [0.0531, 0.1499, 0.0031, 0.075])
def test_bisection_brackets_a_known_threshold(threshold):
    calls = []
    vmin, failing = model_bench.bisect_step(threshold_decoder(threshold, calls), 0.0, 0.150, 0.002)
    assert failing < threshold <= vmin
    assert vmin - failing <= 0.002
    assert calls[0] == 0.150
    assert len(calls) == 1 + math.ceil(math.log2(0.150 / 0.002))


def test_bisection_needs_a_simulated_failure():
    # A stimulus stuck at the top step would decode everywhere
    with pytest.raises(model_bench.BenchError, match="no simulated step failed"):
        model_bench.bisect_step(lambda step: True, 0.0, 0.150, 0.002)


def test_bisection_needs_a_decoding_top():
    with pytest.raises(model_bench.BenchError, match="does not decode"):
        model_bench.bisect_step(lambda step: False, 0.0, 0.150, 0.002)
    with pytest.raises(model_bench.BenchError, match="empty bracket"):
        model_bench.bisect_step(lambda step: True, 0.1, 0.1, 0.002)


def test_printed_takes_a_measure_and_its_echo():
    text = (CASES / "model_frontend.log").read_text()
    values = model_bench.printed(text, ("ls_gain", "tau_s", "extractor_gain"), "frontend")
    assert values == {"ls_gain": 0.9675903, "tau_s": 7.245592e-07, "extractor_gain": 5.247005}


def test_printed_accepts_the_echo_rounded_to_six_digits():
    text = "ripple_im = -1.875304e-01\nripple_im = -1.87530e-01\n"
    assert model_bench.printed(text, ("ripple_im",), "frontend") == {"ripple_im": -0.1875304}


@pytest.mark.parametrize("text, match", [
    ("ls_gain = 0.9\nls_gain = 0.9001\n", "printed as"),
    ("tau_s = 7e-7\n", "no value"),
    ("ls_gain = 0.9x\n", "not a number"),
    ("ls_gain = nan\n", "not finite"),
])
def test_printed_refuses_a_bad_figure(text, match):
    with pytest.raises(model_bench.BenchError, match=match):
        model_bench.printed(text, ("ls_gain",), "frontend")


def test_noise_summary_sums_the_poly_bodies():
    total, resistors = model_bench.noise_summary((CASES / "model_noise_summary.txt").read_text())
    assert total == pytest.approx(8.493584e-3)
    assert resistors == pytest.approx(0.5e-3)


@pytest.mark.parametrize("name, match", [
    ("model_noise_no_total.txt", "no positive onoise_total"),
    ("model_noise_no_poly.txt", "no poly resistor"),
    ("model_noise_garbled.txt", "not a number"),
])
def test_noise_summary_refuses_a_bad_file(name, match):
    with pytest.raises(model_bench.BenchError, match=match):
        model_bench.noise_summary((CASES / name).read_text())


def test_noise_summary_refuses_an_empty_file():
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_summary("")


def test_expand_inlines_and_drops_listed_cells(tmp_path):
    root = tmp_path / "project"
    (root / "tb").mkdir(parents=True)
    (root / "spice").mkdir()
    (root / "spice" / "core.spice").write_text(".subckt core a b\n.ends\n")
    (root / "spice" / "top.spice").write_text("* top\nxcore a b core\n")
    (root / "tb" / "part.inc").write_text("* part\n.include $ROOT/spice/top.spice\nvrun run $RUN\n")
    (root / "tb" / "deck.sp").write_text("* deck\n.include $ROOT/spice/core.spice\n.include $ROOT/tb/part.inc\n.end\n")
    text = model_bench.expand(root / "tb" / "deck.sp", root, tmp_path / "run", ("core",))
    assert ".subckt core" not in text
    assert "core.spice: taken from the bench netlist" in text
    assert "xcore a b core" in text
    assert f"vrun run {tmp_path / 'run'}" in text
    assert ".include" not in text


def test_expand_refuses_a_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\n.include $ROOT/tb/absent.inc\n")
    with pytest.raises(model_bench.BenchError, match="cannot read"):
        model_bench.expand(tmp_path / "deck.sp", tmp_path, tmp_path, ())


def test_kit_cells_copies_named_subcircuits(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt cell_a A Y\nm1 Y A 0 0 n\n.ends\n\n.subckt cell_b A Y\n.ends\n")
    text = model_bench.kit_cells(("cell_b",), library)
    assert text.startswith(".subckt cell_b") and "cell_a" not in text
    with pytest.raises(model_bench.BenchError, match="no subcircuit cell_c"):
        model_bench.kit_cells(("cell_c",), library)


# Co-simulator placement

LOGIC_VVP = ROOT / "build" / "rtl" / "kea_logic.vvp"

COSIM_DECK = """* logic top alone through d_cosim
.param vdd=1.8
{logic}
vgnd vss 0 0
vclk clk_seq 0 pulse(0 1.8 0 1n 1n 24n 50n)
vlisten listen 0 0
vrx rx_data 0 0
vrst rst_n 0 pwl(0 0 20n 0 21n 1.8)
ven enable 0 pwl(0 0 100n 0 101n 1.8)
.control
tran 1n 400n
meas tran bias_on when v(seq_bias_en)=0.9 rise=1
print bias_on
.endc
.end
"""


def test_place_cosimulators_copies_under_a_lower_case_name(tmp_path):
    source = tmp_path / "Build" / "Sequencer.vvp"
    source.parent.mkdir()
    source.write_text("program")
    run = tmp_path / "Run"
    run.mkdir()
    text = f'.model seq_rtl d_cosim simulation="ivlng" sim_args=["{source}"]\n* sim_args kept in comments\n'
    placed = model_bench.place_cosimulators(text, run)
    assert placed.splitlines()[0] == '.model seq_rtl d_cosim simulation="ivlng" sim_args=["./sequencer.vvp"]'
    assert placed.splitlines()[1] == "* sim_args kept in comments"
    assert (run / "sequencer.vvp").read_text() == "program"


def test_place_cosimulators_refuses_a_missing_program(tmp_path):
    text = f'.model seq_rtl d_cosim simulation="ivlng" sim_args=["{tmp_path / "none.vvp"}"]\n'
    with pytest.raises(model_bench.BenchError, match="not found"):
        model_bench.place_cosimulators(text, tmp_path)


def test_cosimulator_failed_reads_the_warnings():
    assert model_bench.cosimulator_failed("Circuit: x\nbias_on = 1.2e-07\n") is None
    warning = "Instance: aseq   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.\n"
    assert "input counts" in model_bench.cosimulator_failed(warning)
    assert "Unable to open" in model_bench.cosimulator_failed("/tmp/x/seq.vvp: Unable to open input file.\n")


def run_cosim_deck(root, run, place):
    # Build the deck from the project's own logic include, under root
    if not LOGIC_VVP.is_file():
        pytest.fail(f"{LOGIC_VVP} is missing; run make all first")
    program = root / "build" / "rtl" / "kea_logic.vvp"
    program.parent.mkdir(parents=True)
    program.write_bytes(LOGIC_VVP.read_bytes())
    logic = (ROOT / "tb" / "logic.inc").read_text().replace("$ROOT", str(root))
    text = COSIM_DECK.format(logic=logic)
    if place:
        text = model_bench.place_cosimulators(text, run)
    (run / "cosim.sp").write_text(text)
    return model_bench.run_ngspice("cosim.sp", run, 120)


def test_cosimulator_in_a_path_with_capitals_fails_unplaced(tmp_path):
    run = tmp_path / "Run"
    run.mkdir()
    returncode, output, failed = run_cosim_deck(tmp_path / "Project", run, place=False)
    assert "mismatched XSPICE/co-simulator" in failed or "Unable to open" in failed
    assert "bias_on =" not in output


def test_cosimulator_in_a_path_with_capitals_loads_once_placed(tmp_path):
    run = tmp_path / "Run"
    run.mkdir()
    returncode, output, failed = run_cosim_deck(tmp_path / "Project", run, place=True)
    assert failed is None and returncode == 0
    values = model_bench.printed(output, ("bias_on",), "cosim")
    assert 100e-9 < values["bias_on"] < 400e-9


def test_window_reaches_the_droop_bottom():
    # The counted half-symbols run past the end of the link deck's droop ramp,
    # and the deck simulates past the last of them.
    deck = (ROOT / "tb" / "model" / "link.sp").read_text().splitlines()
    ramp = [line for line in deck if line.startswith("vdroop ")]
    tran = [line for line in deck if line.startswith("tran ")]
    assert len(ramp) == 1 and len(tran) == 1
    points = ramp[0].split("pwl(", 1)[1].rstrip(")").split()
    ramp_end_s = float(points[-2].rstrip("u")) * 1e-6
    stop_s = float(tran[0].split()[2].rstrip("u")) * 1e-6
    half = model_bench.stimulus.HALF_SYMBOL_S
    first_s = model_bench.PATTERN_FIRST_HALF * half
    last_s = (model_bench.PATTERN_FIRST_HALF + model_bench.PATTERN_COUNT) * half
    assert first_s <= 2e-6
    assert last_s >= ramp_end_s + 1e-6
    assert stop_s > last_s
