import numpy as np
import pytest

from shuvm import settling

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_band_from_a_gain_shift():
    after = 10 ** (0.1 / 20)
    assert settling.tolerance_v(0.01, 1.0, after) == pytest.approx(0.02)
    assert settling.tolerance_v(-0.01, 1.0, 1 / after) == pytest.approx(0.02)


def test_band_from_a_phase_shift():
    after = np.exp(1j * np.radians(1.0))
    assert settling.tolerance_v(0.005, 1.0, after) == pytest.approx(0.01)


def test_band_takes_the_tighter_bound_either_way():
    gain_first = 10 ** (0.1 / 20) * np.exp(1j * np.radians(4.0))
    assert settling.tolerance_v(0.01, 1.0, gain_first) == pytest.approx(0.005)
    phase_first = 10 ** (0.4 / 20) * np.exp(1j * np.radians(0.5))
    assert settling.tolerance_v(0.01, 1.0, phase_first) == pytest.approx(0.005)


def test_band_of_a_node_that_moves_nothing():
    assert settling.tolerance_v(0.01, 2 + 1j, 2 + 1j) == np.inf


@pytest.mark.parametrize("shift, before, after", [(0.0, 1.0, 1.1), (np.nan, 1.0, 1.1), (0.01, 0.0, 1.0),
                                                  (0.01, 1.0, "x")])
def test_band_refuses_bad_input(shift, before, after):
    with pytest.raises(ValueError):
        settling.tolerance_v(shift, before, after)


def decay(sign=1.0, tau=10e-9, step=0.1e-9):
    times = np.arange(0, 200e-9, step)
    values = 0.9 + sign * 0.3 * np.exp(-np.clip(times - 20e-9, 0, None) / tau)
    values[times < 20e-9] = 0.9 + sign * 0.3
    return times, values


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_exponential_settles_at_its_known_time(sign):
    times, values = decay(sign)
    expected = 10e-9 * np.log(0.3 / 0.01)
    assert settling.settling_time(times, values, 0.9, 0.01, 20e-9, 190e-9) == pytest.approx(expected, rel=0.01)
    assert settling.settling_time(times, values, 0.9, 0.02, 20e-9, 190e-9) == pytest.approx(10e-9 * np.log(15), rel=0.01)


def test_time_counts_from_the_change():
    times, values = decay()
    early = settling.settling_time(times, values, 0.9, 0.01, 20e-9, 190e-9)
    late = settling.settling_time(times, values, 0.9, 0.01, 10e-9, 190e-9)
    assert late - early == pytest.approx(10e-9)


def test_node_inside_its_band_takes_no_time():
    times = np.linspace(0, 100e-9, 101)
    assert settling.settling_time(times, np.full(101, 0.5), 0.505, 0.01, 10e-9, 90e-9) == 0.0


def test_node_still_outside_gives_the_window():
    times, values = decay(tau=200e-9)
    assert settling.settling_time(times, values, 0.9, 0.01, 20e-9, 120e-9) == pytest.approx(100e-9)


@pytest.mark.parametrize("times, values", [([0, 1e-9, 0.5e-9], [0, 0, 0]), ([0, 1e-9], [0, 0, 0]),
                                           ([0, 1e-9, 2e-9], [0, np.nan, 0])])
def test_garbled_waveform_fails(times, values):
    with pytest.raises(ValueError):
        settling.settling_time(times, values, 0.0, 0.01, 0.0, 1e-9)


def test_window_outside_the_record_fails():
    times, values = decay()
    with pytest.raises(ValueError):
        settling.settling_time(times, values, 0.9, 0.01, 20e-9, 300e-9)


def test_wave_file_is_read_by_column_name():
    wave = settling.read_wave(CASES / "settling_wave.txt", ["v(xdut.vst)", "v(xdut.xcore.xi_p_tail)"])
    assert wave["time"][-1] == pytest.approx(3e-9)
    assert wave["v(xdut.vst)"][1] == pytest.approx(0.62)
    assert wave["v(xdut.xcore.xi_p_tail)"][2] == pytest.approx(0.31)


