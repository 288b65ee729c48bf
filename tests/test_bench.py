import pytest

from shuvm import bench


def code_log(levels, done=1.2):
    names = ["trim4", "trim3", "trim2", "trim1", "trim0"]
    lines = [f"{name}_end = {level:.6e}" for name, level in zip(names, levels)]
    return "\n".join(lines + [f"cal_done_end = {done:.6e}"]) + "\n"


def test_found_code_msb_first():
    assert bench.read_code(code_log([0, 1.2, 1.2, 0, 1.2]), 1.2) == 13
    assert bench.read_code(code_log([1.2, 0, 0, 1.2, 0]), 1.2) == 18


@pytest.mark.parametrize("text", [code_log([0, 1.2, 1.2, 0, 1.2], done=0), code_log([0, 0.6, 1.2, 0, 1.2]),
                                  code_log([0, 1.2, 1.2, 0])])
def test_unfinished_or_undecided_search_fails(text):
    with pytest.raises(bench.BenchError):
        bench.read_code(text, 1.2)


def points(count, skip=None, garble=None):
    lines = []
    for index in range(count):
        if index == skip:
            continue
        words = [index + 0.5, -index, 1, 2, 3, 4]
        line = "point {} ".format(index) + " ".join(str(word) for word in words)
        lines.append(line.replace("-", "x") if index == garble and index else line)
    return "\n".join(lines) + "\n"


def test_points_in_order():
    out, i, q = bench.read_states(points(3), 3)
    assert out[2] == pytest.approx(2.5 - 2j)
    assert i[0] == pytest.approx(1 + 2j)
    assert q[1] == pytest.approx(3 + 4j)


@pytest.mark.parametrize("text", [points(3, skip=1), points(3, garble=2), points(2)])
def test_missing_or_garbled_points_fail(text):
    with pytest.raises(bench.BenchError):
        bench.read_states(text, 3)


def test_probes_must_agree():
    text = "probe xdut.vcm 0.24\nprobe xdut.vg_cs 0.70388\nprobe xdut.vst 0.9034\n"
    first = bench.read_probes(text)
    bench.same_chip(first, dict(first))
    with pytest.raises(bench.BenchError):
        bench.same_chip(first, first | {"xdut.vst": 0.9041})
    with pytest.raises(bench.BenchError):
        bench.read_probes(text.replace("probe xdut.vg_cs", "probe xdut.other"))


def test_named_values_read_once():
    text = "margin cs_p 0.125\nmargin cg_p -0.02\nnoise\n"
    assert bench.read_named(text, "margin", ["cs_p", "cg_p"]) == {"cs_p": 0.125, "cg_p": -0.02}
    with pytest.raises(bench.BenchError):
        bench.read_named(text, "margin", ["cs_p", "cs_n"])
    with pytest.raises(bench.BenchError):
        bench.read_named(text + "margin cs_p 0.2\n", "margin", ["cs_p"])
    with pytest.raises(bench.BenchError):
        bench.read_named("margin cs_p 0.1x\n", "margin", ["cs_p"])
    with pytest.raises(bench.BenchError):
        bench.read_named("margin cs_p nan\n", "margin", ["cs_p"])


def test_logic_pins_hold_the_code():
    lines = "\n".join(bench.logic_pins(0b10110, 1.2))
    for bit, level in zip(range(5), ["0", "1.2", "1.2", "0", "1.2"]):
        assert f"vtrim{bit} drv_trim{bit} 0 dc {level}\n" in lines + "\n"
    for name in ("cal_en", "cal_reset", "cal_charge", "cal_strobe"):
        assert f"v{name} drv_{name} 0 dc 0\n" in lines + "\n"
