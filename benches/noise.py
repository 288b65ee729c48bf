#!/usr/bin/env python3
"""shuvm noise bench: noise figure at 5.8 GHz from .noise on the ac deck, at the trim code nearest the filter's
balance, with the mixer input's own noise left out."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from shuvm import bench, noise, steering  # noqa: E402

DIAGONAL = 4
SETTINGS = {
    "state0": steering.table()[0],
    "state4": steering.table()[4],
    "state8": steering.table()[8],
    "code31": steering.Setting(0, 31, 0, 0),
    "code15": steering.Setting(0, 15, 0, 0),
    "code7": steering.Setting(0, 7, 0, 0),
}
SOURCES = ["rrf_p", "rrf_n"]
MIXER = ["xmix"]


def noise_deck(run, code):
    lines = bench.frame(run, "shuvm output noise", bench.HOLD)
    # the sparse solver in place of the header's klu, which breaks .noise
    lines += [bench.OP_OPTIONS + " sparse"]
    lines += bench.state_pins(SETTINGS["state0"], run.vdd_dig)
    lines += bench.held_inputs(run.vdd_dig)
    lines += [".control", *bench.idle_logic(run.vdd_dig), *bench.hold_code(code, run.vdd_dig)]
    for name, setting in SETTINGS.items():
        lines += [f"alter v{pin} dc={run.vdd_dig * level:.6g}" for pin, level in pins(setting)]
        lines += ["noise v(rf_out_p,rf_out_n) vrf_p lin 1 5.8g 5.8g 1", f"print all > noise_{name}.txt",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pins(setting):
    levels = [("sign_i", setting.sign_i), ("sign_q", setting.sign_q)]
    for path, code in (("i", setting.code_i), ("q", setting.code_q)):
        levels += [(f"code_{path}{bit}", code >> bit & 1) for bit in range(4, -1, -1)]
    return levels


def measure(run):
    found, code, _ = bench.balance(run, steering.setting(DIAGONAL))
    run.simulate("noise", noise_deck(run, code))
    figures = {"balance_code": found, "noise_trim_code": code}
    for name in SETTINGS:
        path = run.folder / f"noise_{name}.txt"
        try:
            total, devices = noise.read_contributions(path.read_text())
            figures[f"nf_{name}_db"] = noise.noise_figure_db(total, devices, SOURCES, MIXER)
        except (OSError, ValueError) as error:
            raise bench.BenchError(f"noise at {name}: {error}") from None
        # the filter's rppd units, by path since the extracted filter renames them
        filter_resistors = [value for device, value in devices.items()
                            if noise.instance_path(device)[:3] == ["xdut", "xch", "xppf"] and device.endswith(".nr1")]
        if len(filter_resistors) < 4 or min(filter_resistors) <= 0:
            raise bench.BenchError(f"the filter's rppd made no noise at {name}: {len(filter_resistors)} found")
    figures["noise_figure_db"] = max(figures[f"nf_{name}_db"] for name in ("state0", "state4", "state8"))
    return figures


if __name__ == "__main__":
    bench.main(measure)
