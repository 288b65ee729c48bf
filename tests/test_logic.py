import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from shuvm.logic import LogicError, read_count

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def case(name):
    return (CASES / f"logic_{name}.log").read_text()


def test_counts_of_the_testbenches():
    assert read_count(case("tb_pass"), "failures") == 0
    assert read_count(case("tb_wrong_sense"), "failures") == 120
    assert read_count(case("reset_pass"), "reset_unknowns") == 0
    assert read_count(case("reset_synchronous"), "reset_unknowns") == 8


@pytest.mark.parametrize("last", ["failures = x", "failures = -1", "failures = 2.5", "failures =", "failures = 3 4",
                                  "failures=3", "failures = 3e2"])
def test_garbled_count_fails(last):
    text = case("tb_wrong_sense").replace("failures = 120", last)
    with pytest.raises(LogicError):
        read_count(text, "failures")


@pytest.mark.parametrize("text", [
    case("tb_wrong_sense").replace("failures = 120\n", ""),
    case("tb_wrong_sense") + "failures = 0\n",
    case("tb_wrong_sense") + "error at 0.0 ns: late\n",
    case("reset_pass"),
    "",
])
def test_missing_repeated_or_early_count_fails(text):
    with pytest.raises(LogicError):
        read_count(text, "failures")


def project_copy(folder):
    for part in ("rtl", "tb", "shuvm"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "benches").mkdir()
    shutil.copy(ROOT / "benches/logic.py", folder / "benches")
    return folder


def bench(folder, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "run"))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(folder / "benches/logic.py")], capture_output=True, text=True,
                          env=environment, cwd=folder)


def test_bench_on_the_rtl(tmp_path):
    result = bench(project_copy(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "reset_unknowns = 0"]


def test_bench_without_icarus_fails(tmp_path):
    result = bench(project_copy(tmp_path), path=str(tmp_path / "empty"))
    assert result.returncode != 0
    assert "iverilog is not on the PATH" in result.stderr


@pytest.mark.parametrize("file, old, new", [
    ("tb/cal_search_tb.sv", "        $display(\"failures = %0d\", failures);\n        $finish(0);\n    end\n\nendmodule",
     "        $finish(0);\n    end\n\nendmodule"),
    ("tb/cal_search_reset_tb.sv", "#(PERIOD * 1.4);", "#(PERIOD * 1.4);\n        $fatal(1, \"stopped\");"),
    ("rtl/cal_search.sv", "assign cal_en = ~cal_done;", "assign cal_en = ~cal_done"),
])
def test_bench_that_does_not_finish_fails(tmp_path, file, old, new):
    folder = project_copy(tmp_path)
    text = (folder / file).read_text()
    assert old in text
    (folder / file).write_text(text.replace(old, new))
    result = bench(folder)
    assert result.returncode != 0
    assert "= " not in result.stdout
