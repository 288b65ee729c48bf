#!/usr/bin/env python3
"""shuvm array bench: one shuvm and one shuvm_ch on its trim pins, each with its own mismatch draw. The first
macro's search sets both banks, with the trim lines and the second channel's switch gates as its load; then both
channels in one ac deck, their I/Q balance at the vga gates and their 32 states, and the error between the
channels that an array's common calibration leaves."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402
from skrf.mathFunctions import complex_2_db  # noqa: E402

from shuvm import bench, iq, steering, vector  # noqa: E402

CHANNELS = 2
DIAGONAL = 4
FULL_SCALE = [steering.Setting(0, 31, 0, 0), steering.Setting(0, 0, 0, 31)]


def table(settings, first, second):
    phase, gain = vector.channel_errors(first, second)
    columns = zip(complex_2_db(first), vector.phase_errors_deg(first), complex_2_db(second),
                  vector.phase_errors_deg(second), phase, gain)
    print("state  sign_i code_i sign_q code_q  first_gain_db  first_phase_error_deg  second_gain_db  "
          "second_phase_error_deg  between_phase_deg  between_gain_db")
    for state, (setting, row) in enumerate(zip(settings, columns)):
        print(f"{state:5d}  {setting.sign_i:6d} {setting.code_i:6d} {setting.sign_q:6d} {setting.code_q:6d}  "
              f"{row[0]:13.2f}  {row[1]:+21.2f}  {row[2]:14.2f}  {row[3]:+22.2f}  {row[4]:+17.2f}  {row[5]:+15.3f}")


def measure(run):
    vvp = run.object()
    deck, _ = bench.calibration_deck(run, vvp, steering.setting(0), [bench.ARRAY_SEARCH])
    text = run.simulate("calibration", deck)
    code, probes = bench.read_code(text, run.vdd_dig), bench.read_probes(text)

    # the 32 states, the diagonal state at which the iq bench reads the balance, and each vga alone at full scale
    settings = steering.table()
    extra = [steering.setting(DIAGONAL), *FULL_SCALE]
    points = [(code, setting) for setting in settings + extra]
    text = run.simulate("states", bench.ac_deck(run, points, channels=CHANNELS))
    bench.same_chip(probes, bench.read_probes(text, CHANNELS))
    channels = [bench.read_states(text, len(points), channel.tag) for channel in bench.CHANNELS[:CHANNELS]]
    first, second = (out[:len(settings)] for out, _, _ in channels)
    table(settings, first, second)

    figures = {"trim_code": code}
    for name, (out, i, q) in zip(("first", "second"), channels):
        states = out[:len(settings)]
        diagonal = len(settings)
        figures |= {
            f"imbalance_{name}_db": iq.imbalance_db(i[diagonal], q[diagonal]),
            f"quadrature_error_{name}_deg": iq.quadrature_error_deg(i[diagonal], q[diagonal]),
            f"peak_gain_{name}_db": float(complex_2_db(out[diagonal + 1:]).min()),
            f"states_placed_{name}": vector.states_placed(states),
            f"rms_phase_error_{name}_deg": vector.rms_phase_error_deg(states),
            f"rms_gain_error_{name}_db": vector.rms_gain_error_db(states),
        }
    phase, gain = vector.channel_rms_errors(first, second)
    ratio = second / first
    return figures | {
        "states_placed": min(figures["states_placed_first"], figures["states_placed_second"]),
        "rms_phase_error_deg": max(figures["rms_phase_error_first_deg"], figures["rms_phase_error_second_deg"]),
        "rms_gain_error_db": max(figures["rms_gain_error_first_db"], figures["rms_gain_error_second_db"]),
        "peak_gain_db": min(figures["peak_gain_first_db"], figures["peak_gain_second_db"]),
        "channel_rms_phase_deg": phase,
        "channel_rms_gain_db": gain,
        "channel_mean_gain_db": float(np.mean(complex_2_db(ratio))),
        "channel_mean_phase_deg": float(np.angle(np.mean(ratio / np.abs(ratio)), deg=True)),
    }


if __name__ == "__main__":
    bench.main(measure)
