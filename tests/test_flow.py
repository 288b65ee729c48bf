import os
import subprocess
import sys
from pathlib import Path

import pytest

from shuvm.flow import FlowError, read_route_violations, read_slacks, worst

HERE = Path(__file__).parent
ROOT = HERE.parent


def text(name):
    folder = "fixtures" if name in ("flow_route.log", "flow_timing_fast.log") else "cases"
    return (HERE / folder / name).read_text()


# route violations
def test_clean_route_takes_the_last_iteration():
    assert read_route_violations(text("flow_route.log")) == 0


def test_violations_after_antenna_repair():
    assert read_route_violations(text("flow_route_violations.log")) == 5


@pytest.mark.parametrize("edit", [
    lambda log: log.replace("Number of violations = 3.", "Number of violations = three."),
    lambda log: log.replace("Found 2 net violations", "Found -2 net violations"),
    lambda log: log[:log.rfind("[INFO DRT-0198]")],
    lambda log: "\n".join(line for line in log.splitlines() if "ANT-" not in line),
    lambda log: "\n".join(line for line in log.splitlines() if "DRT-0199" not in line),
    lambda log: "",
])
def test_garbled_or_missing_route_log_fails(edit):
    with pytest.raises(FlowError):
        read_route_violations(edit(text("flow_route_violations.log")))


# slacks
def test_slacks_of_a_timing_run():
    assert read_slacks(text("flow_timing_fast.log")) == pytest.approx((7.2237, 0.0935))


def test_negative_slack_keeps_its_sign():
    assert read_slacks(text("flow_timing_negative.log")) == pytest.approx((-1.25, 0.042))
    swapped = text("flow_timing_negative.log").replace("max -1.2500", "max 3.0").replace("min 0.0420", "min -0.5")
    assert read_slacks(swapped) == pytest.approx((3.0, -0.5))


def test_unconstrained_endpoint_fails():
    with pytest.raises(FlowError, match="unconstrained"):
        read_slacks(text("flow_timing_unconstrained.log"))


@pytest.mark.parametrize("edit", [
    lambda log: log.replace("worst slack max 7.2237", "worst slack max 7.22.37"),
    lambda log: log.replace("worst slack max 7.2237", "worst slack max INF"),
    lambda log: log.replace("worst slack min 0.0935", ""),
    lambda log: log + "worst slack min 0.5000\n",
    lambda log: "",
])
def test_garbled_or_missing_slack_fails(edit):
    with pytest.raises(FlowError):
        read_slacks(edit(text("flow_timing_fast.log")))


def test_worst_over_corners_in_both_orders():
    assert worst({"slow": (1.5, 0.4), "fast": (2.5, 0.1)}) == (1.5, 0.1)
    assert worst({"slow": (2.5, 0.1), "fast": (1.5, 0.4)}) == (1.5, 0.1)
    assert worst({"slow": (-0.3, 0.2), "fast": (0.6, -0.05)}) == (-0.3, -0.05)
    with pytest.raises(FlowError):
        worst({})


# the script's own guards, which stop before any tool runs
def script(work, **environment):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), str(work)], capture_output=True,
                          text=True, env={**os.environ, **environment})


def test_build_folder_inside_the_sources_or_the_flow_fails(tmp_path):
    for work in (ROOT / "flow" / "out", tmp_path / "scripts"):
        result = script(work, FLOW_HOME=str(tmp_path))
        assert result.returncode != 0
        assert "inside" in result.stderr


def test_missing_flow_fails(tmp_path):
    (tmp_path / "flow").mkdir()
    result = script(tmp_path / "work", FLOW_HOME=str(tmp_path / "flow"))
    assert result.returncode != 0
    assert "OpenROAD-flow-scripts" in result.stderr
