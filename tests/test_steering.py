import numpy as np
import pytest

from shuvm import steering, vector


def test_axes():
    assert steering.setting(0) == steering.Setting(0, 31, 0, 0)
    assert steering.setting(8) == steering.Setting(0, 0, 0, 31)
    assert steering.setting(16) == steering.Setting(1, 31, 0, 0)
    assert steering.setting(24) == steering.Setting(0, 0, 1, 31)


def test_first_step_and_diagonal():
    assert steering.setting(1) == steering.Setting(0, 30, 0, 6)
    assert steering.setting(4) == steering.Setting(0, 22, 0, 22)
    assert steering.setting(31) == steering.Setting(0, 30, 1, 6)


@pytest.mark.parametrize("full_scale, rms_deg", [(31, 0.29), (15, 0.35), (7, 2.56), (3, 6.98)])
def test_rounding_error_of_the_law(full_scale, rms_deg):
    response = steering.ideal_response(steering.law(full_scale))
    assert vector.rms_phase_error_deg(response) == pytest.approx(rms_deg, abs=0.01)


def test_ideal_law_places_every_state():
    assert vector.states_placed(steering.ideal_response()) == 32


@pytest.mark.parametrize("state, full_scale", [(-1, 31), (32, 31), (0, 0), (0, 32)])
def test_out_of_range(state, full_scale):
    with pytest.raises(ValueError):
        steering.setting(state, full_scale)


def synthetic(settings, gain_i, gain_q, loading):
    linear, crossed = loading
    return [(entry.component("i") * gain_i + entry.component("q") * gain_q)
            / (1 + linear * (entry.code_i + entry.code_q)
               + crossed * (entry.code_i * (31 - entry.code_i) + entry.code_q * (31 - entry.code_q)))
            for entry in settings]


LOADING = (0.003, 0.00045)


def test_loading_fit_recovers_known_values():
    settings = steering.law()
    gain_i, gain_q, loading = 0.04 * np.exp(0.3j), 0.038 * np.exp(1.9j), (0.0031 + 0.0006j, 0.00045 - 0.00006j)
    fitted_i, fitted_q, fitted = steering.fit_loading(settings, synthetic(settings, gain_i, gain_q, loading))
    assert np.allclose([fitted_i, fitted_q, *fitted], [gain_i, gain_q, *loading], rtol=1e-9, atol=1e-12)


def test_loading_fit_keeps_the_two_terms_apart():
    settings = steering.law()
    for loading in ((0.01, 0.0), (0.0, 0.001)):
        _, _, fitted = steering.fit_loading(settings, synthetic(settings, 1.0, 1j, loading))
        assert np.allclose(fitted, loading, atol=1e-12)


def test_loading_fit_keeps_i_and_q_apart():
    settings = steering.law()
    gain_i, gain_q, _ = steering.fit_loading(settings, synthetic(settings, 1.0, 0.5j, (0.0, 0.0)))
    assert gain_i == pytest.approx(1.0)
    assert gain_q == pytest.approx(0.5j)


@pytest.mark.parametrize("responses", [[1.0] * 31, [np.nan] * 32])
def test_loading_fit_refuses_bad_input(responses):
    with pytest.raises(ValueError):
        steering.fit_loading(steering.law(), responses)


def test_unloaded_table_is_the_law():
    assert steering.compensated_table((0.0, 0.0)) == steering.law()


def test_table_evens_out_the_loaded_gain():
    law = [steering.loaded_response(entry, LOADING) for entry in steering.law()]
    table = steering.compensated_table(LOADING)
    compensated = [steering.loaded_response(entry, LOADING) for entry in table]
    assert vector.rms_gain_error_db(law) > 0.4
    assert vector.rms_gain_error_db(compensated) < 0.15
    assert vector.rms_phase_error_deg(compensated) < 0.35
    # the diagonal turns more units on than the law, the axis fewer
    assert table[4].code_i == table[4].code_q > 22
    assert table[0] == steering.Setting(0, table[0].code_i, 0, 0) and table[0].code_i < 31


def test_table_signs_follow_the_quadrant():
    table = steering.compensated_table(LOADING)
    assert (table[12].sign_i, table[12].sign_q) == (1, 0)
    assert (table[20].sign_i, table[20].sign_q) == (1, 1)
    assert (table[28].sign_i, table[28].sign_q) == (0, 1)
    assert table[8].sign_i == 0 and table[8].code_i == 0


def test_state_table_of_the_top_bench_is_read(tmp_path):
    settings = steering.law()
    vectors = np.array(synthetic(settings, 0.05, 0.05j, LOADING))
    errors = vector.phase_errors_deg(vectors)
    gains = 20 * np.log10(np.abs(vectors))
    text = "state  sign_i code_i sign_q code_q   gain_db  phase_error_deg\n" + "\n".join(
        f"{state:5d}  {entry.sign_i:6d} {entry.code_i:6d} {entry.sign_q:6d} {entry.code_q:6d}  {gain:8.4f}  {error:+15.4f}"
        for state, (entry, gain, error) in enumerate(zip(settings, gains, errors)))
    read, values = steering.read_state_table(text)
    assert read == settings
    assert np.allclose(steering.fit_loading(read, values)[2], LOADING, rtol=0.05)
    with pytest.raises(ValueError):
        steering.read_state_table(text.replace(f"{gains[3]:8.4f}", "   nan  "))
    with pytest.raises(ValueError):
        steering.read_state_table("\n".join(text.splitlines()[:-1]))


def test_product_table():
    table = steering.table()
    assert table == steering.compensated_table(steering.LOADING)
    assert table[0] == steering.Setting(0, 30, 0, 0)
    assert table[4] == steering.Setting(0, 24, 0, 24)
    assert table[8] == steering.Setting(0, 0, 0, 30)
    assert table[16] == steering.Setting(1, 30, 0, 0)
    assert vector.states_placed(steering.ideal_response(table)) == 32


def test_rounding_error_of_the_64_state_law():
    response = steering.ideal_response(steering.law(31, 64))
    assert vector.rms_phase_error_deg(response) == pytest.approx(0.42, abs=0.01)
    assert vector.states_placed(response, steps=0.5) == 64
    assert steering.law(31, 64)[1] == steering.Setting(0, 31, 0, 3)


def test_64_state_table_holds_the_32_states():
    fine = steering.table(64)
    assert fine[::2] == steering.table()
    assert fine[1] == steering.Setting(0, 30, 0, 3)
    assert fine[63].sign_q == 1 and fine[33].sign_i == 1
    loaded = [steering.loaded_response(entry, steering.LOADING) for entry in fine]
    assert vector.states_placed(loaded, steps=0.5) == 64
    assert vector.rms_phase_error_deg(loaded) < 0.4
    assert vector.rms_gain_error_db(loaded) < 0.15
