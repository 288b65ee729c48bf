#!/usr/bin/env python3
"""shuvm model bench: block runs at the corner, the model's fit, then the model and the transistors over the 32
states at the trim code nearest the filter's balance, and the model at the code of its own search."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import numpy as np  # noqa: E402
from skrf.mathFunctions import complex_2_db  # noqa: E402

import fit  # noqa: E402
from shuvm import bench, steering, vector  # noqa: E402

SWEEP = (31, 5.0e9, 6.5e9)
BAND = (7, 5.725e9, 5.875e9)
SIGN_TRIMS = (0, 16, 31)
REPLICA_FREQUENCY = 1e6
RAMP_CODE = 16
DIAGONAL = 4


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def block_deck(run, name, title, pins, control):
    lines = [
        f"* {title}",
        f'.include "{run.header}"',
        f'.include "{run.netlist}"',
        f'.include "{ROOT}/benches/lib/mixer.sp"',
        f'.include "{ROOT}/benches/lib/sources.sp"',
        f".param vdd_dig={run.vdd_dig}",
        bench.OP_OPTIONS,
        f'.include "{ROOT}/model/blocks/{name}.sp"',
        *pins,
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def levels(prefix, code, vdd_dig):
    return [f"alter v{prefix}{bit} dc={vdd_dig * (code >> bit & 1):.6g}" for bit in range(4, -1, -1)]


def ac_line(points):
    count, start, stop = points
    return f"ac lin {count} {start} {stop}"


def write_lines(file, vectors):
    """wrdata of real vectors, one column each after the frequency."""
    return ["set wr_vecnames", "set wr_singlescale", f"wrdata {file} {' '.join(vectors)}"]


def complex_lets(name, expression):
    return [f"let {name} = {expression}", f"let {name}_re = real({name})", f"let {name}_im = imag({name})"]


def read_complex(path, names):
    columns = fit.read_table(path, [f"{name}_{part}" for name in names for part in ("re", "im")])
    return {name: columns[f"{name}_re"] + 1j * columns[f"{name}_im"] for name in names}


def frequencies(points):
    count, start, stop = points
    return np.linspace(start, stop, count)


# filter and switches over the trim codes

def filter_block(run):
    vdd_dig = run.vdd_dig
    control = ["save v(src_p) v(src_n) v(rf_in_p) v(rf_in_n) v(i_p) v(i_n) v(q_p) v(q_n) v(gi_p) v(gi_n) v(gq_p) v(gq_n)"]
    points = [(trim, 0) for trim in range(fit.CODES)] + [(trim, 1) for trim in SIGN_TRIMS]
    for index, (trim, sign) in enumerate(points):
        control += levels("trim", trim, vdd_dig)
        control += [f"alter vsign_i dc={vdd_dig * sign:.6g}", f"alter vsign_q dc={vdd_dig * sign:.6g}", ac_line(SWEEP),
                    "let vin = v(rf_in_p)-v(rf_in_n)"]
        control += complex_lets("hy", "((v(src_p)-v(rf_in_p))-(v(src_n)-v(rf_in_n)))/50/vin")
        for node in ("i", "q", "gi", "gq"):
            control += complex_lets(f"h{node}", f"(v({node}_p)-v({node}_n))/vin")
        control += write_lines(f"filter_{index}.txt", [f"h{node}_{part}" for node in fit.FILTER_RESPONSES
                                                        for part in ("re", "im")])
        control.append("destroy all")
    run.simulate("block_filter", block_deck(run, "filter", "shuvm model block run: filter and switches", [], control))
    data = [read_complex(run.folder / f"filter_{index}.txt", [f"h{name}" for name in fit.FILTER_RESPONSES])
            for index in range(len(points))]
    straight = {name: np.array([row[f"h{name}"] for row in data[:fit.CODES]]) for name in fit.FILTER_RESPONSES}
    inverted = {name: np.array([row[f"h{name}"] for row in data[fit.CODES:]]) for name in ("gi", "gq")}
    return straight, inverted


# vgas, summing node and tank

def vga_block(run):
    vdd_dig = run.vdd_dig
    sources = {"i": ["vrf_i_p", "vrf_i_n"], "q": ["vrf_q_p", "vrf_q_n"]}
    control = ["save v(gi_p) v(gi_n) v(gq_p) v(gq_n) v(out_p) v(out_n) v(rf_out_p) v(rf_out_n)"]
    index = 0
    for path in ("i", "q"):
        for code in range(fit.CODES):
            control += levels(f"code_{path}", code, vdd_dig)
            # gate drive, then a test current with every source quiet
            control += [f"alter @{name}[acmag]=0.5" for name in sources[path]]
            control += ["alter @iinj[acmag]=0", ac_line(SWEEP)]
            control += complex_lets("gain", f"(v(out_p)-v(out_n))/(v(g{path}_p)-v(g{path}_n))")
            control += complex_lets("ratio", "(v(rf_out_p)-v(rf_out_n))/(v(out_p)-v(out_n))")
            control += write_lines(f"vga_drive_{index}.txt", ["gain_re", "gain_im", "ratio_re", "ratio_im"])
            control += ["destroy all"] + [f"alter @{name}[acmag]=0" for name in sources[path]]
            control += ["alter @iinj[acmag]=1", ac_line(SWEEP)]
            control += complex_lets("impedance", "v(out_p)-v(out_n)")
            control += write_lines(f"vga_load_{index}.txt", ["impedance_re", "impedance_im"]) + ["destroy all"]
            index += 1
        control += levels(f"code_{path}", 0, vdd_dig)
    run.simulate("block_vga", block_deck(run, "vga", "shuvm model block run: vgas and summing node", [], control))
    gain, ratio, impedance = {}, [], {}
    for number, path in enumerate(("i", "q")):
        rows = range(number * fit.CODES, (number + 1) * fit.CODES)
        drive = [read_complex(run.folder / f"vga_drive_{row}.txt", ["gain", "ratio"]) for row in rows]
        gain[path] = np.array([item["gain"] for item in drive])
        ratio += [item["ratio"] for item in drive]
        impedance[path] = np.array([read_complex(run.folder / f"vga_load_{row}.txt", ["impedance"])["impedance"]
                                    for row in rows])
    return gain, np.array(ratio), impedance


def tank_block(run):
    control = ["save v(p) v(n)", ac_line(SWEEP), *complex_lets("impedance", "v(p)-v(n)"),
               *write_lines("tank.txt", ["impedance_re", "impedance_im"])]
    run.simulate("block_tank", block_deck(run, "tank", "shuvm model block run: tank", [], control))
    return read_complex(run.folder / "tank.txt", ["impedance"])["impedance"]


# replica and pump

def replica_block(run):
    vdd_dig = run.vdd_dig
    pins = []
    for name, level in (("cal_en", 1), ("cal_charge", 0), ("cal_reset", 0), ("cal_strobe", 0)):
        pins += bench.pin(name, f"{vdd_dig * level:.6g}")
    pins += trim_pins(RAMP_CODE, vdd_dig)
    control = []
    for trim in range(fit.CODES):
        control += levels("trim", trim, vdd_dig)
        control += [
            f"ac lin 1 {REPLICA_FREQUENCY} {REPLICA_FREQUENCY}",
            f"let capacitance = -1/(2*pi*{REPLICA_FREQUENCY}*imag(v(vc)))",
            f'echo "replica capacitance_{trim} $&capacitance"',
            "destroy all",
        ]
    control += ["op", "let resistance = v(vr)/i(vmeter_r)", 'echo "replica resistance $&resistance"']
    text = run.simulate("block_replica", block_deck(run, "replica", "shuvm model block run: replica", pins, control))
    names = ["resistance", *(f"capacitance_{trim}" for trim in range(fit.CODES))]
    values = bench.read_named(text, "replica", names)
    capacitance = np.array([values[f"capacitance_{trim}"] for trim in range(fit.CODES)])
    parameters = fit.fit_replica(np.arange(fit.CODES), capacitance, values["resistance"])
    ramp, resistor = replica_ramp(run)
    parameters["charge_ratio"] = fit.charge_ratio(parameters, RAMP_CODE, ramp, resistor, bench.PERIOD)
    return parameters


def trim_pins(code, vdd_dig):
    lines = []
    for bit in range(4, -1, -1):
        lines += bench.pin(f"trim{bit}", f"{vdd_dig * (code >> bit & 1):.6g}")
    return lines


def replica_ramp(run):
    """One trial as the search runs it: reset released half a period before a charge window of one period, and
    the two nodes read where the comparator is strobed, a period and a half after the window opens."""
    vdd_dig, period, edge = run.vdd_dig, bench.PERIOD, 50e-12
    release, start = 2 * period, 2.5 * period
    strobe = start + 1.5 * period

    def pulse(first, last):
        return (f"pwl(0 {vdd_dig if first == 0 else 0} {first} {vdd_dig if first == 0 else 0} {first + edge} "
                f"{0 if first == 0 else vdd_dig} {last} {0 if first == 0 else vdd_dig} {last + edge} "
                f"{vdd_dig if first == 0 else 0})")

    pins = bench.pin("cal_en", f"{vdd_dig:.6g}") + bench.pin("cal_strobe", 0) + trim_pins(RAMP_CODE, vdd_dig)
    pins += [f"vcal_reset drv_cal_reset 0 pwl(0 {vdd_dig} {release} {vdd_dig} {release + edge} 0)",
             "rcal_reset drv_cal_reset cal_reset 1k",
             f"vcal_charge drv_cal_charge 0 pwl(0 0 {start} 0 {start + edge} {vdd_dig} {start + period} {vdd_dig} "
             f"{start + period + edge} 0)",
             "rcal_charge drv_cal_charge cal_charge 1k"]
    control = [f"tran 50p {strobe}", f"meas tran ramp find v(vc) at={strobe}",
               f"meas tran resistor find v(vr) at={strobe}", 'echo "ramp ramp $&ramp"', 'echo "ramp resistor $&resistor"']
    text = run.simulate("block_ramp", block_deck(run, "replica", "shuvm model block run: one trial of the replica",
                                                 pins, control))
    values = bench.read_named(text, "ramp", ["ramp", "resistor"])
    return values["ramp"], values["resistor"]


def fit_all(run):
    frequency = frequencies(SWEEP)
    tank = fit.fit_tank(frequency, tank_block(run))
    straight, inverted = filter_block(run)
    filter_parameters = fit.fit_filter(frequency, np.arange(fit.CODES), straight)
    gain, ratio, impedance = vga_block(run)
    admittance = {path: 1 / impedance[path] for path in impedance}
    node = fit.fit_summing_node(frequency, admittance["i"][0], admittance, tank)
    parameters = {**tank, **filter_parameters, **node, **replica_block(run)}
    parameters["out_ratio"] = float(np.mean(ratio.real))
    for path in ("i", "q"):
        parameters.update(fit.fit_vga(frequency, path, gain[path] * admittance[path]))
        parameters[f"sign_gain_{path}"] = fit.sign_gain(straight[f"g{path}"][list(SIGN_TRIMS)], inverted[f"g{path}"])
    quality = fit_quality(parameters, frequency, straight, gain, admittance)
    return parameters, quality


def fit_quality(parameters, frequency, straight, gain, admittance):
    """Largest phase error of the fitted blocks against their runs at 5.8 GHz."""
    at = int(np.argmin(np.abs(frequency - bench.FREQUENCY)))
    _, _, _, gate_i, gate_q = fit.filter_network(parameters, frequency[at:at + 1], np.arange(fit.CODES))
    measured = straight["gq"][:, at] / straight["gi"][:, at]
    filter_error = np.angle((gate_q[:, 0] / gate_i[:, 0]) / measured, deg=True)
    vga_error = []
    for path in ("i", "q"):
        codes = np.arange(1, fit.CODES)
        model = fit.vga_transconductance(parameters, path, codes, frequency[at])
        vga_error.append(np.angle(model / (gain[path] * admittance[path])[1:, at], deg=True))
    return {"filter_fit_error_deg": float(np.max(np.abs(filter_error))),
            "vga_fit_error_deg": float(np.max(np.abs(np.concatenate(vga_error))))}


# the model's decks

def model_deck(osdi, parameters, trim_code, points, vdd, vdd_dig, name):
    """The model over the 32 states at the frequencies of points, each state's output written to NAME_STATE.txt."""
    settings = steering.table()
    names = " ".join(f"{key}={value:.10g}" for key, value in parameters.items())
    lines = [
        f"* {name} sweep of the model",
        f".model shuvm_fit shuvm_model {names} trim_code={trim_code}",
        "nmacro rf_in_p rf_in_n rf_out_p rf_out_n vdd 0 ibias en sign_i sign_q",
        "+ code_i4 code_i3 code_i2 code_i1 code_i0 code_q4 code_q3 code_q2 code_q1 code_q0 shuvm_fit",
        f"vdd vdd 0 dc {vdd}",
        "iref 0 ibias dc 50u",
        "vrf_p src_p 0 dc 0 ac 0.5",
        "vrf_n src_n 0 dc 0 ac 0.5 180",
        "rrf_p src_p rf_in_p 50",
        "rrf_n src_n rf_in_n 50",
        *bench.state_pins(settings[0], vdd_dig),
        ".control",
        f"pre_osdi {osdi}",
        "save v(rf_in_p) v(rf_in_n) v(rf_out_p) v(rf_out_n)",
        "op",
        "let trim = @nmacro[trim]",
        'echo "trim code $&trim"',
    ]
    for index, setting in enumerate(settings):
        lines += [f"alter vsign_i dc={vdd_dig * setting.sign_i:.6g}", f"alter vsign_q dc={vdd_dig * setting.sign_q:.6g}"]
        for path, code in (("i", setting.code_i), ("q", setting.code_q)):
            lines += levels(f"code_{path}", code, vdd_dig)
        lines += [ac_line(points), *complex_lets("h", "(v(rf_out_p)-v(rf_out_n))/(v(rf_in_p)-v(rf_in_n))"),
                  *write_lines(f"{name}_{index}.txt", ["h_re", "h_im"]), "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_model_states(folder, name):
    return np.array([read_complex(folder / f"{name}_{index}.txt", ["h"])["h"] for index in range(len(steering.table()))])


def read_model_trim(text):
    code = bench.read_named(text, "trim", ["code"])["code"]
    if code != int(code) or not 0 <= code < fit.CODES:
        raise bench.BenchError(f"the model reports trim code {code}")
    return int(code)


def model_sweep(run, osdi, parameters, trim_code, points, name):
    before = cpu_seconds()
    deck = model_deck(osdi, parameters, trim_code, points, float(os.environ["SIGNOFF_VDD"]), run.vdd_dig, name)
    text = run.simulate(name, deck)
    spent = cpu_seconds() - before
    return read_model_states(run.folder, name), read_model_trim(text), spent


def model_parameter_names():
    """The parameters that model/shuvm.va declares."""
    text = (ROOT / "model/shuvm.va").read_text()
    names = set()
    for declaration in re.findall(r"parameter\s+(?:real|integer)\s+([^;]+);", text):
        for item in declaration.split(","):
            names.add(item.split("=")[0].strip())
    return names


def compile_model(run):
    target = run.folder / "shuvm.osdi"
    done = subprocess.run(["openvaf", "--target_cpu", "generic", str(ROOT / "model/shuvm.va"), "-o", str(target)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise bench.BenchError(f"openvaf failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return target


def check_mirror(parameters, code, responses, tolerance_deg=0.01):
    """The compiled model must give what model/fit.py computes from the same parameters: a compiler or simulator
    slip once bound a parameter wrongly and left every state at one value."""
    expected = np.array([fit.response(parameters, setting, code, bench.FREQUENCY)[0] for setting in steering.table()])
    error = np.abs(np.angle(responses / expected, deg=True)).max()
    spread = np.abs(complex_2_db(responses / expected)).max()
    if error > tolerance_deg or spread > tolerance_deg / 10:
        raise bench.BenchError(f"the compiled model departs from model/fit.py by {error:.3g} deg and {spread:.3g} dB")


def measure(run):
    osdi = compile_model(run)
    parameters, quality = fit_all(run)
    missing = sorted(set(parameters) - model_parameter_names())
    if missing:
        raise bench.BenchError(f"the fit gives {missing[0]}, which model/shuvm.va does not declare")
    (run.folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    # transistors at the code nearest their balance, where the search lands within about one code; the
    # comparison with the model is at that same code
    _, code, probes = bench.balance(run, steering.setting(DIAGONAL))
    settings = steering.table()
    before = cpu_seconds()
    (transistors, _, _), (transistor_band, _) = bench.sweep_band(run, [(code, setting) for setting in settings], probes,
                                                            "states", BAND)
    transistor_cpu = cpu_seconds() - before

    # the model at that code, then on its own calibration
    band_frequencies = frequencies(BAND)
    centre = int(np.argmin(np.abs(band_frequencies - bench.FREQUENCY)))
    model_band, _, model_cpu = model_sweep(run, osdi, parameters, code, BAND, "states_model")
    at_code = model_band[:, centre]
    check_mirror(parameters, code, at_code)
    band, model_code, _ = model_sweep(run, osdi, parameters, -1, BAND, "band_model")
    band_rms = [vector.rms_phase_error_deg(band[:, index]) for index in range(band.shape[1])]
    lines = ["frequency transistors_deg model_deg"]
    for index, frequency in enumerate(band_frequencies):
        lines.append(f"{frequency:.6e} {vector.rms_phase_error_deg(transistor_band[:, index]):.4f} "
                     f"{vector.rms_phase_error_deg(model_band[:, index]):.4f}")
    (run.folder / "rms_against_frequency.txt").write_text("\n".join(lines) + "\n")

    difference = vector.phase_errors_deg(at_code) - vector.phase_errors_deg(transistors)
    difference = (difference + 180) % 360 - 180
    print("state  transistors_deg  model_deg  transistors_db  model_db")
    for state, (tran, model) in enumerate(zip(transistors, at_code)):
        print(f"{state:5d}  {vector.phase_errors_deg(transistors)[state]:+15.2f}  {vector.phase_errors_deg(at_code)[state]:+9.2f}"
              f"  {complex_2_db(tran):14.2f}  {complex_2_db(model):8.2f}")
    return {
        "trim_code": code,
        "trim_code_model": model_code,
        "rms_phase_error_deg": vector.rms_phase_error_deg(transistors),
        "rms_phase_error_model_deg": vector.rms_phase_error_deg(at_code),
        "rms_phase_error_diff_deg": abs(vector.rms_phase_error_deg(at_code) - vector.rms_phase_error_deg(transistors)),
        "state_phase_difference_rms_deg": float(np.sqrt(np.mean(difference**2))),
        "gain_difference_db": float(np.mean(complex_2_db(at_code)) - np.mean(complex_2_db(transistors))),
        "model_rms_phase_error_deg": band_rms[centre],
        "model_rms_gain_error_db": vector.rms_gain_error_db(band[:, centre]),
        "rms_phase_error_band_deg": max(band_rms),
        "rms_phase_error_band_transistors_deg": max(vector.rms_phase_error_deg(transistor_band[:, index])
                                                    for index in range(transistor_band.shape[1])),
        "model_sweep_cpu_s": model_cpu,
        "transistor_sweep_cpu_s": transistor_cpu,
        "cpu_time_ratio": transistor_cpu / model_cpu,
        **quality,
    }


if __name__ == "__main__":
    bench.main(measure)
