#!/usr/bin/env python3
"""shuvm top bench: the search through d_cosim, then the 64 states at the found code, whose even states are the 32
states, and the input match over the band with the macro enabled and disabled."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402
from skrf.mathFunctions import complex_2_db  # noqa: E402

from shuvm import bench, match, steering, vector  # noqa: E402

FINE_STATES = 64
# the channel's band, in which the match is read
BAND = (3, 5.725e9, 5.875e9)


def table(settings, responses):
    errors = vector.phase_errors_deg(responses)
    gains = complex_2_db(responses)
    print("state  sign_i code_i sign_q code_q   gain_db  phase_error_deg")
    for state, (setting, gain, error) in enumerate(zip(settings, gains, errors)):
        print(f"{state:5d}  {setting.sign_i:6d} {setting.code_i:6d} {setting.sign_q:6d} {setting.code_q:6d}  {gain:8.2f}  {error:+15.2f}")


def fine_table(settings, responses):
    """The 64 states, with whether each lies within half a step of its angle. The extra column keeps these rows
    apart from the 32-state table, which steering.read_state_table reads."""
    errors = vector.phase_errors_deg(responses)
    gains = complex_2_db(responses)
    half = 180.0 / len(settings)
    print(f"{len(settings)} states, placed within {half:.4g} degrees")
    print("state  sign_i code_i sign_q code_q   gain_db  phase_error_deg  placed")
    for state, (setting, gain, error) in enumerate(zip(settings, gains, errors)):
        print(f"{state:5d}  {setting.sign_i:6d} {setting.code_i:6d} {setting.sign_q:6d} {setting.code_q:6d}  "
              f"{gain:8.2f}  {error:+15.2f}  {'yes' if abs(error) < half else 'no'}")


def match_table(frequencies, impedances, states_s11, disabled_s11):
    print("frequency_ghz  s11_worst_db  s11_best_db  s11_disabled_db  zin_real_ohm  zin_imag_ohm")
    for index, frequency in enumerate(frequencies):
        impedance = np.mean(impedances[:, index])
        print(f"{frequency / 1e9:13.3f}  {states_s11[:, index].max():12.2f}  {states_s11[:, index].min():11.2f}  "
              f"{disabled_s11[index]:15.2f}  {impedance.real:12.1f}  {impedance.imag:12.1f}")


def measure(run):
    code, probes = bench.calibrate(run)
    settings = steering.table(FINE_STATES)
    points = [(code, setting) for setting in settings] + [(code, settings[0], 0)]
    (out, _, _), (_, inputs) = bench.sweep_band(run, points, probes, "states", BAND)
    fine = out[:FINE_STATES]
    full, coarse = fine[::2], settings[::2]
    table(coarse, full)
    fine_table(settings, fine)

    # input match over the 32 states and with en low
    frequencies = np.linspace(*BAND[1:], BAND[0])
    impedances = match.input_impedance(inputs[:FINE_STATES:2])
    states_s11 = match.s11_db(impedances)
    disabled_s11 = match.s11_db(match.input_impedance(inputs[FINE_STATES]))
    match_table(frequencies, impedances, states_s11, disabled_s11)
    return {
        "trim_code": code,
        "states_placed": vector.states_placed(full),
        "rms_phase_error_deg": vector.rms_phase_error_deg(full),
        "rms_gain_error_db": vector.rms_gain_error_db(full),
        "mean_gain_db": float(np.mean(complex_2_db(full))),
        "iq_gain_ratio_db": vector.iq_gain_ratio_db(full),
        "midquadrant_phase_error_deg": vector.midquadrant_phase_error_deg(full),
        "diagonal_gain_deficit_db": vector.diagonal_gain_deficit_db(full, steering.ideal_response(coarse)),
        "states_placed_64": vector.states_placed(fine, steps=0.5),
        "rms_phase_error_64_deg": vector.rms_phase_error_deg(fine),
        "rms_gain_error_64_db": vector.rms_gain_error_db(fine),
        "max_phase_error_64_deg": float(np.abs(vector.phase_errors_deg(fine)).max()),
        "s11_worst_db": float(states_s11.max()),
        "s11_spread_db": float((states_s11.max(axis=0) - states_s11.min(axis=0)).max()),
        "s11_disabled_db": float(disabled_s11.max()),
    }


if __name__ == "__main__":
    bench.main(measure)
