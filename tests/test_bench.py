import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from shuvm import bench, steering

ROOT = Path(__file__).resolve().parents[1]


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
    text = "probe xdut.xch.vcm 0.24\nprobe xdut.xch.vg_cs 0.70388\nprobe xdut.xch.vst 0.9034\n"
    first = bench.read_probes(text)
    bench.same_chip(first, dict(first))
    with pytest.raises(bench.BenchError):
        bench.same_chip(first, first | {"xdut.xch.vst": 0.9041})
    with pytest.raises(bench.BenchError):
        bench.read_probes(text.replace("probe xdut.xch.vg_cs", "probe xdut.other"))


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


def netlist(path):
    """Lower-case lines of a netlist, continuations joined and comments dropped."""
    text = path.read_text().lower().replace("\n+", " ")
    return [" ".join(line.split()) for line in text.splitlines() if line.strip() and not line.startswith("*")]


def subckt_ports(lines, name):
    return next(line.split()[2:] for line in lines if line.startswith(f".subckt {name} "))


def test_macro_ports_follow_the_table():
    ports = subckt_ports(netlist(ROOT / "circuits/shuvm.sp"), "shuvm")
    assert ports == ["rf_in_p", "rf_in_n", "rf_out_p", "rf_out_n", "vdd", "vss", "ibias", "en", "sign_i", "sign_q",
                     *(f"code_i{bit}" for bit in range(4, -1, -1)), *(f"code_q{bit}" for bit in range(4, -1, -1)),
                     "clk_ref", "rst_n", "cal_done", *(f"trim{bit}" for bit in range(4, -1, -1))]
    instance = next(line.split() for line in netlist(ROOT / "benches/lib/macro.sp") if line.startswith("xdut "))
    assert instance[1:-1] == ports and instance[-1] == "shuvm"


def test_channel_is_the_macro_less_the_calibration():
    macro = subckt_ports(netlist(ROOT / "circuits/shuvm.sp"), "shuvm")
    channel = subckt_ports(netlist(ROOT / "circuits/shuvm_ch.sp"), "shuvm_ch")
    trim = [f"trim{bit}" for bit in range(4, -1, -1)]
    assert channel == [port for port in macro if port not in ("clk_ref", "rst_n", "cal_done")] + ["iref_cp"]
    assert channel[-6:-1] == trim
    lines = netlist(ROOT / "circuits/shuvm.sp")
    instance = next(line.split() for line in lines if line.startswith("xch "))
    assert instance[1:-1] == channel and instance[-1] == "shuvm_ch"
    # the pump takes its reference from the channel's bias block, and the channel holds no calibration block
    pump = next(line.split() for line in lines if line.startswith("xcp "))
    assert pump[1] == "iref_cp" and pump[-1] == "cal_cp"
    inside = " ".join(netlist(ROOT / "circuits/shuvm_ch.sp"))
    assert not any(name in inside for name in ("cal_cp", "cal_replica", "cal_cmp", "cal_logic"))


def test_hold_swaps_only_the_xspice_parts():
    cosim = netlist(ROOT / "benches/lib/cal_search.sp")
    hold = netlist(bench.HOLD)
    assert subckt_ports(hold, "cal_logic") == subckt_ports(cosim, "cal_logic")
    passives = [line for line in cosim if line[0] in "rx"]
    assert len(passives) == 20 and [line for line in hold if line[0] in "rx"] == passives

    bridge = next(line for line in cosim if line.startswith("abridge_out "))
    driven = bridge.split("[")[2].split("]")[0].split()
    sources = [line.split() for line in hold if line[0] == "v"]
    assert [words[1] for words in sources] == driven
    assert all(words[2] == "vss" for words in sources)
    # the reset code 16 until a deck alters it
    assert [words[-1] for words in sources] == ["{vdd_dig}"] + ["0"] * 9


def fake_run(tmp_path):
    return SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path,
                           vdd_dig=1.2)


def held_codes(text):
    """The trim codes that a deck's alter lines hold, in order."""
    levels = re.findall(r"(?m)^alter @v\.xdut\.xlogic\.vtrim(\d)\[dc\]=(\S+)$", text)
    assert len(levels) % 5 == 0
    codes = []
    for start in range(0, len(levels), 5):
        group = levels[start:start + 5]
        assert [int(bit) for bit, _ in group] == [4, 3, 2, 1, 0]
        codes.append(sum((float(level) > 0.6) << int(bit) for bit, level in group))
    return codes


