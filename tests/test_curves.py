# Datasheet curve table tests

import importlib.util
import os
import sys
from dataclasses import replace
from pathlib import Path

os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kea_rail import model, stimulus  # noqa: E402

SPEC = importlib.util.spec_from_file_location("plot_curves", ROOT / "tools" / "plot_curves.py")
plot_curves = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_curves)


def corner(ls_gain, tau_s, noise_v):
    # A front end like the model bench's, without its ripple path
    measured = model.Parameters(ls_gain=ls_gain, ls_ripple_gain=0.9, tau_s=tau_s, extractor_gain=5.0,
                                extractor_pole_hz=200e6, decide_response=0.8, decide_pole_hz=30e6,
                                decide_gap_v=2e-3, hold_gap_v=20e-3, delay_s=10e-9,
                                clock_fall_s=25e-9, disturb_v=1e-3, noise_v=noise_v)
    return model.nominal(measured), replace(measured, offset_v=3e-3 * ls_gain)


CORNERS = {"tt": corner(0.9, 0.8e-6, 1.5e-3), "ss_cold": corner(0.8, 0.6e-6, 2e-3),
           "ff_hot": corner(0.95, 1.0e-6, 1.2e-3)}
CONDITIONS = model.frame_conditions(stimulus.FRAME_ADDRESSES[1], stimulus.FRAME_COMMANDS[1])


@pytest.fixture(scope="module")
def rows():
    table = plot_curves.frame_rows(CORNERS, CONDITIONS)
    print(f"curves: {len(table)} frame error rows", file=sys.stderr)
    return table


def test_frame_table_covers_every_corner_and_step(rows):
    assert len(rows) == 3 * len(plot_curves.STEPS_MV)
    assert [row[0] for row in rows[::len(plot_curves.STEPS_MV)]] == ["tt", "ss_cold", "ff_hot"]
    assert [row[1] for row in rows[:len(plot_curves.STEPS_MV)]] == plot_curves.STEPS_MV.tolist()


def test_frame_table_is_the_model(rows):
    for name, step, with_spread, silent in rows[::37]:
        die, spread = CORNERS[name]
        expected = model.frame_error_rate(step * 1e-3, CONDITIONS, spread)
        assert with_spread == pytest.approx(max(expected, plot_curves.FLOOR), rel=1e-12)
        assert silent in (plot_curves.FLOOR, 1.0)


def test_frame_rates_fall_with_step(rows):
    for name in CORNERS:
        mine = [row for row in rows if row[0] == name]
        with_spread = np.array([row[2] for row in mine])
        silent = np.array([row[3] for row in mine])
        assert np.all((plot_curves.FLOOR <= with_spread) & (with_spread <= 1))
        assert np.all(np.diff(with_spread) <= 0) and np.all(np.diff(silent) <= 0)
        assert with_spread[0] > 0.5 and with_spread[-1] == plot_curves.FLOOR
        assert np.all(with_spread[silent == 1.0] > 0.5)


def test_offset_and_noise_cost_step(rows):
    # The step at which the frame rate first reaches the floor moves up with spread
    for name in CORNERS:
        mine = [row for row in rows if row[0] == name]
        clear_spread = next(step for _, step, rate, _ in mine if rate == plot_curves.FLOOR)
        clear_die = next(step for _, step, _, rate in mine if rate == plot_curves.FLOOR)
        assert clear_spread > clear_die
        die, _ = CORNERS[name]
        assert clear_die == pytest.approx(model.minimum_step(CONDITIONS, die) * 1e3, abs=0.5)
