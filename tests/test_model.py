# Receiver error model tests

import math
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

from kea_rail import model  # noqa: E402

ALTERNATING = tuple([1, -1] * 40)


def plain(**changes):
    # A front end with no ripple path, no droop and a tracker far slower than the pattern
    values = dict(ls_gain=0.9, ls_ripple_gain=1.0, tau_s=1e3, extractor_gain=5.0,
                  extractor_pole_hz=200e6, decide_response=1.0, decide_pole_hz=1e12,
                  decide_gap_v=2e-3, hold_gap_v=20e-3, delay_s=10e-9, clock_fall_s=25e-9,
                  disturb_v=1e-3)
    values.update(changes)
    return model.Parameters(**values)


def still(levels=ALTERNATING, first=2, count=60, **changes):
    values = dict(droop_slope_v_s=0.0, ripple_v=0.0)
    values.update(changes)
    return model.Conditions(levels, first, count, **values)


def test_hand_computed_margin():
    # 0.9 * 50 mV less half the 2 mV gap and half the 1 mV disturbance
    margin = model.margins(0.1, still(), plain())
    assert margin == pytest.approx(np.full(60, 0.045 - 0.001 - 0.0005), abs=1e-6)


def test_margin_loses_offset_either_sign():
    for offset in (3e-3, -3e-3):
        margin = model.margins(0.1, still(), plain(offset_v=offset))
        assert margin == pytest.approx(np.full(60, 0.0435 - 0.003), abs=1e-6)


def test_droop_lag_known_answer():
    # One time constant after the droop starts the lag is 1 - 1/e of g * slope * tau
    parameters = plain(tau_s=1e-6)
    conditions = still(first=40, count=40, droop_slope_v_s=-0.022e6, droop_start_s=1.975e-6)
    lag = model.droop_lag(conditions, parameters)
    times = model.decision_times(conditions, parameters)
    assert times[19] == pytest.approx(2.975e-6)
    assert lag[19] == pytest.approx(-0.0198 * (1 - math.exp(-1)), rel=1e-9)
    assert np.all(lag <= 0) and np.all(np.diff(lag) < 0)


def test_droop_lag_decays_at_the_bottom():
    # One time constant after the ramp ends the lag is 1/e of its value at the end
    parameters = plain(tau_s=1e-6)
    conditions = still(first=40, count=40, droop_slope_v_s=-0.022e6, droop_start_s=-10e-6,
                       droop_length_s=12.975e-6)
    lag = model.droop_lag(conditions, parameters)
    times = model.decision_times(conditions, parameters)
    assert times[19] == pytest.approx(2.975e-6) and times[39] == pytest.approx(3.975e-6)
    at_end = -0.0198 * (1 - math.exp(-12.975))
    assert lag[19] == pytest.approx(at_end, rel=1e-9)
    assert lag[39] == pytest.approx(at_end * math.exp(-1), rel=1e-9)
    assert np.all(np.diff(lag[:20]) < 0) and np.all(np.diff(lag[19:]) > 0)


def test_droop_lag_waits_for_the_droop():
    conditions = still(first=2, count=20, droop_slope_v_s=-0.022e6, droop_start_s=2e-6)
    assert np.all(model.droop_lag(conditions, plain(tau_s=1e-6)) == 0)


def test_baseline_wander_against_integration():
    # Integrate the tracker on a fine grid and compare at every decision
    levels = (1, 1, -1, 1, -1, -1, 1, 1, 1, -1, -1, 1, -1, 1, 1, -1) * 4
    parameters = plain(tau_s=200e-9)
    conditions = still(levels=levels, first=1, count=len(levels) - 1)
    step = 0.01e-9
    times = np.arange(0, len(levels) * 50e-9, step)
    source = np.asarray(levels, dtype=float)[np.minimum((times / 50e-9).astype(int), len(levels) - 1)]
    baseline = np.zeros_like(times)
    for index in range(1, len(times)):
        baseline[index] = baseline[index - 1] + (source[index - 1] - baseline[index - 1]) * step / 200e-9
    expected = np.interp(model.decision_times(conditions, parameters), times, baseline)
    assert model.baseline_wander(conditions, parameters) == pytest.approx(expected, abs=2e-3)