def test_ac_deck_holds_each_point_code(tmp_path):
    text = bench.ac_deck(fake_run(tmp_path), [(13, steering.setting(0)), (18, steering.setting(8))])
    assert f'.include "{bench.HOLD}"' in text
    # low for the operating point, as the transient starts, then each point's code
    assert held_codes(text) == [0, 13, 18]
    assert "alter @v.xdut.xlogic.vtrim1[dc]=1.2" in text
    assert "vclk_ref drv_clk_ref 0 dc 0" in text and "vrst_n drv_rst_n 0 dc 1.2" in text
    assert not re.search(r"(?m)^v(trim|cal_)", text)


def test_hold_code_out_of_range_fails():
    assert held_codes("\n".join(bench.hold_code(31, 1.2))) == [31]
    for code in (-1, 32):
        with pytest.raises(bench.BenchError):
            bench.hold_code(code, 1.2)


def test_calibration_deck_takes_the_cosimulated_logic(tmp_path):
    text, _ = bench.calibration_deck(fake_run(tmp_path), tmp_path / "cal_search.vvp", steering.setting(0))
    wrapper = tmp_path / "cal_search.sp"
    assert f'.include "{wrapper}"' in text and str(bench.HOLD) not in text
    assert 'sim_args=["./cal_search.vvp"]' in wrapper.read_text()
    assert not re.search(r"(?m)^(xlogic|v(trim|cal_)|alter)", text)


def band_lines(count, steps, drop=None, garble=None):
    lines = []
    for index in range(count):
        for step in range(steps):
            if (index, step) == drop:
                continue
            real = "1.0e-1x" if (index, step) == garble else f"{index + 0.1 * step}"
            lines.append(f"band {index} {step} {real} {-step} {0.5 - 0.1 * index} {0.01 * step}")
    return "\n".join(lines) + "\n"


def test_band_values_by_point_and_frequency():
    band, inputs = bench.read_band(band_lines(2, 3), 2, 3)
    assert band.shape == inputs.shape == (2, 3)
    assert band[1, 2] == pytest.approx(1.2 - 2j)
    assert band[0, 1] == pytest.approx(0.1 - 1j)
    assert inputs[1, 2] == pytest.approx(0.4 + 0.02j)
    assert inputs[0, 1] == pytest.approx(0.5 + 0.01j)


@pytest.mark.parametrize("text", [band_lines(2, 3, drop=(1, 0)), band_lines(2, 3, garble=(0, 2)), band_lines(2, 2),
                                  band_lines(2, 3).replace("band 1 1 1.1 -1 0.4 0.01", "band 1 1 1.1 -1 0.4")])
def test_missing_or_garbled_band_values_fail(text):
    with pytest.raises(bench.BenchError):
        bench.read_band(text, 2, 3)


def test_band_deck_prints_the_centre_as_the_point(tmp_path):
    text = bench.ac_deck(fake_run(tmp_path), [(13, steering.setting(0))], (7, 5.725e9, 5.875e9))
    assert "ac lin 7 5725000000.0 5875000000.0" in text
    assert len(re.findall(r'(?m)^echo "band 0 \d ', text)) == 7
    # 5.8 GHz is the fourth of the seven frequencies
    point = text.index('echo "point 0 ')
    assert text.rindex("let hr = real(h0[3])", 0, point) > text.index("ac lin 7 ")
    assert text.index("let hr = real(h0[0])") > point
    with pytest.raises(bench.BenchError, match="does not hold"):
        bench.ac_deck(fake_run(tmp_path), [(13, steering.setting(0))], (6, 5.725e9, 5.875e9))


class BalanceRun:
    """Stands in for a run: each ac deck answers with I and Q whose signed imbalance is 0.2 dB a code from a
    balance at the given code, and with the same probes."""

    def __init__(self, balance, probe=0.5):
        self.balance, self.probe, self.decks = balance, probe, []

    def simulate(self, name, deck):
        codes = [int(code) for code in re.findall(r"(?m)^# code (\d+)$", deck)]
        self.decks.append(codes)
        lines = [f"probe {node} {self.probe}" for node in bench.PROBES]
        for index, code in enumerate(codes):
            q = 10 ** (-0.2 * (code - self.balance) / 20)
            lines.append(f"point {index} 1 0 1 0 0 {q}")
        return "\n".join(lines) + "\n"


@pytest.fixture
def listed_codes(monkeypatch):
    monkeypatch.setattr(bench, "ac_deck", lambda run, points: "\n".join(f"# code {code}" for code, _ in points))


@pytest.mark.parametrize("balance, nearest, interval", [(13.3, 13, list(range(8, 17))),
                                                          (2.6, 3, list(range(0, 9))),
                                                          (27.8, 28, list(range(24, 32)))])
