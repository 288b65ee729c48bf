#!/usr/bin/env python3
"""shuvm vga bench: each VGA over its 32 codes at 5.8 GHz, with the bank at the code nearest the filter's balance."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402
from skrf.mathFunctions import complex_2_db  # noqa: E402

import vga_post  # noqa: E402
from shuvm import bench, steering, vga  # noqa: E402

FULL_SCALE = steering.Setting(0, vga.CODES - 1, 0, 0)
DIAGONAL = 4


def settings(path):
    return [steering.Setting(0, code, 0, 0) if path == "i" else steering.Setting(0, 0, 0, code) for code in range(vga.CODES)]


def headroom_deck(run, code):
    """Operating point with the I VGA at full scale. The drawn core is extracted flat, so its devices lose their
    names: the tails are read by their extracted net names, against the saturation voltage of the reference
    devices outside the core, which run at the same current density."""
    lines = bench.frame(run, "shuvm vga headroom at full scale", bench.HOLD)
    lines += [bench.OP_OPTIONS]
    lines += bench.state_pins(FULL_SCALE, run.vdd_dig)
    lines += bench.held_inputs(run.vdd_dig)
    lines += [
        ".control",
        *bench.idle_logic(run.vdd_dig),
        *bench.hold_code(code, run.vdd_dig),
        "op",
        "let vdsat_cs = @n.xdut.xch.xbias.xcsref.nsg13_lv_nmos[vdss]",
        "let vdsat_cg = @n.xdut.xch.xbias.xcgref0.nsg13_lv_nmos[vdss]",
    ]
    for leg in ("p", "n"):
        tail = f"v(xdut.xch.xcore.xi_{leg}_tail)"
        lines += [f"let cs_{leg} = {tail}-vdsat_cs", f"let cg_{leg} = v(xdut.xch.out_{leg})-{tail}-vdsat_cg",
                  f'echo "margin cs_{leg} $&cs_{leg}"', f'echo "margin cg_{leg} $&cg_{leg}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_margins(text):
    values = bench.read_named(text, "margin", ["cs_p", "cg_p", "cs_n", "cg_n"])
    return min(values.values())


def measure(run):
    # the search lands within about one LSB of the balance, where the I path's gain moves by under 0.1 dB, so the
    # vga figures take the nearest code from an ac sweep of the bank instead of a calibration transient
    balance, code, probes = bench.balance(run, steering.setting(DIAGONAL))
    points = [(code, setting) for path in vga_post.PATHS for setting in settings(path)]
    out, _, _ = bench.sweep(run, points, probes, "codes")
    lines = [vga_post.HEADER]
    for index, path in enumerate(vga_post.PATHS):
        part = out[index * vga.CODES:(index + 1) * vga.CODES]
        lines += [f"{path} {number} {gain:.6f} {phase:.4f}"
                  for number, (gain, phase) in enumerate(zip(complex_2_db(part), np.angle(part, deg=True)))]
    raw = run.folder / "vga_raw.txt"
    raw.write_text("\n".join(lines) + "\n")
    figures = vga_post.figures(vga_post.read(raw))
    margin = read_margins(run.simulate("headroom", headroom_deck(run, code)))
    return {"trim_code": code, "balance_code": balance, "vds_margin_min_v": margin, **figures}


if __name__ == "__main__":
    bench.main(measure)
