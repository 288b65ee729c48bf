"""Decks of the calibration benches: one transient with the search through d_cosim, then AC decks in which the
macro's logic is held on sources at the found code, with the same kit devices in the same order."""

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import iq, steering

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 5.8e9
PERIOD = 25e-9
RESET_TIME = 100e-9
TRIAL_PERIODS = 4
BITS = 5
RESET_CODE = 16
WAVE = "v(xdut.vr) v(xdut.vc) v(xdut.cal_charge) v(xdut.cal_strobe) v(xdut.cal_cmp) v(cal_done)"
# the search starts this many periods after the release of rst_n
SYNCHRONISER_PERIODS = 2
# nodes whose dc level moves with mismatch and not with the search state
PROBES = ["xdut.xch.vcm", "xdut.xch.vg_cs", "xdut.xch.vst"]
SECOND_PROBES = ["xdut2.vcm", "xdut2.vg_cs", "xdut2.vst"]
TRIM = [f"trim{bit}" for bit in range(4, -1, -1)]
HOLD = ROOT / "benches/lib/cal_hold.sp"
ARRAY = ROOT / "benches/lib/array.sp"
ARRAY_SEARCH = ROOT / "benches/lib/array_search.sp"


@dataclasses.dataclass(frozen=True)
class Channel:
    """Where an ac deck reads one channel: its tag on the printed lines, its input and output pins at the deck's
    top level and the prefix of its vga gate nodes."""
    tag: str
    rf_in: str
    rf_out: str
    gates: str


CHANNELS = (Channel("point", "rf_in", "rf_out", "xdut.xch."), Channel("second", "rf2_in", "rf2_out", "xdut2."))


class BenchError(RuntimeError):
    pass


