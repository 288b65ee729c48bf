import dataclasses
import math

import numpy as np

STATES = 32
FULL_SCALE = 31
STEP_DEG = 360.0 / STATES


@dataclasses.dataclass(frozen=True)
class Setting:
    sign_i: int
    code_i: int
    sign_q: int
    code_q: int

    def component(self, path):
        sign, code = (self.sign_i, self.code_i) if path == "i" else (self.sign_q, self.code_q)
        return -code if sign else code


def angle_deg(state, states=STATES):
    return state * 360.0 / states


def _rounded(value):
    # half away from zero, so the law is symmetric about each axis
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


def setting(state, full_scale=FULL_SCALE, states=STATES):
    if not 0 <= state < states:
        raise ValueError(f"state {state} is outside 0..{states - 1}")
    if not 1 <= full_scale <= 31:
        raise ValueError(f"full scale {full_scale} is outside 1..31")
    angle = math.radians(angle_deg(state, states))
    i = _rounded(full_scale * math.cos(angle))
    q = _rounded(full_scale * math.sin(angle))
    return Setting(int(i < 0), abs(i), int(q < 0), abs(q))


def law(full_scale=FULL_SCALE, states=STATES):
    return [setting(state, full_scale, states) for state in range(states)]


# loading of the summing node, the middle of the range of the real parts that fit_loading gives on the top
# bench's 32 states at the four corners. the imaginary parts change sign over the corners, so a table that
# turned them into phase would help one side and hurt the other
LOADING = (0.00306, 0.000425)


def table(states=STATES):
    """The product's steering table: the law compensated for the summing node's loading."""
    return compensated_table(LOADING, states)


def ideal_response(settings=None):
    """Vectors that ideal VGAs (gain code/31) and an exact quadrature split give, Q leading I."""
    settings = law() if settings is None else settings
    return [complex(entry.component("i"), entry.component("q")) / FULL_SCALE for entry in settings]


def _load(entry):
    # units on, and on units times off units: the part of an on unit's drain conductance that leaks into the tail
    # is taken by the off units there, so it grows with both
    on = entry.code_i + entry.code_q
    shared = entry.code_i * (FULL_SCALE - entry.code_i) + entry.code_q * (FULL_SCALE - entry.code_q)
    return on, shared


def loaded_response(entry, loading):
    """The vector of one setting when the units of both VGAs load the summing node, with loading (a, b):
    H = (i + jq) / (1 + a on + b shared)."""
    linear, crossed = loading
    on, shared = _load(entry)
    return complex(entry.component("i"), entry.component("q")) / (1 + linear * on + crossed * shared)


def fit_loading(settings, responses):
    """Least-squares fit of H = (i a_i + q a_q) / (1 + a on + b shared) to measured vectors, in which i and q are
    the signed codes. Returns a_i, a_q and the loading (a, b)."""
    responses = np.asarray(responses, dtype=complex)
    if len(settings) != responses.size or responses.size < 5 or not np.all(np.isfinite(responses)):
        raise ValueError("one finite response is needed for each of five or more settings")
    # h (1 + a on + b shared) = i a_i + q a_q, linear in the four unknowns
    matrix = np.array([[entry.component("i"), entry.component("q"), *(-term * value for term in _load(entry))]
                       for entry, value in zip(settings, responses)], dtype=complex)
    solution, _, rank, _ = np.linalg.lstsq(matrix, responses, rcond=None)
    if rank < 4:
        raise ValueError("the settings do not separate the I gain, the Q gain and the two loading terms")
    gain_i, gain_q, linear, crossed = (complex(value) for value in solution)
    return gain_i, gain_q, (linear, crossed)


