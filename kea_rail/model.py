# Receiver error model

import math
from dataclasses import dataclass, field, replace

import numpy as np

from kea_rail import frame


@dataclass(frozen=True)
class Parameters:
    ls_gain: float                # rail to ls_out, at the half-symbol rate
    ls_ripple_gain: complex       # rail to ls_out, at the ripple frequency
    tau_s: float                  # baseline tracker time constant
    extractor_gain: float         # extractor input to its output, low frequency
    extractor_pole_hz: float
    decide_response: complex      # extractor input to the restorer's load nodes at the ripple
                                  # frequency, clock high, over its low-frequency value
    decide_pole_hz: float         # bandwidth of that path
    decide_gap_v: float           # restorer thresholds at the extractor input, clock high
    hold_gap_v: float             # the same, clock low
    delay_s: float                # extractor input step to rx, clock high
    clock_fall_s: float           # end of the decide phase after the half-symbol boundary
    disturb_v: float              # clock disturbance of ls_out less baseline, peak to peak
    noise_v: float = 0.0          # input-referred noise at the extractor input, rms
    offset_v: float = 0.0         # threshold offset at the extractor input


@dataclass(frozen=True)
class Conditions:
    levels: tuple                 # half-symbol levels, +1 or -1
    first_half: int               # first decided half-symbol
    count: int
    half_symbol_s: float = 50e-9
    droop_start_s: float = 2e-6
    droop_slope_v_s: float = -0.22 / 10e-6
    droop_length_s: float = 10e-6
    ripple_v: float = 0.015       # peak
    ripple_hz: float = 33e6
    halves: np.ndarray = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        object.__setattr__(self, "halves", np.arange(self.first_half, self.first_half + self.count))
        if self.first_half < 1 or self.first_half + self.count > len(self.levels):
            raise ValueError("decided half-symbols fall outside the pattern")


def decision_times(conditions, parameters):
    return conditions.halves * conditions.half_symbol_s + parameters.clock_fall_s


def baseline_wander(conditions, parameters):
    # Baseline of a unit half-symbol sequence through the tracker, at each decision
    levels = np.asarray(conditions.levels, dtype=float)
    decay = math.exp(-conditions.half_symbol_s / parameters.tau_s)
    into = math.exp(-parameters.clock_fall_s / parameters.tau_s)
    start = np.zeros(len(levels))
    for k in range(1, len(levels)):
        start[k] = start[k - 1] * decay + levels[k - 1] * (1 - decay)
    halves = conditions.halves
    return start[halves] * into + levels[halves] * (1 - into)


def droop_lag(conditions, parameters):
    # ls_out less baseline from the droop ramp, negative while the rail falls
    # and decaying once it rests at the bottom
    elapsed = decision_times(conditions, parameters) - conditions.droop_start_s
    since = np.clip(elapsed, 0, conditions.droop_length_s)
    after = np.clip(elapsed - conditions.droop_length_s, 0, None)
    return (parameters.ls_gain * conditions.droop_slope_v_s * parameters.tau_s
            * (1 - np.exp(-since / parameters.tau_s)) * np.exp(-after / parameters.tau_s))


def ripple_passed(times, conditions, parameters):
    # Ripple that reaches the decision, through the level shifter and the decide path
    path = parameters.ls_ripple_gain * parameters.decide_response
    phase = 2 * math.pi * conditions.ripple_hz * np.asarray(times)
    return conditions.ripple_v * abs(path) * np.sin(phase + np.angle(path))


def settled_share(parameters):
    return 1 - math.exp(-2 * math.pi * parameters.decide_pole_hz * parameters.clock_fall_s)


def hold_ripple(conditions, parameters, points=26):
    # Ripple against each half-symbol's level, worst instant of its hold phase
    starts = decision_times(conditions, parameters)
    span = np.linspace(0, conditions.half_symbol_s - parameters.clock_fall_s, points)
    levels = np.asarray(conditions.levels, dtype=float)[conditions.halves]
    ripple = ripple_passed(starts[:, None] + span[None, :], conditions, parameters)
    return np.min(levels[:, None] * ripple, axis=1)


