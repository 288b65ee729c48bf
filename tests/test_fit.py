import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
from shuvm import steering  # noqa: E402

CASES = ROOT / "tests/cases"
FREQUENCY = np.linspace(5.0e9, 6.5e9, 31)


def test_table_reads_named_columns():
    table = fit.read_table(CASES / "fit_table.txt", ["h_re", "h_im"])
    assert table["h_re"].tolist() == [1.0, 0.5]
    assert table["h_im"].tolist() == [-2.0, 0.25]


@pytest.mark.parametrize("name", ["fit_table_short_row.txt", "fit_table_garbled.txt", "fit_table_empty.txt"])
def test_table_refuses_a_bad_file(name):
    with pytest.raises(ValueError):
        fit.read_table(CASES / name, ["h_re", "h_im"])


def test_table_refuses_a_missing_column():
    with pytest.raises(ValueError, match="no column"):
        fit.read_table(CASES / "fit_table.txt", ["h_re", "g_im"])


def test_table_refuses_a_missing_file():
    with pytest.raises(OSError):
        fit.read_table(CASES / "no_such_table.txt", ["h_re"])


def test_tank_is_recovered():
    tank = {"r_tank": 9.7, "l_tank": 2.656e-9, "c_winding": 8e-15}
    found = fit.fit_tank(FREQUENCY, 1 / fit.tank_admittance(tank, FREQUENCY))
    for name, value in tank.items():
        assert found[name] == pytest.approx(value, rel=1e-6)


def test_tank_refuses_a_gap():
    impedance = 1 / fit.tank_admittance({"r_tank": 9.7, "l_tank": 2.656e-9, "c_winding": 8e-15}, FREQUENCY)
    impedance[3] = np.nan
    with pytest.raises(ValueError):
        fit.fit_tank(FREQUENCY, impedance)


def replica(unit=2.4e-14):
    codes = np.arange(fit.CODES)
    return fit.fit_replica(codes, 1.3e-12 + unit * codes, 15e3)


def test_replica_line():
    parameters = replica()
    assert parameters["c_replica"] == pytest.approx(1.3e-12)
    assert parameters["c_replica_unit"] == pytest.approx(2.4e-14)
    assert parameters["r_replica"] == 15e3


def test_replica_refuses_a_falling_line():
    with pytest.raises(ValueError, match="does not grow"):
        replica(unit=-2.4e-14)


@pytest.mark.parametrize("offset, code", [(-0.01, 13), (0.01, 14)])
def test_search_stops_below_the_limit(offset, code):
    # the limit sits just above or just below the capacitance of code 14
    parameters = {**replica(), "charge_ratio": 1.0}
    limit = 1.3e-12 + (14 + offset) * 2.4e-14
    parameters["r_replica"] = 25e-9 / limit
    assert fit.calibrated_code(parameters, 25e-9) == code


@pytest.mark.parametrize("limit, code", [(1e-13, 0), (1e-11, 31)])
def test_search_ends_at_the_bank_ends(limit, code):
    parameters = {**replica(), "charge_ratio": 1.0, "r_replica": 25e-9 / limit}
    assert fit.calibrated_code(parameters, 25e-9) == code


def test_charge_ratio_of_a_short_ramp():
    parameters = replica()
    capacitance = 1.3e-12 + 16 * 2.4e-14
    # a ramp that ends at 0.97 of the resistor voltage on the capacitance of code 16
    ramp = 0.97 * 0.3
    expected = 0.97 * capacitance * 15e3 / 25e-9
    assert fit.charge_ratio(parameters, 16, ramp, 0.3, 25e-9) == pytest.approx(expected)
    with pytest.raises(ValueError):
        fit.charge_ratio(parameters, 16, -ramp, 0.3, 25e-9)


def synthetic_filter():
    truth = dict(fit.FILTER_GUESS)
    truth.update({"c_lowpass": 2.0e-13, "r_highpass": 104.0, "tau_switch": 0.8e-12, "r_switch": 85.0,
                  "c_load_q": 1.0e-13})
    return truth


def test_filter_fit_recovers_the_gate_ratio():
    truth = synthetic_filter()
    trims, frequency = np.arange(0, fit.CODES, 5), FREQUENCY[::6]
    measured = dict(zip(fit.FILTER_RESPONSES, fit.filter_network(truth, frequency, trims)))
    found = fit.fit_filter(frequency, trims, measured)
    _, _, _, gate_i, gate_q = fit.filter_network(found, frequency, trims)
    error = np.angle((gate_q / gate_i) / (measured["gq"] / measured["gi"]), deg=True)
    assert np.max(np.abs(error)) < 0.01
    assert found["r_lowpass"] == pytest.approx(truth["r_lowpass"], rel=1e-3)
    assert found["r_highpass"] == pytest.approx(truth["r_highpass"], rel=1e-3)


