#!/usr/bin/env python3
"""shuvm settling bench: the steering bias and the four tails after the worst state changes, without the carrier,
each against the band in which the output stays within 0.2 dB and 2 degrees of its final vector."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from shuvm import bench, settling, steering  # noqa: E402

START = 10e-9
SEGMENT = 150e-9
EDGE = 0.2e-9
STEP = 1e-9
NODES = {"vst": "xdut.xch.vst", "tail_i_p": "xdut.xch.xcore.xi_p_tail", "tail_i_n": "xdut.xch.xcore.xi_n_tail",
         "tail_q_p": "xdut.xch.xcore.xq_p_tail", "tail_q_n": "xdut.xch.xcore.xq_n_tail",
         "gate_i_p": "xdut.xch.gi_p", "gate_i_n": "xdut.xch.gi_n", "gate_q_p": "xdut.xch.gq_p", "gate_q_n": "xdut.xch.gq_n"}
# dc currents that move each node by a few mV; the n legs mirror the p legs, so they share the p legs' bands
SHIFTED = {"vst": 5e-6, "tail_i_p": 100e-6, "tail_q_p": 100e-6, "gate_i_p": 1e-6, "gate_q_p": 1e-6}

TABLE = steering.table()

# pins after each change, with the change's name; the first entry is the starting state
SEQUENCE = [
    ("start", TABLE[0], 1),
    ("axis_to_orthogonal_axis", TABLE[8], 1),
    ("orthogonal_axis_back", TABLE[0], 1),
    ("axis_to_diagonal", TABLE[4], 1),
    ("diagonal_to_opposite_diagonal", TABLE[20], 1),
    ("enable_low", TABLE[20], 0),
    ("enable_into_diagonal", TABLE[20], 1),
    ("i_off_q_held", steering.Setting(1, 0, 1, TABLE[20].code_q), 1),
]
# the output is off with en low, so that change is only passed through
JUDGED = [name for name, _, enable in SEQUENCE[1:] if enable]
OTHER_VGA = "i_off_q_held"


def levels(setting, enable):
    pins = {"en": enable, "sign_i": setting.sign_i, "sign_q": setting.sign_q}
    for path, code in (("i", setting.code_i), ("q", setting.code_q)):
        pins.update({f"code_{path}{bit}": code >> bit & 1 for bit in range(4, -1, -1)})
    return pins


def pwl_pins(vdd_dig):
    """Pin sources stepping through the sequence with real edges, each through its 1 kohm."""
    states = [levels(setting, enable) for _, setting, enable in SEQUENCE]
    lines = []
    for pin in states[0]:
        points = [(0.0, states[0][pin])]
        for index in range(1, len(states)):
            if states[index][pin] != points[-1][1]:
                at = START + (index - 1) * SEGMENT
                points += [(at, points[-1][1]), (at + EDGE, states[index][pin])]
        text = " ".join(f"{time:.4g} {vdd_dig * level:.6g}" for time, level in points)
        lines += [f"v{pin} drv_{pin} 0 pwl({text})", f"r{pin} drv_{pin} {pin} 1k"]
    return lines


def transient_deck(run):
    stop = START + (len(SEQUENCE) - 1) * SEGMENT
    saved = " ".join(f"v({node})" for node in NODES.values())
    lines = bench.frame(run, "shuvm state changes without the carrier", bench.HOLD)
    lines += [bench.OP_OPTIONS]
    lines += pwl_pins(run.vdd_dig)
    lines += bench.held_inputs(run.vdd_dig)
    lines += [
        ".control",
        f"save {saved}",
        *bench.idle_logic(run.vdd_dig),
        *bench.hold_code(bench.RESET_CODE, run.vdd_dig),
        f"tran {STEP} {stop} 0 {STEP}",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata settling_wave.txt {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def targets():
    """The distinct pin settings that the judged changes end in, in order."""
    found = []
    for name, setting, enable in SEQUENCE[1:]:
        if name in JUDGED and (setting, enable) not in found:
            found.append((setting, enable))
    return found


def final_deck(run):
    """Each judged state's node levels and output, and the output again with each shifted node moved by a small
    dc current, from which the node's band follows."""
    lines = bench.frame(run, "shuvm final levels and node bands", bench.HOLD)
    lines += [bench.OP_OPTIONS]
    lines += bench.state_pins(TABLE[0], run.vdd_dig)
    lines += bench.held_inputs(run.vdd_dig)
    lines += [f"ishift_{name} 0 {NODES[name]} dc 0" for name in SHIFTED]
    saved = ["rf_out_p", "rf_out_n", "rf_in_p", "rf_in_n", *NODES.values()]
    lines += [".control", "save " + " ".join(f"v({node})" for node in saved), *bench.idle_logic(run.vdd_dig),
              *bench.hold_code(bench.RESET_CODE, run.vdd_dig)]
    for index, (setting, enable) in enumerate(targets()):
        lines += [f"alter v{pin} dc={run.vdd_dig * level:.6g}" for pin, level in levels(setting, enable).items()]
        for shifted, current in [(None, 0), *SHIFTED.items()]:
            tag = f"{index}_{shifted or 'none'}"
            if shifted:
                lines.append(f"alter ishift_{shifted} dc={current:g}")
            lines.append("op")
            for node, path in NODES.items():
                lines += [f"let level = v({path})", f'echo "level {tag}_{node} $&level"']
            lines += ["destroy all", "ac lin 1 5.8g 5.8g",
                      "let h = (v(rf_out_p)-v(rf_out_n))/(v(rf_in_p)-v(rf_in_n))",
                      "let hr = real(h)", "let hi = imag(h)",
                      f'echo "output {tag}_re $&hr"', f'echo "output {tag}_im $&hi"', "destroy all"]
            if shifted:
                lines.append(f"alter ishift_{shifted} dc=0")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_finals(text):
    """Final node levels and node bands of each target."""
    finals, bands = [], []
    for index, _ in enumerate(targets()):
        tags = [f"{index}_{shifted}" for shifted in ["none", *SHIFTED]]
        level = bench.read_named(text, "level", [f"{tag}_{node}" for tag in tags for node in NODES])
        output = bench.read_named(text, "output", [f"{tag}_{part}" for tag in tags for part in ("re", "im")])
        vector = {tag: complex(output[f"{tag}_re"], output[f"{tag}_im"]) for tag in tags}
        base = f"{index}_none"
        finals.append({node: level[f"{base}_{node}"] for node in NODES})
        band = {}
        for shifted in SHIFTED:
            tag = f"{index}_{shifted}"
            try:
                band[shifted] = settling.tolerance_v(level[f"{tag}_{shifted}"] - level[f"{base}_{shifted}"],
                                                     vector[base], vector[tag])
            except ValueError as error:
                raise bench.BenchError(f"band of {shifted} at target {index}: {error}") from None
        bands.append(band)
    return finals, bands