def margin_terms(conditions, parameters):
    # Margin of each half-symbol as slope * step + constant, at the extractor input
    levels = np.asarray(conditions.levels, dtype=float)
    level = levels[conditions.halves]
    previous = levels[conditions.halves - 1]
    wander = level * baseline_wander(conditions, parameters)
    lag = level * droop_lag(conditions, parameters)
    common = parameters.disturb_v / 2 + abs(parameters.offset_v)

    # Decide phase: the restorer follows the input, with the narrow gap
    share = settled_share(parameters)
    decide_slope = parameters.ls_gain / 2 * (share + level * previous * (1 - share) - wander)
    decide_ripple = level * ripple_passed(decision_times(conditions, parameters), conditions, parameters)
    decide = decide_ripple + lag - parameters.decide_gap_v / 2 - common

    # Hold phase: only a swing past the far threshold of the wide gap flips the output
    hold_slope = parameters.ls_gain / 2 * (1 - wander)
    hold = hold_ripple(conditions, parameters) + lag + parameters.hold_gap_v / 2 - common

    # The output must also reach its new level inside the decide phase
    if parameters.delay_s > parameters.clock_fall_s:
        decide = np.full_like(decide, -np.inf)
    return np.stack((decide_slope, hold_slope)), np.stack((decide, hold))


def margins(step_v, conditions, parameters):
    # Lesser of the decide and hold margins of each half-symbol
    slope, constant = margin_terms(conditions, parameters)
    return np.min(slope * step_v + constant, axis=0)


def minimum_step(conditions, parameters):
    # Smallest rail step at which every half-symbol keeps a positive margin
    slope, constant = margin_terms(conditions, parameters)
    if np.any(slope <= 0) or not np.all(np.isfinite(constant)):
        return math.inf
    return float(max(np.max(-constant / slope), 0.0))


def error_probabilities(step_v, conditions, parameters):
    # Gaussian tail of each margin over the input noise
    margin = margins(step_v, conditions, parameters)
    if parameters.noise_v <= 0:
        return (margin <= 0).astype(float)
    return np.array([0.5 * math.erfc(value / (parameters.noise_v * math.sqrt(2))) for value in margin])


def error_rate(step_v, conditions, parameters):
    return float(np.mean(error_probabilities(step_v, conditions, parameters)))


def frame_error_rate(step_v, conditions, parameters):
    # Chance that any decided half-symbol is wrong, kept exact for tiny rates
    probabilities = error_probabilities(step_v, conditions, parameters)
    with np.errstate(divide="ignore"):
        return float(-np.expm1(np.sum(np.log1p(-probabilities))))


def frame_conditions(address, command, preamble_bits=16, **changes):
    # Decide a frame from its sync to its check, after its own preamble
    halves = frame.frame_half_symbols(address, command, preamble_bits)
    levels = tuple(1 if half else -1 for half in halves)
    return Conditions(levels, 2 * preamble_bits, frame.FRAME_HALVES, **changes)


def nominal(parameters):
    # The nominal die of the transistor bisection: no offset and silent devices
    return replace(parameters, offset_v=0.0, noise_v=0.0)


def agreement_pct(vmin_model, vmin):
    if not (vmin > 0 and math.isfinite(vmin) and math.isfinite(vmin_model)):
        raise ValueError(f"no agreement between {vmin_model} and {vmin}")
    return 100 * abs(vmin_model - vmin) / vmin


def to_record(parameters):
    # Parameters for JSON, complex gains as (real, imaginary)
    return {name: (value.real, value.imag) if isinstance(value, complex) else value
            for name, value in vars(parameters).items()}


def from_record(values):
    # Parameters as the model bench writes them, complex gains as (real, imaginary)
    record = dict(values)
    for name in ("ls_ripple_gain", "decide_response"):
        real, imaginary = record[name]
        record[name] = complex(real, imaginary)
    return Parameters(**record)
