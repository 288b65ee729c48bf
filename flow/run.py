#!/usr/bin/env python3
"""cal_search through the stock OpenROAD flow on ihp-sg13g2, timed on its routed result."""

import argparse
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from shuvm.flow import FlowError, read_route_violations, read_slacks, worst  # noqa: E402

DESIGN = "cal_search"
PLATFORM = "ihp-sg13g2"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

# the derate is set again after the sdc, so the figures carry it whatever the sdc holds
TIMING = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {sdc}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -group_path_count 3
"""


def run(command, log, timeout):
    """Runs a command in its own process group, so that a time-out ends everything it started."""
    with open(log, "w") as out:
        process = subprocess.Popen([str(word) for word in command], stdout=out, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log}")
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code}, see {log}")
    return Path(log).read_text()


def flow(work, home, timeout):
    if not (home / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({home}) holds no OpenROAD-flow-scripts")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")

    # stale results would let make skip steps
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind / PLATFORM / DESIGN, ignore_errors=True)

    command = ["make", "-C", home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
               "NUM_CORES=2"]
    run(command, work / "flow.log", timeout)


def timing(work, home, corner, timeout):
    results = work / "results" / PLATFORM / DESIGN / "base"
    liberty = home / "platforms" / PLATFORM / "lib" / CORNERS[corner]
    for path in (liberty, results / "6_final.odb", results / "6_final.spef"):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    script = work / f"timing_{corner}.tcl"
    script.write_text(TIMING.format(liberty=liberty, results=results, sdc=ROOT / "flow" / "constraint.sdc"))
    return read_slacks(run(["openroad", "-no_init", "-exit", script], work / f"timing_{corner}.log", timeout))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("work", nargs="?", default=ROOT / "build" / "flow", type=Path,
                        help="build folder for every output of the flow (WORK_HOME)")
    parser.add_argument("--timeout", type=int, default=480, help="limit on the flow in seconds")
    arguments = parser.parse_args()
    work = arguments.work.resolve()
    if "FLOW_HOME" not in os.environ:
        print("error: FLOW_HOME is not set", file=sys.stderr)
        return 2
    home = Path(os.environ["FLOW_HOME"]).resolve()
    above = (work, *work.parents)
    if home in above or (ROOT in above and ROOT / "build" not in above):
        print(f"error: {work} is inside FLOW_HOME or the source tree", file=sys.stderr)
        return 2
    work.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    try:
        flow(work, home, arguments.timeout)

        # the detailed router's violations after its last iteration, plus nets that fail the antenna check after it
        violations = read_route_violations(
            (work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log").read_text())

        corners = {corner: timing(work, home, corner, 300) for corner in CORNERS}
        setup, hold = worst(corners)
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner, (corner_setup, corner_hold) in corners.items():
        print(f"{corner}: setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns", file=sys.stderr)
    print(f"flow and timing took {time.monotonic() - start:.0f} s", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
