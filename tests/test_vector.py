import numpy as np
import pytest

from shuvm import vector

STEP = 360 / 32


def ideal(gain=1.0):
    return gain * np.exp(1j * np.radians(STEP * np.arange(32)))


def test_exact_vectors():
    response = ideal(0.7)
    assert np.allclose(vector.phase_errors_deg(response), 0, atol=1e-9)
    assert vector.rms_phase_error_deg(response) == pytest.approx(0, abs=1e-9)
    assert vector.rms_gain_error_db(response) == pytest.approx(0, abs=1e-9)
    assert vector.states_placed(response) == 32


def test_one_state_late_and_early():
    late = ideal()
    late[3] *= np.exp(1j * np.radians(5))
    assert vector.phase_errors_deg(late)[3] == pytest.approx(5)
    assert vector.rms_phase_error_deg(late) == pytest.approx(np.sqrt(25 / 32))
    early = ideal()
    early[3] *= np.exp(-1j * np.radians(5))
    assert vector.phase_errors_deg(early)[3] == pytest.approx(-5)


def test_reference_is_state_zero():
    response = ideal()
    response[0] *= np.exp(1j * np.radians(4))
    errors = vector.phase_errors_deg(response)
    assert errors[0] == 0
    assert errors[1] == pytest.approx(-4)


def test_gain_error_about_the_mean():
    response = ideal()
    response[5] *= 2
    errors = vector.gain_errors_db(response)
    assert errors[5] == pytest.approx(20 * np.log10(2) * 31 / 32)
    assert errors[6] == pytest.approx(-20 * np.log10(2) / 32)


def test_placement_limits():
    response = ideal()
    response[2] *= np.exp(1j * np.radians(12))
    response[4] *= np.exp(-1j * np.radians(11))
    response[9] *= 10 ** (3.5 / 20)
    assert vector.states_placed(response) == 30


def test_reversed_rotation_is_caught():
    response = np.conj(ideal())
    assert vector.states_placed(response) == 2
    assert vector.rms_phase_error_deg(response) > 90


@pytest.mark.parametrize("bad", [[], [1j], [1, np.nan] + [1] * 30, [0] + [1] * 31, ["a"] * 32, None])
def test_garbled_input_fails(bad):
    with pytest.raises((ValueError, TypeError)):
        vector.rms_phase_error_deg(bad)


def test_iq_gain_ratio_sign_and_size():
    response = ideal()
    response[[0, 16]] *= 10 ** (1 / 20)
    assert vector.iq_gain_ratio_db(response) == pytest.approx(1.0)
    response = ideal()
    response[[8, 24]] *= 10 ** (0.5 / 20)
    assert vector.iq_gain_ratio_db(response) == pytest.approx(-0.5)


def test_midquadrant_error_is_signed_mean():
    response = ideal()
    response[[4, 12, 20, 28]] *= np.exp(1j * np.radians(4))
    assert vector.midquadrant_phase_error_deg(response) == pytest.approx(4)
    response = ideal()
    response[[4, 12]] *= np.exp(-1j * np.radians(2))
    assert vector.midquadrant_phase_error_deg(response) == pytest.approx(-1)


def test_diagonal_deficit_against_ideal():
    reference = np.array([complex(np.cos(a), np.sin(a)) * (1.3 if k % 8 == 4 else 1.0)
                          for k, a in enumerate(np.radians(STEP * np.arange(32)))])
    assert vector.diagonal_gain_deficit_db(reference, reference) == pytest.approx(0, abs=1e-12)
    low = reference.copy()
    low[[4, 12, 20, 28]] *= 10 ** (-1.3 / 20)
    assert vector.diagonal_gain_deficit_db(low, reference) == pytest.approx(1.3)
    high = reference.copy()
    high[[0, 8, 16, 24]] *= 10 ** (-0.4 / 20)
    assert vector.diagonal_gain_deficit_db(high, reference) == pytest.approx(-0.4)


def test_quarter_figures_refuse_odd_counts():
    with pytest.raises(ValueError):
        vector.iq_gain_ratio_db(ideal()[:30])
    with pytest.raises(ValueError):
        vector.diagonal_gain_deficit_db(ideal(), ideal()[:16])


def test_half_step_placement_of_64_states():
    response = np.exp(1j * np.radians(360 / 64 * np.arange(64)))
    response[5] *= np.exp(1j * np.radians(3))
    response[7] *= np.exp(-1j * np.radians(2.5))
    assert vector.states_placed(response) == 64
    assert vector.states_placed(response, steps=0.5) == 63
    with pytest.raises(ValueError):
        vector.states_placed(response, steps=0)
    with pytest.raises(ValueError):
        vector.states_placed(response, steps=2)


def test_channels_differ_only_by_a_common_gain_and_phase():
    first = ideal()
    first[5] *= 1.1 * np.exp(1j * np.radians(2))
    second = first * 0.5 * np.exp(1j * np.radians(70))
    phase, gain = vector.channel_rms_errors(first, second)
    assert phase == pytest.approx(0, abs=1e-9) and gain == pytest.approx(0, abs=1e-9)


def test_channel_error_of_one_state_in_both_orders():
    first = ideal()
    second = ideal(2.0) * np.exp(1j * np.radians(40))
    second[3] *= 10 ** (0.32 / 20) * np.exp(1j * np.radians(3.2))
    phase, gain = vector.channel_errors(first, second)
    # the one state's offset less its share of the mean
    assert phase[3] == pytest.approx(3.2 * 31 / 32, abs=1e-3)
    assert phase[0] == pytest.approx(-3.2 / 32, abs=1e-3)
    assert gain[3] == pytest.approx(0.32 * 31 / 32)
    back_phase, back_gain = vector.channel_errors(second, first)
    assert back_phase[3] == pytest.approx(-phase[3], abs=1e-6) and back_gain[3] == pytest.approx(-gain[3])
    rms_phase, rms_gain = vector.channel_rms_errors(first, second)
    assert rms_phase == pytest.approx(3.2 * np.sqrt(31) / 32, rel=1e-3)
    assert rms_gain == pytest.approx(0.32 * np.sqrt(31) / 32, rel=1e-3)


@pytest.mark.parametrize("second", [ideal()[:31], np.append(ideal()[:31], np.nan), np.append(ideal()[:31], 0)])
def test_channels_of_unequal_or_bad_states_fail(second):
    with pytest.raises(ValueError):
        vector.channel_errors(ideal(), second)