def test_ripple_amplitude_and_phase():
    # A path of 0.5 at -90 degrees turns the sine's peak into a zero
    conditions = still(ripple_v=0.015, ripple_hz=10e6)
    parameters = plain(decide_response=-0.5j)
    quarter = 0.25 / 10e6
    assert model.ripple_passed([quarter], conditions, parameters)[0] == pytest.approx(0, abs=1e-12)
    assert model.ripple_passed([0.0], conditions, parameters)[0] == pytest.approx(-0.0075)
    parameters = plain(decide_response=0.5, ls_ripple_gain=0.8)
    assert model.ripple_passed([quarter], conditions, parameters)[0] == pytest.approx(0.006)


def test_minimum_step_sets_the_worst_margin_to_zero():
    conditions = model.Conditions(ALTERNATING, 40, 30)
    parameters = plain(tau_s=0.7e-6, decide_response=0.85 * np.exp(-0.7j))
    vmin = model.minimum_step(conditions, parameters)
    assert 0.03 < vmin < 0.1
    assert model.margins(vmin, conditions, parameters).min() == pytest.approx(0, abs=1e-9)
    assert model.margins(vmin * 1.01, conditions, parameters).min() > 0
    assert model.margins(vmin * 0.99, conditions, parameters).min() < 0


def test_minimum_step_takes_the_worst_half_symbol_in_either_order():
    # A run of two equal half-symbols sets the bound, wherever it sits in the pattern
    levels = (1, -1, 1, -1, 1, 1, -1, -1, 1, -1, 1, -1)
    parameters = plain(tau_s=100e-9)
    forward = model.minimum_step(still(levels=levels, first=1, count=11), parameters)
    backward = model.minimum_step(still(levels=levels[::-1], first=1, count=11), parameters)
    alternating = model.minimum_step(still(levels=(1, -1) * 6, first=1, count=11), parameters)
    assert forward == pytest.approx(backward, rel=1e-9)
    assert forward > alternating


def test_margin_is_the_lesser_of_decide_and_hold():
    # Ripple at zero at the decision and at its peak during the hold
    ripple = dict(ripple_v=0.02, ripple_hz=1 / 100e-9)
    conditions = still(first=2, count=4, **ripple)
    hold_binds = plain(hold_gap_v=0.0, clock_fall_s=25e-9, decide_response=1j)
    decide_binds = plain(hold_gap_v=0.2)
    slope, constant = model.margin_terms(conditions, hold_binds)
    expected = np.min(slope * 0.1 + constant, axis=0)
    assert model.margins(0.1, conditions, hold_binds) == pytest.approx(expected)
    assert np.all(constant[1] < constant[0])
    slope, constant = model.margin_terms(conditions, decide_binds)
    assert model.margins(0.1, conditions, decide_binds) == pytest.approx(slope[0] * 0.1 + constant[0])


def test_late_output_cannot_decode():
    assert model.minimum_step(still(), plain(delay_s=30e-9)) == math.inf


def test_error_probability_is_the_gaussian_tail():
    parameters = plain(noise_v=0.0435)
    probability = model.error_probabilities(0.1, still(), parameters)
    assert probability == pytest.approx(np.full(60, 0.158655), abs=1e-5)
    assert model.error_rate(0.1, still(), plain(noise_v=0.0)) == 0.0
    assert model.error_rate(0.003, still(), plain(noise_v=0.0)) == 1.0


def test_nominal_die_drops_offset_and_noise():
    parameters = model.nominal(plain(offset_v=5e-3, noise_v=1e-3))
    assert parameters.offset_v == 0 and parameters.noise_v == 0
    assert parameters.ls_gain == 0.9


def test_agreement_is_a_magnitude_in_either_order():
    assert model.agreement_pct(57.0, 50.0) == pytest.approx(14.0)
    assert model.agreement_pct(43.0, 50.0) == pytest.approx(14.0)
    assert model.agreement_pct(50.0, 57.0) == pytest.approx(100 * 7 / 57)