def test_balance_from_the_coarse_and_the_fine_deck(listed_codes, balance, nearest, interval):
    run = BalanceRun(balance)
    found, code, probes = bench.balance(run, steering.setting(4))
    assert found == pytest.approx(balance, abs=1e-6)
    assert code == nearest
    assert run.decks == [list(bench.COARSE_CODES), interval]
    assert probes == {node: 0.5 for node in bench.PROBES}


@pytest.mark.parametrize("balance", [-2.0, 33.0])
def test_balance_off_the_bank_fails(listed_codes, balance):
    with pytest.raises(bench.BenchError):
        bench.balance(BalanceRun(balance), steering.setting(4))


def test_two_channel_decks_read_both(tmp_path):
    run = fake_run(tmp_path)
    text = bench.ac_deck(run, [(13, steering.setting(0)), (13, steering.setting(8), 0)], channels=2)
    assert text.count(f'.include "{bench.ARRAY}"') == 1
    assert len(re.findall(r'(?m)^echo "second \d ', text)) == 2
    assert "v(xdut2.gi_p)" in text and "v(rf2_out_p)" in text
    assert all(f"probe {node} " in text for node in bench.PROBES + bench.SECOND_PROBES)
    # the second point turns the macro off
    assert re.findall(r"(?m)^alter ven dc=(\S+)$", text) == ["1.2", "0"]
    deck, _ = bench.calibration_deck(run, tmp_path / "cal_search.vvp", steering.setting(0), [bench.ARRAY_SEARCH])
    assert deck.count(f'.include "{bench.ARRAY_SEARCH}"') == 1 and "xdut2" not in deck
    # the second channel comes after the whole of the first, in both decks
    for text in (deck, bench.ac_deck(run, [(13, steering.setting(0))], channels=2)):
        included = text.index("benches/lib/array")
        assert included > text.index("macro.sp") and included > text.index("rrf_n ")
    alone = bench.ac_deck(run, [(13, steering.setting(0))])
    assert str(bench.ARRAY) not in alone and "second" not in alone and "xdut2" not in alone
    with pytest.raises(bench.BenchError):
        bench.ac_deck(run, [(13, steering.setting(0))], channels=3)


def test_second_channel_lines_read_apart():
    text = points(3) + points(3).replace("point", "second").replace("0.5", "0.25")
    first, _, _ = bench.read_states(text, 3)
    second, _, _ = bench.read_states(text, 3, "second")
    assert first[0] == pytest.approx(0.5) and second[0] == pytest.approx(0.25)
    with pytest.raises(bench.BenchError):
        bench.read_states(points(3), 3, "second")


def test_second_channel_hangs_on_the_trim_lines():
    lines = netlist(bench.ARRAY) + netlist(bench.ROOT / "benches/lib/trim_line.sp")
    channel = subckt_ports(netlist(ROOT / "circuits/shuvm_ch.sp"), "shuvm_ch")
    instance = next(line.split() for line in lines if line.startswith("xdut2 "))
    assert instance[-1] == "shuvm_ch" and len(instance) == len(channel) + 2
    pins = dict(zip(channel, instance[1:-1]))
    # the same state pins and supplies as the first macro, its own rf pins and bias
    for name in ("vdd", "vss", "en", "sign_i", "sign_q", "code_i4", "code_q0"):
        assert pins[name] == name
    assert pins["ibias"] != "ibias" and pins["rf_in_p"] != "rf_in_p"
    # each trim bit reaches its own bit through resistors only, and the pump reference goes nowhere
    words = [line.split() for line in lines]
    for bit in range(5):
        node, seen = f"trim{bit}", set()
        while node != pins[f"trim{bit}"]:
            step = [w for w in words if w[0].startswith("r") and node in w[1:3] and w[0] not in seen]
            assert len(step) == 1, f"trim{bit} at {node}"
            seen.add(step[0][0])
            node = step[0][2] if step[0][1] == node else step[0][1]
    assert sum(pins["iref_cp"] in w[1:] for w in words) == 1


def test_search_deck_sees_the_same_trim_lines():
    search = netlist(bench.ARRAY_SEARCH)
    full = netlist(bench.ARRAY)
    assert ".include trim_line.sp" in search and ".include trim_line.sp" in full
    # one gate load a bit, doubling with the bit's switch width
    loads = {line.split()[1]: float(line.split()[-1][2:-1]) for line in search if line.startswith("xgate")}
    assert loads == {f"trim2_{bit}": 28.0 * 2 ** bit for bit in range(5)}
