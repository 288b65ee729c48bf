import numpy as np
import pytest

from shuvm import match


def pins(impedance, source_ohm=100.0):
    """The voltage across the input when a 1 V source of the given resistance drives it."""
    return impedance / (impedance + source_ohm)


def test_matched_open_and_shorted_ends():
    assert match.s11(match.input_impedance(pins(100.0))) == pytest.approx(0, abs=1e-12)
    assert match.s11(1e12) == pytest.approx(1, abs=1e-9)
    assert match.s11(0) == pytest.approx(-1)


def test_impedance_from_the_input_voltage():
    assert match.input_impedance(pins(50.0)) == pytest.approx(50.0)
    assert match.input_impedance(pins(200.0 - 80.0j)) == pytest.approx(200.0 - 80.0j)
    # against 100 ohm, 50 and 200 ohm sit on the same circle with opposite signs
    assert match.s11(50.0) == pytest.approx(-1 / 3)
    assert match.s11(200.0) == pytest.approx(1 / 3)
    assert match.s11_db(50.0) == pytest.approx(-9.542, abs=1e-3)


def test_array_of_states_and_frequencies():
    impedances = np.array([[50.0, 100.0 + 10j], [300.0, 90.0]])
    found = match.input_impedance(pins(impedances))
    assert found.shape == (2, 2)
    assert np.allclose(found, impedances)
    worse = match.s11_db(found)
    assert worse[1, 0] > worse[0, 0] > worse[1, 1]


@pytest.mark.parametrize("bad", [np.nan, [0.5, np.inf], 1.0])
def test_bad_input_voltage_fails(bad):
    with pytest.raises(ValueError):
        match.input_impedance(bad)


def test_exact_match_has_no_db_figure():
    with pytest.raises(ValueError):
        match.s11_db(100.0)