def test_filter_lowpass_and_highpass_arms():
    # with no bank, loads or parasitics the outputs are 1 / (1 + s r c) and s r c / (1 + s r c)
    parameters = {name: 1e-30 for name in fit.FILTER_NAMES}
    parameters.update({"c_in": 1.0, "r_lowpass": 100.0, "r_highpass": 100.0, "c_lowpass": 275e-15, "c_highpass": 275e-15,
                       "tau_switch": 1e-12, "r_switch": 1e12,
                       "gate_ratio_i": 1.0, "gate_ratio_q": 1.0})
    _, i, q, _, _ = fit.filter_network(parameters, [5.8e9], [0])
    src = 2j * np.pi * 5.8e9 * 100.0 * 275e-15
    assert i[0, 0] == pytest.approx(1 / (1 + src), rel=1e-6)
    assert q[0, 0] == pytest.approx(src / (1 + src), rel=1e-6)


def test_filter_fit_refuses_a_wrong_shape():
    truth = synthetic_filter()
    measured = dict(zip(fit.FILTER_RESPONSES, fit.filter_network(truth, FREQUENCY, np.arange(fit.CODES))))
    measured["gq"] = measured["gq"][:, :5]
    with pytest.raises(ValueError, match="shaped"):
        fit.fit_filter(FREQUENCY, np.arange(fit.CODES), measured)


def node_truth():
    return {"r_tank": 9.7, "l_tank": 2.656e-9, "c_winding": 8e-15, "g_node": 5.4e-4, "c_node": 2.56e-13,
            "g_unit_i": 7e-6, "g_share_i": 2e-5, "c_unit_i": -3e-17, "c_share_i": -2.8e-16,
            "g_unit_q": 9e-6, "g_share_q": 1e-5, "c_unit_q": 1e-17, "c_share_q": -1e-16}


def test_summing_node_is_recovered():
    truth = node_truth()
    codes = np.arange(fit.CODES)[:, None]
    per_path = {"i": fit.summing_admittance(truth, codes, 0, FREQUENCY[None, :]),
                "q": fit.summing_admittance(truth, 0, codes, FREQUENCY[None, :])}
    found = fit.fit_summing_node(FREQUENCY, per_path["i"][0], per_path, truth)
    for name in ("g_node", "c_node", "g_unit_i", "g_share_i", "c_share_i", "g_unit_q", "g_share_q", "c_share_q"):
        assert found[name] == pytest.approx(truth[name], rel=1e-6), name


def test_code_share_peaks_at_mid_code():
    assert fit.code_share(0) == 0
    assert fit.code_share(31) == 0
    assert fit.code_share(15) > fit.code_share(30) > 0


def vga_truth(path="i"):
    coefficients = {"a": [0.0, -0.05, 0.002, 0, 0, 0], "b": [2e-15, -1.5e-12, 0, 0, 0, 0]}
    return {f"{term}{order}_{path}": value for term, values in coefficients.items() for order, value in enumerate(values)}


def test_vga_polynomials_are_recovered():
    truth = vga_truth()
    gm = fit.vga_transconductance(truth, "i", np.arange(fit.CODES)[:, None], FREQUENCY[None, :])
    found = fit.fit_vga(FREQUENCY, "i", gm)
    for name, value in truth.items():
        assert found[name] == pytest.approx(value, abs=1e-9 * max(abs(value), 1e-3) + 1e-20), name


def test_vga_fit_refuses_too_few_codes():
    truth = vga_truth()
    gm = fit.vga_transconductance(truth, "i", np.arange(16)[:, None], FREQUENCY[None, :])
    with pytest.raises(ValueError, match="one value per code"):
        fit.fit_vga(FREQUENCY, "i", gm)


@pytest.mark.parametrize("factor, expected", [(-1.0, 1.0), (-0.9, 0.9)])
def test_sign_gain(factor, expected):
    straight = np.array([0.3 + 0.1j, 0.2 - 0.4j])
    assert fit.sign_gain(straight, factor * straight) == pytest.approx(expected)


def whole_model():
    parameters = {**synthetic_filter(), **node_truth(), **vga_truth("i"), **vga_truth("q")}
    # no feedthrough at code 0, so that one path alone reaches the output
    parameters.update({"b0_i": 0.0, "b0_q": 0.0, "sign_gain_i": 1.0, "sign_gain_q": 1.0, "out_ratio": 0.9})
    return parameters


def test_sign_bit_inverts_its_path():
    parameters = whole_model()
    straight = fit.response(parameters, steering.Setting(0, 31, 0, 0), 16, 5.8e9)
    inverted = fit.response(parameters, steering.Setting(1, 31, 0, 0), 16, 5.8e9)
    assert inverted[0] == pytest.approx(-straight[0])


def test_q_path_leads_i_path_by_a_quarter_turn():
    parameters = whole_model()
    i = fit.response(parameters, steering.Setting(0, 31, 0, 0), 16, 5.8e9)[0]
    q = fit.response(parameters, steering.Setting(0, 0, 0, 31), 16, 5.8e9)[0]
    assert np.angle(q / i, deg=True) == pytest.approx(90, abs=10)