def measure(run):
    finals, bands = read_finals(run.simulate("final", final_deck(run)))
    target = {setting_enable: index for index, setting_enable in enumerate(targets())}

    run.simulate("transient", transient_deck(run))
    try:
        wave = settling.read_wave(run.folder / "settling_wave.txt", [f"v({node})" for node in NODES.values()])
    except ValueError as error:
        raise bench.BenchError(str(error)) from None

    figures, worst = {}, 0.0
    print("change                           node        final_v   band_mv  settling_ns")
    for index, (name, _, _) in enumerate(SEQUENCE[1:]):
        if name not in JUDGED:
            continue
        start = START + index * SEGMENT
        final, band_of = finals[target[SEQUENCE[index + 1][1:]]], bands[target[SEQUENCE[index + 1][1:]]]
        times = {}
        for node, path in NODES.items():
            band = band_of[node.replace("_n", "_p")]
            if not np.isfinite(band):
                times[node] = 0.0
                continue
            try:
                times[node] = settling.settling_time(wave["time"], wave[f"v({path})"], final[node], band,
                                                     start, start + SEGMENT)
            except ValueError as error:
                raise bench.BenchError(f"{node} after {name}: {error}") from None
            print(f"{name:32s} {node:10s} {final[node]:8.4f} {1e3 * band:9.2f} {1e9 * times[node]:11.1f}")
        figures[f"{name}_ns"] = 1e9 * max(times.values())
        if name == OTHER_VGA:
            figures["other_vga_settling_ns"] = 1e9 * max(value for node, value in times.items() if "_q_" in node)
        worst = max(worst, *times.values())
    vst_dip = finals[0]["vst"] - wave["v(xdut.xch.vst)"].min()
    return {"state_settling_ns": 1e9 * worst, "vst_dip_mv": 1e3 * vst_dip, **figures}


if __name__ == "__main__":
    bench.main(measure)
