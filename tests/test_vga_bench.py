import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import vga  # noqa: E402
from shuvm import bench  # noqa: E402


def margins(cs_p, cg_p, cs_n, cg_n):
    return f"margin cs_p {cs_p}\nmargin cg_p {cg_p}\nmargin cs_n {cs_n}\nmargin cg_n {cg_n}\n"


def test_smallest_margin_in_either_order():
    assert vga.read_margins(margins(0.15, 0.6, 0.09, 0.6)) == pytest.approx(0.09)
    assert vga.read_margins(margins(0.09, 0.6, 0.15, 0.6)) == pytest.approx(0.09)
    assert vga.read_margins(margins(0.15, -0.01, 0.12, 0.6)) == pytest.approx(-0.01)


def test_missing_margin_fails():
    with pytest.raises(bench.BenchError):
        vga.read_margins("margin cs_p 0.1\nmargin cg_p 0.5\nmargin cs_n 0.1\n")


def test_vga_settings_drive_one_path():
    i, q = vga.settings("i"), vga.settings("q")
    assert [s.code_i for s in i] == list(range(32)) and all(s.code_q == 0 for s in i)
    assert [s.code_q for s in q] == list(range(32)) and all(s.code_i == 0 for s in q)
    assert all(s.sign_i == s.sign_q == 0 for s in i + q)