class Run:
    """One corner and sample, as signoff hands it to a command bench."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd_dig = float(os.environ["SIGNOFF_VDD_DIG"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set; run this bench through signoff") from None
        for path in (self.header, self.netlist, self.folder):
            if not path.exists():
                raise BenchError(f"{path} does not exist")

    def object(self):
        """The search's Icarus object, built here so that parallel runs share no file."""
        target = self.folder / "cal_search.vvp"
        done = subprocess.run(["iverilog", "-g2012", "-o", str(target), str(ROOT / "rtl/cal_search.sv")],
                              capture_output=True, text=True)
        if done.returncode != 0 or not target.exists():
            raise BenchError(f"iverilog failed: {done.stderr.strip()}")
        return target

    def simulate(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        log, messages = self.folder / f"{name}.log", self.folder / f"{name}.err"
        # stderr apart, so that a note never lands inside a printed number
        with open(log, "w") as output, open(messages, "w") as errors:
            done = subprocess.run(["ngspice", "-b", str(deck)], stdout=output, stderr=errors, cwd=self.folder)
        text = log.read_text(errors="replace")
        bad = [line for line in (text + messages.read_text(errors="replace")).splitlines() if re.search(
            r"^\s*(Error|ERROR|Fatal)|simulation\(s\) aborted|Timestep too small|doAnalyses|no such vector|"
            r"is not a valid .* line|Undefined parameter|Unable to open|could not find|failed!", line)]
        if done.returncode != 0 or bad:
            raise BenchError(f"ngspice {name} failed (exit {done.returncode}): {bad[:3]}; see {log}")
        return text


def _level(bit, vdd_dig):
    return f"{vdd_dig * bool(bit):.6g}"


def frame(run, title, logic, extra=()):
    """Lines common to every deck of one run, kit devices in a fixed order. The logic inside the macro is the
    subcircuit cal_logic of the file given, co-simulated or held. Extra files, such as a second channel, come
    after every device of the macro, which so draws the same mismatch as alone."""
    return [
        f"* {title}",
        f'.include "{run.header}"',
        f'.include "{run.netlist}"',
        f'.include "{ROOT}/circuits/shuvm_ch.sp"',
        f'.include "{ROOT}/circuits/shuvm.sp"',
        f'.include "{logic}"',
        f'.include "{ROOT}/benches/lib/macro.sp"',
        f".param vdd_dig={run.vdd_dig}",
        "vrf_p src_p 0 dc 0 ac 0.5",
        "vrf_n src_n 0 dc 0 ac 0.5 180",
        "rrf_p src_p rf_in_p 50",
        "rrf_n src_n rf_in_n 50",
        *(f'.include "{path}"' for path in extra),
    ]


def pin(name, level):
    return [f"v{name} drv_{name} 0 dc {level}", f"r{name} drv_{name} {name} 1k"]


def state_pins(setting, vdd_dig, enable=1):
    lines = pin("en", _level(enable, vdd_dig))
    lines += pin("sign_i", _level(setting.sign_i, vdd_dig)) + pin("sign_q", _level(setting.sign_q, vdd_dig))
    for path, code in (("i", setting.code_i), ("q", setting.code_q)):
        for bit in range(4, -1, -1):
            lines += pin(f"code_{path}{bit}", _level(code >> bit & 1, vdd_dig))
    return lines


def held_inputs(vdd_dig):
    """The clock stopped and the reset released, as once the search has finished. The held logic reads neither."""
    return pin("clk_ref", 0) + pin("rst_n", _level(1, vdd_dig))


def idle_logic(vdd_dig):
    """The held logic's outputs as the search leaves them: cal_done high and the replica held in reset, so that no
    node of the replica floats at an operating point. Its gmin stepping then converges every time, and taken at
    once it needs half the time of a plain newton start, which fails on this circuit first."""
    return [f"alter @v.xdut.xlogic.v{name}[dc]={_level(1, vdd_dig)}" for name in ("cal_done", "cal_reset")]


# gmin falls by 1000 a step instead of 10: the same solution in a quarter less time on this circuit
OP_OPTIONS = ".options noopiter gminfactor=1000"


def hold_code(code, vdd_dig):
    """Control lines that set the held logic's trim outputs to a code. Its other outputs stay low."""
    if not 0 <= code < 2 ** BITS:
        raise BenchError(f"trim code {code} is outside 0..{2 ** BITS - 1}")
    return [f"alter @v.xdut.xlogic.v{name}[dc]={_level(code >> int(name[-1]) & 1, vdd_dig)}" for name in TRIM]


def read_named(text, tag, names):
    """Values that a deck echoed as 'tag name value', each exactly once."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{re.escape(tag)} {re.escape(name)} (\S+)$", text)
        if len(matches) != 1:
            raise BenchError(f"the deck printed '{tag} {name}' {len(matches)} times, not once")
        try:
            found[name] = float(matches[0])
        except ValueError:
            raise BenchError(f"garbled line: {tag} {name} {matches[0]}") from None
        if not np.isfinite(found[name]):
            raise BenchError(f"{tag} {name} is not finite")
    return found


def probes(channels):
    return PROBES + SECOND_PROBES * (channels == 2)


def probe_lines(transient, channels=1):
    """The probe nodes' levels at the operating point that starts the run. d_cosim loses its ports when an op
    precedes the transient in one run, so the transient deck reads them at time zero."""
    lines = [] if transient else ["op"]
    for index, node in enumerate(probes(channels)):
        lines.append(f"meas tran probe{index} find v({node}) at=0" if transient else f"let probe{index} = v({node})")
        lines.append(f'echo "probe {node} $&probe{index}"')
    return lines


def read_probes(text, channels=1):
    found = {}
    for node in probes(channels):
        match = re.search(rf"(?m)^probe {re.escape(node)} (\S+)$", text)
        if not match:
            raise BenchError(f"the operating point did not print v({node})")
        try:
            found[node] = float(match[1])
        except ValueError:
            raise BenchError(f"garbled probe line: {match[0]}") from None
    return found


def logic_wrapper(run, vvp):
    """The d_cosim wrapper, pointed at this run's own object by a relative path, since ngspice lowers the case of sim_args."""
    text = (ROOT / "benches/lib/cal_search.sp").read_text()
    wanted = "$ROOT/build/rtl/cal_search.vvp"
    if wanted not in text:
        raise BenchError(f"benches/lib/cal_search.sp no longer loads {wanted}")
    target = run.folder / "cal_search.sp"
    target.write_text(text.replace(wanted, f"./{vvp.name}"))
    return target


def calibration_deck(run, vvp, setting, extra=()):
    stop = RESET_TIME + (BITS * TRIAL_PERIODS + SYNCHRONISER_PERIODS + 2) * PERIOD
    lines = frame(run, "shuvm calibration through the search", logic_wrapper(run, vvp), extra)
    lines += state_pins(setting, run.vdd_dig)
    lines += [
        f"vclk clk_drv 0 pulse(0 {run.vdd_dig} {PERIOD / 2} 0.2n 0.2n {PERIOD / 2 - 0.2e-9} {PERIOD})",
        "rclk clk_drv clk_ref 50",
        f"vrst rst_drv 0 pwl(0 0 {RESET_TIME} 0 {RESET_TIME + 0.2e-9} {run.vdd_dig})",
        "rrst rst_drv rst_n 1k",
        ".control",
        f"tran 1n {stop} 0 2n",
        *probe_lines(True),
        *(f"meas tran {name}_end find v({name}) at={stop - 1e-9}" for name in [*TRIM, "cal_done"]),
        # linearize makes a plot of its own, so it comes after every measure
        "set wr_vecnames",
        "set wr_singlescale",
        f"linearize {WAVE}",
        f"wrdata calibration_wave.txt {WAVE}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def read_code(text, vdd_dig):
    levels = {}
    for name in [*TRIM, "cal_done"]:
        match = re.search(rf"(?im)^{name}_end\s*=\s*(\S+)", text)
        if not match:
            raise BenchError(f"the calibration printed no {name}_end")
        value = float(match[1])
        if 0.2 * vdd_dig < value < 0.8 * vdd_dig:
            raise BenchError(f"{name} ends at {value:.3f} V, neither low nor high")
        levels[name] = value > vdd_dig / 2
    if not levels["cal_done"]:
        raise BenchError("the search did not finish: cal_done is low at the end of the transient")
    return sum(levels[f"trim{bit}"] << bit for bit in range(5))


def ac_deck(run, points, band=None, channels=1):
    """AC at 5.8 GHz of each point, (trim code, setting) or (trim code, setting, enable), with the logic held at
    the point's trim code as the search leaves it. The probes are read first at trim code 0, where the transient
    deck starts. A band (count, start, stop) that holds 5.8 GHz sweeps those frequencies too, each printed on a
    band line with the first channel's differential input voltage."""
    count, start, stop = band or (1, FREQUENCY, FREQUENCY)
    frequencies = np.linspace(start, stop, count)
    centre = int(np.argmin(np.abs(frequencies - FREQUENCY)))
    if abs(frequencies[centre] - FREQUENCY) > 1e3:
        raise BenchError(f"the band {band} does not hold {FREQUENCY:g} Hz")
    # ngspice takes a vector of one or two points as a scalar and refuses an index into it
    if count == 2:
        raise BenchError("a band needs one point or three or more")
    if channels not in (1, 2):
        raise BenchError(f"an ac deck holds one or two channels, not {channels}")
    lines = frame(run, "shuvm ac sweep with the logic held", HOLD, [ARRAY] if channels == 2 else [])
    lines += [OP_OPTIONS]
    lines += state_pins(steering.setting(0), run.vdd_dig)
    lines += held_inputs(run.vdd_dig)
    # only what is read is saved, and each plot is dropped once printed: a plot of every node per point ran a
    # 64-point sweep past 3 GB
    nodes = [*probes(channels)]
    for channel in CHANNELS[:channels]:
        nodes += [f"{channel.rf_out}_p", f"{channel.rf_out}_n", f"{channel.rf_in}_p", f"{channel.rf_in}_n",
                  *(f"{channel.gates}{gate}" for gate in ("gi_p", "gi_n", "gq_p", "gq_n"))]
    lines += [".control", "save " + " ".join(f"v({node})" for node in nodes)]
    lines += [*idle_logic(run.vdd_dig), *hold_code(0, run.vdd_dig), *probe_lines(False, channels), "destroy all"]
    for index, (code, setting, *rest) in enumerate(points):
        enable = rest[0] if rest else 1
        lines += hold_code(code, run.vdd_dig)
        lines.append(f"alter ven dc={_level(enable, run.vdd_dig)}")
        for name, value in (("sign_i", setting.sign_i), ("sign_q", setting.sign_q)):
            lines.append(f"alter v{name} dc={_level(value, run.vdd_dig)}")
        for path, value in (("i", setting.code_i), ("q", setting.code_q)):
            lines += [f"alter vcode_{path}{bit} dc={_level(value >> bit & 1, run.vdd_dig)}" for bit in range(4, -1, -1)]
        lines.append(f"ac lin {count} {start} {stop}")
        for number, channel in enumerate(CHANNELS[:channels]):
            vin = f"(v({channel.rf_in}_p)-v({channel.rf_in}_n))"
            lines += [
                f"let h{number} = (v({channel.rf_out}_p)-v({channel.rf_out}_n))/{vin}",
                f"let gi{number} = (v({channel.gates}gi_p)-v({channel.gates}gi_n))/{vin}",
                f"let gq{number} = (v({channel.gates}gq_p)-v({channel.gates}gq_n))/{vin}",
            ]
            at = f"[{centre}]" if count > 1 else ""
            lines += [f"let hr = real(h{number}{at})", f"let hi = imag(h{number}{at})", f"let ir = real(gi{number}{at})",
                      f"let ii = imag(gi{number}{at})", f"let qr = real(gq{number}{at})", f"let qi = imag(gq{number}{at})",
                      f'echo "{channel.tag} {index} $&hr $&hi $&ir $&ii $&qr $&qi"']
        if count > 1:
            lines.append("let vd = v(rf_in_p)-v(rf_in_n)")
            for step in range(count):
                lines += [f"let hr = real(h0[{step}])", f"let hi = imag(h0[{step}])",
                          f"let vr = real(vd[{step}])", f"let vi = imag(vd[{step}])",
                          f'echo "band {index} {step} $&hr $&hi $&vr $&vi"']
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_states(text, count, tag="point"):
    rows = {}
    for match in re.finditer(rf"(?m)^{tag} (\d+) (.+)$", text):
        try:
            values = [float(word) for word in match[2].split()]
        except ValueError:
            raise BenchError(f"garbled {tag} line: {match[0]}") from None
        if len(values) != 6 or not np.all(np.isfinite(values)):
            raise BenchError(f"garbled {tag} line: {match[0]}")
        rows[int(match[1])] = values
    if sorted(rows) != list(range(count)):
        raise BenchError(f"the ac deck printed {tag} lines {sorted(rows)}, not 0..{count - 1}")
    array = np.array([rows[index] for index in range(count)])
    return array[:, 0] + 1j * array[:, 1], array[:, 2] + 1j * array[:, 3], array[:, 4] + 1j * array[:, 5]


def read_band(text, count, steps):
    """The output and the differential input voltage over the band, each shaped (points, frequencies), from the
    band lines of an ac deck."""
    values = {}
    for match in re.finditer(r"(?m)^band (\d+) (\d+) (.+)$", text):
        words = match[3].split()
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"garbled band line: {match[0]}") from None
        if len(numbers) != 4:
            raise BenchError(f"garbled band line: {match[0]}")
        values[int(match[1]), int(match[2])] = (complex(*numbers[:2]), complex(*numbers[2:]))
    wanted = {(index, step) for index in range(count) for step in range(steps)}
    if set(values) != wanted:
        raise BenchError(f"the ac deck printed {len(values)} band values, not {len(wanted)}")
    array = np.array([[values[index, step] for step in range(steps)] for index in range(count)])
    if not np.all(np.isfinite(array)):
        raise BenchError("a band value is not finite")
    return array[:, :, 0], array[:, :, 1]


def same_chip(first, second, tolerance=1e-4):
    """Both decks must have drawn the same mismatch sample."""
    for node, value in first.items():
        if abs(value - second[node]) > tolerance:
            raise BenchError(f"v({node}) is {value:.6f} V in the calibration deck and {second[node]:.6f} V in the ac deck, "
                             "so they did not simulate the same chip")


def calibrate(run):
    vvp = run.object()
    deck, _ = calibration_deck(run, vvp, steering.setting(0))
    text = run.simulate("calibration", deck)
    return read_code(text, run.vdd_dig), read_probes(text)


def sweep(run, points, probes, name):
    text = run.simulate(name, ac_deck(run, points))
    same_chip(probes, read_probes(text))
    return read_states(text, len(points))


def sweep_band(run, points, probes, name, band):
    """As sweep, and the output at each frequency of the band as well."""
    text = run.simulate(name, ac_deck(run, points, band))
    same_chip(probes, read_probes(text))
    return read_states(text, len(points)), read_band(text, len(points), band[0])


COARSE_CODES = (0, 8, 16, 24, 31)


def balance(run, setting, name="trim_codes"):
    """The fractional code where I and Q balance at the VGA gates and the code nearest it, from an ac deck at a few
    codes across the bank and one over every code of the interval where the imbalance changes sign, with the
    probes of those decks for comparison with the run's later decks."""
    def signed(codes, deck):
        text = run.simulate(deck, ac_deck(run, [(code, setting) for code in codes]))
        _, i, q = read_states(text, len(codes))
        return [iq.signed_imbalance_db(*pair) for pair in zip(i, q)], read_probes(text)

    coarse, probes = signed(COARSE_CODES, f"{name}_coarse")
    signs = np.signbit(coarse)
    changes = np.nonzero(signs[:-1] != signs[1:])[0]
    if changes.size != 1:
        raise BenchError(f"the imbalance changes sign {changes.size} times over codes {COARSE_CODES}, not once")
    codes = list(range(COARSE_CODES[changes[0]], COARSE_CODES[changes[0] + 1] + 1))
    fine, fine_probes = signed(codes, name)
    same_chip(probes, fine_probes)
    try:
        found = iq.balance_code(codes, fine)
    except ValueError as error:
        raise BenchError(f"no balance between codes {codes[0]} and {codes[-1]}: {error}") from None
    return found, min(max(round(found), codes[0]), codes[-1]), probes


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(body):
    try:
        report(body(Run()))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