@pytest.mark.parametrize("name", ["settling_wave_garbled.txt", "settling_wave_empty.txt", "missing.txt"])
def test_bad_wave_file_fails(name):
    with pytest.raises(ValueError):
        settling.read_wave(CASES / name, ["v(xdut.vst)"])


def test_missing_column_fails():
    with pytest.raises(ValueError):
        settling.read_wave(CASES / "settling_wave.txt", ["v(xdut.xcore.xq_p_tail)"])


def carrier(amplitude, phase_deg, frequency=5.8e9, stop=20e-9, step=1e-12):
    times = np.arange(0, stop, step)
    amplitudes = np.broadcast_to(amplitude(times) if callable(amplitude) else amplitude, times.shape)
    return times, amplitudes * np.cos(2 * np.pi * frequency * times + np.radians(phase_deg))


def test_envelope_of_a_steady_carrier():
    times, values = carrier(0.3, 40.0)
    centres, amplitude = settling.envelope(times, values, 5.8e9)
    assert np.allclose(np.abs(amplitude), 0.3, rtol=2e-3)
    assert np.allclose(np.angle(amplitude, deg=True), 40.0, atol=0.2)


def test_envelope_follows_a_step_within_its_window():
    times, values = carrier(lambda t: np.where(t < 10e-9, 0.1, 0.2), 0.0)
    centres, amplitude = settling.envelope(times, values, 5.8e9, periods=4)
    before, after = np.abs(amplitude[centres < 9e-9]), np.abs(amplitude[centres > 11e-9])
    assert np.allclose(before, 0.1, rtol=5e-3) and np.allclose(after, 0.2, rtol=5e-3)


def test_output_settles_at_its_known_time():
    times = np.linspace(0, 200e-9, 20001)
    reference = np.full(times.size, 0.5 + 0.1j)
    # the gain recovers as 1 - 0.5 exp(-t/10 ns) from a change at 20 ns, so 0.2 dB is reached at 10 ns ln(0.5/0.0228)
    gain = np.where(times < 20e-9, 1.0, 1 - 0.5 * np.exp(-(times - 20e-9) / 10e-9))
    output = reference * gain * 3
    time, final = settling.output_settling_time(times, output, reference, 20e-9, 200e-9, 20e-9)
    expected = 10e-9 * np.log(0.5 / (1 - 10 ** (-0.2 / 20)))
    assert time == pytest.approx(expected, rel=0.01)
    assert final == pytest.approx(3.0, rel=1e-6)


def test_output_phase_alone_sets_the_time():
    times = np.linspace(0, 200e-9, 20001)
    phase = np.where(times < 20e-9, 30.0, 30.0 * np.exp(-(times - 20e-9) / 10e-9))
    output = np.exp(1j * np.radians(phase))
    time, _ = settling.output_settling_time(times, output, np.ones(times.size), 20e-9, 200e-9, 20e-9)
    assert time == pytest.approx(10e-9 * np.log(30 / 2), rel=0.01)


def test_output_window_outside_the_record_fails():
    times = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        settling.output_settling_time(times, np.ones(101), np.ones(101), 20e-9, 200e-9, 20e-9)


def test_running_mean_takes_the_carrier_off_a_step():
    times, values = carrier(0.05, 0.0)
    level = np.where(times < 10e-9, 0.9, 0.6)
    centres, mean = settling.running_mean(times, values + level, 4 / 5.8e9)
    assert np.allclose(mean[centres < 9e-9], 0.9, atol=1e-3)
    assert np.allclose(mean[centres > 11e-9], 0.6, atol=1e-3)


def test_running_mean_of_a_short_record_fails():
    with pytest.raises(ValueError):
        settling.running_mean([0, 1e-12, 2e-12], [0, 0, 0], 1e-9)
