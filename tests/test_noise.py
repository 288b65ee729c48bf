from pathlib import Path

import pytest

from shuvm import noise

CASES = Path(__file__).parent / "cases"


def contributions(name="noise_print.txt"):
    return noise.read_contributions((CASES / name).read_text())


def test_devices_keep_their_totals_and_drop_their_parts():
    total, devices = contributions()
    assert total == pytest.approx(7e-18, rel=1e-5)
    assert devices == pytest.approx({"n.xdut.xppf.x3.nr1": 4e-18, "n.xmix.xm_p.nsg13_lv_nmos": 1e-18,
                                     "rrf_n": 1e-18, "rrf_p": 1e-18})


def test_noise_figure_with_and_without_the_mixer():
    total, devices = contributions()
    assert noise.noise_figure_db(total, devices, ["rrf_p", "rrf_n"]) == pytest.approx(5.4407, abs=1e-3)
    assert noise.noise_figure_db(total, devices, ["rrf_p", "rrf_n"], ["xmix"]) == pytest.approx(4.7712, abs=1e-3)


def test_source_of_one_side_only_doubles_the_figure():
    total, devices = contributions()
    both = noise.noise_figure_db(total, devices, ["rrf_p", "rrf_n"])
    assert noise.noise_figure_db(total, devices, ["rrf_p"]) == pytest.approx(both + 3.0103, abs=1e-3)


def test_instance_paths():
    assert noise.instance_path("n.xdut.xppf.x3.nr1") == ["xdut", "xppf", "x3", "nr1"]
    assert noise.instance_path("rrf_p") == ["rrf_p"]
    assert noise.instance_path("r.xmix.xcbias.r1")[0] == "xmix"


@pytest.mark.parametrize("name", ["noise_print_garbled.txt", "noise_print_no_total.txt"])
def test_bad_print_fails(name):
    with pytest.raises(ValueError):
        contributions(name)


def test_missing_source_fails():
    total, devices = contributions()
    with pytest.raises(ValueError):
        noise.noise_figure_db(total, devices, ["rrf_p", "rsource"])


def test_output_below_the_source_fails():
    _, devices = contributions()
    with pytest.raises(ValueError):
        noise.noise_figure_db(1e-18, devices, ["rrf_p", "rrf_n"])