def compensated_table(loading, states=STATES, window_deg=1.0, weight_db_per_deg=0.2):
    """For each state, the code pair whose loaded vector lies nearest a common circle at the state's angle, by
    gain error in dB and phase error in degrees, a degree weighing as much as weight_db_per_deg because phase is
    the main figure. The circle is the largest that every angle can reach within the window, so the states with
    the most units on set it. Angles are taken from the loaded full-scale I state, as the phase error is."""
    reference = loaded_response(Setting(0, FULL_SCALE, 0, 0), loading)
    rotation = reference / abs(reference)
    candidates = []
    for state in range(states):
        angle = math.radians(angle_deg(state, states))
        entries = [_signed(code_i, code_q, angle) for code_i in range(FULL_SCALE + 1)
                   for code_q in range(FULL_SCALE + 1) if code_i + code_q]
        candidates.append((angle, [(entry, loaded_response(entry, loading) / rotation) for entry in entries]))

    def phase_deg(vector, angle):
        return math.degrees(math.remainder(math.atan2(vector.imag, vector.real) - angle, math.tau))

    reach = []
    for angle, entries in candidates:
        near = [abs(vector) for _, vector in entries if abs(phase_deg(vector, angle)) <= window_deg]
        if not near:
            raise ValueError(f"no code pair lies within {window_deg} degrees of {math.degrees(angle):.2f}")
        reach.append(max(near))
    radius = min(reach)

    def cost(pair, angle):
        gain_db = 20 * math.log10(abs(pair[1]) / radius)
        return gain_db ** 2 + (weight_db_per_deg * phase_deg(pair[1], angle)) ** 2

    return [min(entries, key=lambda pair: cost(pair, angle))[0] for angle, entries in candidates]


def _signed(code_i, code_q, angle):
    # codes of zero take no sign, as the law gives them
    sign_i = int(math.cos(angle) < -1e-9 and code_i > 0)
    sign_q = int(math.sin(angle) < -1e-9 and code_q > 0)
    return Setting(sign_i, code_i, sign_q, code_q)


def _folded_deg(angle):
    """The angle folded into the first quadrant."""
    return math.degrees(math.atan2(abs(math.sin(angle)), abs(math.cos(angle))))


def read_state_table(text, states=STATES):
    """Settings and vectors from the state table that the top bench prints, with the phase of state 0 as zero."""
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 7 or not words[0].isdigit():
            continue
        try:
            state, sign_i, code_i, sign_q, code_q = (int(word) for word in words[:5])
            gain, error = float(words[5]), float(words[6])
        except ValueError:
            raise ValueError(f"garbled state line: {line}") from None
        if not (np.isfinite(gain) and np.isfinite(error)) or state in rows:
            raise ValueError(f"bad or repeated state line: {line}")
        rows[state] = (Setting(sign_i, code_i, sign_q, code_q), gain, error)
    if sorted(rows) != list(range(states)):
        raise ValueError(f"the table holds states {sorted(rows)}, not 0..{states - 1}")
    settings = [rows[state][0] for state in range(states)]
    vectors = [10 ** (rows[state][1] / 20) * np.exp(1j * math.radians(angle_deg(state, states) + rows[state][2]))
               for state in range(states)]
    return settings, np.array(vectors)


def main(paths):
    """The loading fitted to each top bench log given, the middle of their range, and the table it gives."""
    fitted = []
    for path in paths:
        with open(path) as log:
            settings, vectors = read_state_table(log.read())
        gain_i, gain_q, loading = fit_loading(settings, vectors)
        fitted.append(loading)
        print(f"{path}: a {loading[0]:.5f}, b {loading[1]:.6f}, Q over I {abs(gain_q / gain_i):.4f} "
              f"at {math.degrees(np.angle(gain_q / gain_i)):.2f} deg")
    middle = tuple(complex((min(value[term].real for value in fitted) + max(value[term].real for value in fitted)) / 2,
                           (min(value[term].imag for value in fitted) + max(value[term].imag for value in fitted)) / 2)
                   for term in range(2))
    print(f"middle of the range: a {middle[0]:.5f}, b {middle[1]:.6f}")
    for state, entry in enumerate(compensated_table(middle)):
        print(f"{state:2d} {entry.sign_i} {entry.code_i:2d} {entry.sign_q} {entry.code_q:2d}")


if __name__ == "__main__":
    import sys

    main(sys.argv[1:])
