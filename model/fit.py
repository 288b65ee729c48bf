"""Parameters of the Verilog-A model from the block runs of one corner.

Every function here takes what a block deck wrote and returns named parameters in SI units, under the names that
model/shuvm.va declares. The filter is fitted as the network that the model builds, so the same equations appear
in filter_network below and in the model's analog block.
"""

import numpy as np
from scipy.optimize import least_squares

CODES = 32
FULL_SCALE = CODES - 1
LEAK = 1e-12


def _finite(values, name):
    array = np.asarray(values)
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def read_table(path, columns):
    """Columns of a file that ngspice's wrdata wrote with wr_vecnames and wr_singlescale."""
    lines = [line.split() for line in open(path).read().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    header, rows = lines[0], lines[1:]
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path} has no column {missing[0]}")
    if not rows or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path} has a row of another length than its header")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise ValueError(f"{path} holds a word that is not a number") from None
    _finite(table, path)
    return {name: table[:, header.index(name)] for name in columns}


# tank

def tank_admittance(parameters, frequency):
    omega = 2 * np.pi * np.asarray(frequency)
    return 1 / (parameters["r_tank"] + 1j * omega * parameters["l_tank"]) + 1j * omega * parameters["c_winding"]


def fit_tank(frequency, impedance):
    """Series l and r of the winding with its capacitance across it, from the differential impedance."""
    frequency, impedance = _finite(frequency, "frequency"), _finite(impedance, "tank impedance")
    omega = 2 * np.pi * frequency
    admittance = 1 / impedance
    # the slope of the susceptance gives the first guess of l and c
    guess = np.log([1.0, 1e-9, 1e-14])

    def residual(logs):
        r, l, c = np.exp(logs)
        error = (1 / (r + 1j * omega * l) + 1j * omega * c - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    done = least_squares(residual, guess, method="lm", xtol=1e-12, ftol=1e-12)
    r, l, c = np.exp(done.x)
    return {"r_tank": r, "l_tank": l, "c_winding": c}


# replica

def fit_replica(codes, capacitance, resistance):
    """Replica capacitance as a straight line in the code, with the string resistance."""
    codes, capacitance = _finite(codes, "codes"), _finite(capacitance, "replica capacitance")
    if codes.size != capacitance.size or codes.size < 2:
        raise ValueError("the replica needs a capacitance at two codes or more")
    if resistance <= 0:
        raise ValueError("the replica resistance must be positive")
    unit, base = np.polyfit(codes, capacitance, 1)
    if unit <= 0:
        raise ValueError("the replica capacitance does not grow with the code")
    return {"r_replica": float(resistance), "c_replica": float(base), "c_replica_unit": float(unit)}


def charge_ratio(parameters, code, ramp, resistor, period):
    """Charge that one trial puts on the replica capacitor, over the resistor current times the period, from the
    two nodes read at the strobe of a trial at the given code."""
    if ramp <= 0 or resistor <= 0:
        raise ValueError("the replica's ramp and resistor voltages must be positive")
    capacitance = parameters["c_replica"] + code * parameters["c_replica_unit"]
    return float(ramp * capacitance * parameters["r_replica"] / (resistor * period))


def calibrated_code(parameters, period):
    """The search keeps a bit while the ramp Q / C ends above I_r R, so it stops on the largest code whose
    capacitance lies below charge_ratio T / R."""
    limit = parameters["charge_ratio"] * period / parameters["r_replica"]
    code = int(np.ceil((limit - parameters["c_replica"]) / parameters["c_replica_unit"])) - 1
    return min(max(code, 0), FULL_SCALE)


# filter and quadrant switches

FILTER_NAMES = ["c_in", "g_feed", "c_input", "r_lowpass", "r_highpass", "c_resistor", "c_lowpass", "c_highpass", "c_unit", "tau_switch", "c_junction", "c_off",
                "c_shunt", "r_switch", "c_load_i", "c_load_q", "gate_ratio_i", "gate_ratio_q"]
FILTER_GUESS = {"c_in": 6e-12, "g_feed": 1e-4, "c_input": 2e-14, "r_lowpass": 100.0, "r_highpass": 100.0, "c_resistor": 5e-15,
                "c_lowpass": 2.2e-13, "c_highpass": 2.2e-13,
                "c_unit": 4.5e-15, "tau_switch": 1.5e-12, "c_junction": 2e-15, "c_off": 1e-15, "c_shunt": 2e-14,
                "r_switch": 100.0, "c_load_i": 8e-14, "c_load_q": 8e-14, "gate_ratio_i": 0.9, "gate_ratio_q": 0.9}
FILTER_NODES = ["f", "i", "q", "i_on", "i_off", "q_on", "q_off", "gate_i", "gate_q"]


def filter_network(parameters, frequency, trim):
    """Half circuit of the filter and one switch per path, driven by 1 V at the pin, mid node at ground.
    Each arm's bank is its units that are on, a capacitor into a switch, and its units that are off, a capacitor
    into the switch's off capacitance, with the junction of every unit's switch node to ground. Returns the pin
    current and the voltages at the i and q outputs and at the i and q vga gates, each shaped (trims, frequencies)."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)[None, :]
    on = np.asarray(trim, dtype=float)[:, None] * np.ones_like(omega)
    off = FULL_SCALE - on
    p = parameters
    s = 1j * omega * np.ones_like(on)
    g_unit = p["c_unit"] / p["tau_switch"]
    node = {name: index for index, name in enumerate(FILTER_NODES)}
    y = np.zeros(s.shape + (len(FILTER_NODES), len(FILTER_NODES)), dtype=complex)

    def branch(a, b, value):
        first = node[a]
        y[..., first, first] += value
        if b is not None:
            second = node[b]
            y[..., second, second] += value
            y[..., first, second] -= value
            y[..., second, first] -= value

    # input coupling and feed
    y_in = s * p["c_in"]
    branch("f", None, y_in + p["g_feed"] + s * p["c_input"])

    # i arm, switches toward the mid node; each resistor's capacitance to the substrate is split between its ends
    branch("f", "i", 1 / p["r_lowpass"])
    branch("f", None, s * p["c_resistor"] / 2)
    branch("i", None, s * (p["c_lowpass"] + p["c_shunt"] + p["c_resistor"] / 2))
    branch("i", "i_on", on * s * p["c_unit"])
    branch("i_on", None, on * (g_unit + s * p["c_junction"]) + LEAK)
    branch("i", "i_off", off * s * p["c_unit"])
    branch("i_off", None, off * s * (p["c_off"] + p["c_junction"]) + LEAK)

    # q arm, switches toward the input
    branch("f", "q", s * p["c_highpass"])
    branch("q", "q_on", on * s * p["c_unit"])
    branch("q_on", "f", on * g_unit + LEAK)
    branch("q_on", None, on * s * p["c_junction"])
    branch("q", "q_off", off * s * p["c_unit"])
    branch("q_off", "f", off * s * p["c_off"] + LEAK)
    branch("q_off", None, off * s * p["c_junction"])
    branch("q", None, 1 / p["r_highpass"] + s * (p["c_shunt"] + p["c_resistor"] / 2))

    # quadrant switches into the coupled gates, whose wiring in the drawn core differs between the paths
    branch("i", "gate_i", 1 / p["r_switch"])
    branch("gate_i", None, s * p["c_load_i"])
    branch("q", "gate_q", 1 / p["r_switch"])
    branch("gate_q", None, s * p["c_load_q"])

    drive = np.zeros(s.shape + (len(FILTER_NODES),), dtype=complex)
    drive[..., node["f"]] = y_in
    v = np.linalg.solve(y, drive[..., None])[..., 0]
    current = y_in * (1 - v[..., node["f"]])
    return (current, v[..., node["i"]], v[..., node["q"]], p["gate_ratio_i"] * v[..., node["gate_i"]],
            p["gate_ratio_q"] * v[..., node["gate_q"]])


FILTER_RESPONSES = ("y", "i", "q", "gi", "gq")
RATIO_WEIGHT = 4.0


def fit_filter(frequency, trim, measured):
    """The filter network's parameters from the measured pin admittance and the i, q and gate voltages over the
    pin voltage. measured holds 'y', 'i', 'q', 'gi' and 'gq', each shaped (trims, frequencies)."""
    frequency, trim = _finite(frequency, "frequency"), _finite(trim, "trim codes")
    targets = [_finite(measured[name], f"filter {name}") for name in FILTER_RESPONSES]
    for target in targets:
        if target.shape != (trim.size, frequency.size):
            raise ValueError("a filter response is not shaped trims by frequencies")

    def unpack(logs):
        return dict(zip(FILTER_NAMES, np.exp(logs)))

    # the ratio of the two gate voltages sets the phase of every state, so it is also fitted on its own
    ratio = targets[4] / targets[3]

    def residual(logs):
        model = filter_network(unpack(logs), frequency, trim)
        errors = [(m - t) / np.abs(t) for m, t in zip(model, targets)]
        errors.append(RATIO_WEIGHT * (model[4] / model[3] / ratio - 1))
        flat = np.concatenate([error.ravel() for error in errors])
        return np.concatenate([flat.real, flat.imag])

    guess = np.log([FILTER_GUESS[name] for name in FILTER_NAMES])
    done = least_squares(residual, guess, method="trf", x_scale=1.0, xtol=1e-12, ftol=1e-12, max_nfev=2000)
    if not done.success:
        raise ValueError(f"the filter fit did not converge: {done.message}")
    return unpack(done.x)


def sign_gain(straight, inverted):
    """Gain of a switch's inverted setting against its straight one, which is -1 for a perfect crossbar."""
    ratio = _finite(inverted, "inverted response") / _finite(straight, "straight response")
    return float(-np.mean(ratio.real))


# vgas and summing node

def code_share(code):
    """Units on and units off in one product: an on unit's drain conductance leaks into the tail, whose current the
    off units take, so the summing node sees the on units' conductance scaled by the share that is off."""
    code = np.asarray(code, dtype=float)
    return code * (FULL_SCALE - code) / FULL_SCALE


def fit_summing_node(frequency, base, per_path, tank):
    """Conductance and capacitance of the summing node apart from the tank, and what each vga adds over its code,
    as a part that grows with the units on and a part that grows with on units times off units.
    base is the admittance at code 0 on both vgas; per_path maps 'i' and 'q' to admittances shaped (codes, freq)."""
    frequency = _finite(frequency, "frequency")
    omega = 2 * np.pi * frequency
    rest = _finite(base, "summing-node admittance") - tank_admittance(tank, frequency)
    parameters = {"g_node": float(np.mean(rest.real)), "c_node": float(np.sum(rest.imag * omega) / np.sum(omega**2))}
    codes = np.arange(CODES)
    basis = np.stack([codes, code_share(codes)], axis=1)
    for path, admittance in per_path.items():
        step = _finite(admittance, f"summing-node admittance of {path}") - base[None, :]
        if step.shape != (CODES, frequency.size):
            raise ValueError(f"the admittance of {path} is not shaped codes by frequencies")
        conductance = np.linalg.lstsq(basis, step.real.mean(axis=1), rcond=None)[0]
        capacitance = np.linalg.lstsq(basis, (step.imag * omega).sum(axis=1) / np.sum(omega**2), rcond=None)[0]
        parameters.update({f"g_unit_{path}": float(conductance[0]), f"g_share_{path}": float(conductance[1]),
                           f"c_unit_{path}": float(capacitance[0]), f"c_share_{path}": float(capacitance[1])})
    return parameters


def transconductance_terms(frequency, transconductance):
    """Each code's transconductance as a + j omega b, a and b real, by least squares over frequency."""
    omega = 2 * np.pi * _finite(frequency, "frequency")
    values = _finite(transconductance, "transconductance")
    return values.real.mean(axis=-1), (values.imag * omega).sum(axis=-1) / np.sum(omega**2)


def fit_code_polynomial(values, degree):
    """Coefficients of a polynomial in x = code / 31, lowest order first."""
    x = np.arange(CODES) / FULL_SCALE
    values = _finite(values, "values over the codes")
    if values.shape != (CODES,):
        raise ValueError("one value per code is needed")
    return np.polynomial.polynomial.polyfit(x, values, degree)


def code_polynomial(coefficients, code):
    return np.polynomial.polynomial.polyval(np.asarray(code) / FULL_SCALE, coefficients)


VGA_DEGREE = 5


def fit_vga(frequency, path, transconductance):
    """Terms a and b of one vga's transconductance as polynomials in its code."""
    a, b = transconductance_terms(frequency, transconductance)
    parameters = {}
    for term, values in (("a", a), ("b", b)):
        for order, value in enumerate(fit_code_polynomial(values, VGA_DEGREE)):
            parameters[f"{term}{order}_{path}"] = float(value)
    return parameters


# the whole model

def vga_transconductance(parameters, path, code, frequency):
    omega = 2 * np.pi * np.asarray(frequency)
    a = code_polynomial([parameters[f"a{order}_{path}"] for order in range(VGA_DEGREE + 1)], code)
    b = code_polynomial([parameters[f"b{order}_{path}"] for order in range(VGA_DEGREE + 1)], code)
    return a + 1j * omega * b


def summing_admittance(parameters, code_i, code_q, frequency):
    omega = 2 * np.pi * np.asarray(frequency)
    conductance, capacitance = parameters["g_node"], parameters["c_node"]
    for path, code in (("i", code_i), ("q", code_q)):
        conductance = conductance + code * parameters[f"g_unit_{path}"] + code_share(code) * parameters[f"g_share_{path}"]
        capacitance = capacitance + code * parameters[f"c_unit_{path}"] + code_share(code) * parameters[f"c_share_{path}"]
    return tank_admittance(parameters, frequency) + conductance + 1j * omega * capacitance


def response(parameters, setting, trim, frequency):
    """Differential output over differential pin voltage, as the model computes it."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    _, _, _, gate_i, gate_q = filter_network(parameters, frequency, [trim])
    sign_i = -parameters["sign_gain_i"] if setting.sign_i else 1.0
    sign_q = -parameters["sign_gain_q"] if setting.sign_q else 1.0
    current = (vga_transconductance(parameters, "i", setting.code_i, frequency) * sign_i * gate_i[0]
               + vga_transconductance(parameters, "q", setting.code_q, frequency) * sign_q * gate_q[0])
    return parameters["out_ratio"] * current / summing_admittance(parameters, setting.code_i, setting.code_q, frequency)
