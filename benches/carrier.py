#!/usr/bin/env python3
"""shuvm state changes with the 5.8 GHz carrier: the output's own settling to 0.2 dB and 2 degrees of its final
vector after each change of the settling bench, against the bound that the settling bench's node bands give on
the same transient."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import settling as nodes  # noqa: E402
from shuvm import bench, settling  # noqa: E402

CHANGE = 5e-9
WINDOW = 100e-9
FINAL_SPAN = 10e-9
STEP = 10e-12
# -20 dBm available from the 100 ohm source, far below the input compression point
SIDE_PEAK = 0.0447
PARALLEL = int(os.environ.get("CARRIER_JOBS", "3"))


def changes():
    """Each judged change of the settling bench with the pins before and after it."""
    found = []
    for index, (name, setting, enable) in enumerate(nodes.SEQUENCE[1:], start=1):
        if name in nodes.JUDGED:
            found.append((name, nodes.SEQUENCE[index - 1][1:], (setting, enable)))
    return found


def carrier_deck(run, name, before, after):
    saved = ["rf_out_p", "rf_out_n", "rf_in_p", "rf_in_n", *nodes.NODES.values()]
    lines = [line for line in bench.frame(run, "shuvm state change with the carrier", bench.HOLD)
             if not line.startswith(("vrf_p ", "vrf_n "))]
    lines += [bench.OP_OPTIONS]
    lines += [f"vrf_p src_p 0 sin(0 {SIDE_PEAK} 5.8g)", f"vrf_n src_n 0 sin(0 {SIDE_PEAK} 5.8g 0 0 180)"]
    old, new = nodes.levels(*before), nodes.levels(*after)
    for pin in old:
        points = f"0 {run.vdd_dig * old[pin]:.6g} {CHANGE:g} {run.vdd_dig * old[pin]:.6g} " \
                 f"{CHANGE + nodes.EDGE:g} {run.vdd_dig * new[pin]:.6g}"
        lines += [f"v{pin} drv_{pin} 0 pwl({points})", f"r{pin} drv_{pin} {pin} 1k"]
    lines += bench.held_inputs(run.vdd_dig)
    lines += [
        ".control",
        "save " + " ".join(f"v({node})" for node in saved),
        *bench.idle_logic(run.vdd_dig),
        *bench.hold_code(bench.RESET_CODE, run.vdd_dig),
        f"tran {STEP:g} {CHANGE + WINDOW:g} 0 {STEP:g}",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata carrier_{name}.txt " + " ".join(f"v({node})" for node in saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def judge(run, name, final, bands):
    path = run.folder / f"carrier_{name}.txt"
    names = ["v(rf_out_p)", "v(rf_out_n)", "v(rf_in_p)", "v(rf_in_n)", *(f"v({node})" for node in nodes.NODES.values())]
    try:
        wave = settling.read_wave(path, names)
        times = wave["time"]
        centres, output = settling.envelope(times, wave["v(rf_out_p)"] - wave["v(rf_out_n)"], bench.FREQUENCY)
        _, source = settling.envelope(times, wave["v(rf_in_p)"] - wave["v(rf_in_n)"], bench.FREQUENCY)
        settled, _ = settling.output_settling_time(centres, output, source, CHANGE, CHANGE + WINDOW - 1e-9,
                                                   FINAL_SPAN)
        # the nodes carry the carrier too, so each is judged on its mean over four periods
        bound = 0.0
        for node, probe in nodes.NODES.items():
            band = bands[node.replace("_n", "_p")]
            if np.isfinite(band):
                centres_dc, level = settling.running_mean(times, wave[f"v({probe})"], 4 / bench.FREQUENCY)
                bound = max(bound, settling.settling_time(centres_dc, level, final[node], band, CHANGE,
                                                          centres_dc[-1]))
    except ValueError as error:
        raise bench.BenchError(f"{name}: {error}") from None
    ratio = output / source
    return settled, bound, centres, ratio


def measure(run):
    finals, bands = nodes.read_finals(run.simulate("final", nodes.final_deck(run)))
    work = changes()

    def simulate(change):
        name, before, after = change
        run.simulate(f"carrier_{name}", carrier_deck(run, name, before, after))

    with ThreadPoolExecutor(PARALLEL) as pool:
        list(pool.map(simulate, work))
    return judge_all(run, finals, bands)


def judge_all(run, finals, bands):
    target = {setting_enable: index for index, setting_enable in enumerate(nodes.targets())}
    work = changes()
    figures = {}
    print("change                           output_ns  node_bound_ns")
    for name, _, after in work:
        index = target[after]
        settled, bound, centres, ratio = judge(run, name, finals[index], bands[index])
        print(f"{name:32s} {1e9 * settled:9.1f} {1e9 * bound:14.1f}")
        figures[f"{name}_output_ns"] = 1e9 * settled
        figures[f"{name}_bound_ns"] = 1e9 * bound
        final = ratio[centres >= CHANGE + WINDOW - FINAL_SPAN].mean()
        relative = ratio / final
        lines = ["time_ns gain_db phase_deg"] + [
            f"{1e9 * (time - CHANGE):.3f} {20 * np.log10(abs(value)):.4f} {np.angle(value, deg=True):.3f}"
            for time, value in zip(centres[::16], relative[::16])]
        (run.folder / f"carrier_{name}_relative.txt").write_text("\n".join(lines) + "\n")
    figures["output_settling_ns"] = max(value for key, value in figures.items() if key.endswith("_output_ns"))
    figures["node_bound_ns"] = max(value for key, value in figures.items() if key.endswith("_bound_ns"))
    return figures


def rejudge(folder):
    """The figures again from the decks' output in a finished run folder, without simulating."""
    run = SimpleNamespace(folder=Path(folder))
    finals, bands = nodes.read_finals((run.folder / "final.log").read_text(errors="replace"))
    bench.report(judge_all(run, finals, bands))


if __name__ == "__main__":
    if len(sys.argv) == 2:
        try:
            rejudge(sys.argv[1])
        except (OSError, bench.BenchError) as error:
            print(f"error: {error}", file=sys.stderr)
            sys.exit(1)
    else:
        bench.main(measure)