@pytest.mark.parametrize("pair", [(50.0, 0.0), (math.inf, 50.0), (50.0, math.nan), (50.0, -3.0)])
def test_agreement_refuses_a_missing_figure(pair):
    with pytest.raises(ValueError):
        model.agreement_pct(*pair)


def test_pattern_window_is_checked():
    with pytest.raises(ValueError):
        model.Conditions(ALTERNATING, 0, 10)
    with pytest.raises(ValueError):
        model.Conditions(ALTERNATING, 70, 20)
    assert replace(plain(), tau_s=1e-6).tau_s == 1e-6


def test_record_keeps_every_parameter():
    parameters = plain(ls_ripple_gain=0.9 - 0.2j, decide_response=0.85j, offset_v=1e-3)
    assert model.from_record(model.to_record(parameters)) == parameters


# Frame error rate

def frame_still(**changes):
    values = dict(droop_slope_v_s=0.0, ripple_v=0.0)
    values.update(changes)
    return model.frame_conditions(0xA5, 0xC3, **values)


def test_frame_conditions_decide_sync_to_check():
    conditions = frame_still()
    assert (conditions.first_half, conditions.count) == (32, 64)
    assert conditions.levels[:32] == (1, -1) * 16
    assert conditions.levels[32:48] == (1, 1, 1, -1, 1, 1, -1, 1, -1, -1, -1, 1, 1, -1, -1, -1)
    assert len(conditions.levels) == 96


def test_sync_runs_raise_the_minimum_step():
    parameters = plain(tau_s=0.7e-6, decide_pole_hz=20e6)
    alternating = model.minimum_step(still(levels=(1, -1) * 48, first=32, count=64), parameters)
    assert model.minimum_step(frame_still(), parameters) > alternating


def test_frame_error_rate_without_noise():
    parameters = plain(tau_s=0.7e-6, decide_pole_hz=20e6)
    conditions = frame_still()
    vmin = model.minimum_step(conditions, parameters)
    assert 0 < vmin < 0.1
    assert model.frame_error_rate(vmin * 1.01, conditions, parameters) == 0.0
    assert model.frame_error_rate(vmin * 0.99, conditions, parameters) == 1.0
    assert model.frame_error_rate(vmin * 0.5, conditions, parameters) == 1.0


def test_frame_error_rate_rises_as_the_step_falls():
    parameters = plain(tau_s=0.7e-6, decide_pole_hz=20e6, noise_v=2e-3)
    conditions = frame_still()
    steps = np.arange(0.15, 0.0, -0.002)
    rates = np.array([model.frame_error_rate(step, conditions, parameters) for step in steps])
    assert rates[0] < 1e-12 and rates[-1] > 0.99
    assert np.all(np.diff(rates) >= 0)
    inside = (rates > 1e-300) & (rates < 1)
    assert np.all(np.diff(rates[inside]) > 0)


@pytest.mark.parametrize("step", [0.03, 0.06, 0.1])
def test_frame_error_rate_of_equal_half_symbols(step):
    # A tracker far slower than the frame and a settled decide path give every margin alike
    parameters = plain(tau_s=1e12, noise_v=10e-3)
    conditions = frame_still()
    probabilities = model.error_probabilities(step, conditions, parameters)
    assert 1e-6 < probabilities.max() < 0.2
    assert np.ptp(probabilities) <= 1e-9 * probabilities.max()
    p = probabilities[0]
    expected = -math.expm1(64 * math.log1p(-p))
    assert model.frame_error_rate(step, conditions, parameters) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(1 - (1 - p) ** 64, rel=1e-6)


@pytest.mark.parametrize("step", [0.02, 0.04, 0.06])
def test_frame_error_rate_exceeds_the_half_symbol_rate(step):
    parameters = plain(tau_s=0.7e-6, decide_pole_hz=20e6, noise_v=2e-3)
    conditions = frame_still()
    half_rate = model.error_rate(step, conditions, parameters)
    assert 0 < half_rate < 1
    assert model.frame_error_rate(step, conditions, parameters) > half_rate
