import numpy as np
from skrf.mathFunctions import complex_2_db

from .checks import finite_array, wrap_deg

PLACED_GAIN_DB = 3.0


def _responses(responses):
    values = np.asarray(responses)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("responses must be one complex value per state, two states or more")
    finite_array(values.real, "responses (real part)")
    finite_array(values.imag, "responses (imaginary part)")
    values = values.astype(complex)
    if np.any(values == 0):
        raise ValueError("a response is exactly zero, so it has no phase")
    return values


def phase_errors_deg(responses):
    """Phase of each state relative to state 0, less k times the step, wrapped to +-180."""
    values = _responses(responses)
    step = 360.0 / values.size
    measured = np.angle(values / values[0], deg=True)
    return wrap_deg(measured - step * np.arange(values.size))


def gain_errors_db(responses):
    gains = complex_2_db(_responses(responses))
    return gains - gains.mean()


def rms_phase_error_deg(responses):
    return float(np.sqrt(np.mean(phase_errors_deg(responses) ** 2)))


def rms_gain_error_db(responses):
    return float(np.sqrt(np.mean(gain_errors_db(responses) ** 2)))


def states_placed(responses, steps=1.0):
    """States within the given number of steps of their angle and within 3 dB of the mean gain."""
    values = _responses(responses)
    if not 0 < steps <= 1:
        raise ValueError(f"a state is placed within at most one step, not {steps}")
    step = 360.0 / values.size
    placed = (np.abs(phase_errors_deg(values)) < steps * step) & (np.abs(gain_errors_db(values)) <= PLACED_GAIN_DB)
    return int(placed.sum())


def _quarter_states(values):
    if values.size % 8:
        raise ValueError(f"{values.size} states do not split into octants")
    quarter = values.size // 4
    axes = np.arange(4) * quarter
    return axes, axes + quarter // 2


def iq_gain_ratio_db(responses):
    """Mean gain of the I-axis states over that of the Q-axis states, with state 0 on the +I axis."""
    values = _responses(responses)
    axes, _ = _quarter_states(values)
    gains = complex_2_db(values[axes])
    return float((gains[0] + gains[2]) / 2 - (gains[1] + gains[3]) / 2)


def midquadrant_phase_error_deg(responses):
    """Mean signed phase error of the four states halfway between the axes."""
    values = _responses(responses)
    _, middles = _quarter_states(values)
    return float(np.mean(phase_errors_deg(values)[middles]))


def diagonal_gain_deficit_db(responses, ideal):
    """How far the mid-quadrant states fall below the axis states, beyond what the ideal vectors give."""
    values, reference = _responses(responses), _responses(ideal)
    if values.size != reference.size:
        raise ValueError(f"{values.size} responses against {reference.size} ideal vectors")
    axes, middles = _quarter_states(values)
    excess = complex_2_db(values) - complex_2_db(reference)
    return float(np.mean(excess[axes]) - np.mean(excess[middles]))


def channel_errors(first, second):
    """Phase (degrees) and gain (dB) of the second channel against the first at each state, less their means: what
    an array's common calibration cannot take out."""
    one, two = _responses(first), _responses(second)
    if one.size != two.size:
        raise ValueError(f"{one.size} states on the first channel against {two.size} on the second")
    ratio = two / one
    phase = np.angle(ratio / ratio[0], deg=True)
    phase = wrap_deg(phase - np.angle(np.mean(np.exp(1j * np.radians(phase))), deg=True))
    gain = complex_2_db(ratio)
    return phase, gain - gain.mean()


def channel_rms_errors(first, second):
    phase, gain = channel_errors(first, second)
    return float(np.sqrt(np.mean(phase ** 2))), float(np.sqrt(np.mean(gain ** 2)))
