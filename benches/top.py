#!/usr/bin/env python3
"""shuvm top bench: the search through d_cosim, then the 32 states at 5.8 GHz at the found code."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402
from skrf.mathFunctions import complex_2_db  # noqa: E402

from shuvm import bench, steering, vector  # noqa: E402


def table(settings, responses):
    errors = vector.phase_errors_deg(responses)
    gains = complex_2_db(responses)
    print("state  sign_i code_i sign_q code_q   gain_db  phase_error_deg")
    for state, (setting, gain, error) in enumerate(zip(settings, gains, errors)):
        print(f"{state:5d}  {setting.sign_i:6d} {setting.code_i:6d} {setting.sign_q:6d} {setting.code_q:6d}  {gain:8.2f}  {error:+15.2f}")


def measure(run):
    code, probes = bench.calibrate(run)
    settings = steering.table()
    full, _, _ = bench.sweep(run, [(code, setting) for setting in settings], probes, "states")
    table(settings, full)
    return {
        "trim_code": code,
        "states_placed": vector.states_placed(full),
        "rms_phase_error_deg": vector.rms_phase_error_deg(full),
        "rms_gain_error_db": vector.rms_gain_error_db(full),
        "mean_gain_db": float(np.mean(complex_2_db(full))),
        "iq_gain_ratio_db": vector.iq_gain_ratio_db(full),
        "midquadrant_phase_error_deg": vector.midquadrant_phase_error_deg(full),
        "diagonal_gain_deficit_db": vector.diagonal_gain_deficit_db(full, steering.ideal_response(settings)),
    }


if __name__ == "__main__":
    bench.main(measure)
