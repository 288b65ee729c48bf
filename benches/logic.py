#!/usr/bin/env python3
"""shuvm logic bench: the self-checking testbench and the reset test of cal_search in Icarus."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from shuvm.logic import LogicError, read_count  # noqa: E402

TESTBENCHES = {"failures": "cal_search_tb", "reset_unknowns": "cal_search_reset_tb"}


def run(command):
    if shutil.which(command[0]) is None:
        raise LogicError(f"{command[0]} is not on the PATH")
    result = subprocess.run([str(word) for word in command], capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def simulate(folder, testbench):
    binary = folder / f"{testbench}.vvp"
    run(["iverilog", "-g2012", "-o", binary, ROOT / "tb" / f"{testbench}.sv", ROOT / "rtl" / "cal_search.sv"])
    out = run(["vvp", "-n", binary])
    (folder / f"{testbench}.log").write_text(out)
    sys.stderr.writelines(line + "\n" for line in out.splitlines() if line.startswith("error"))
    return out


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        counts = {name: read_count(simulate(folder, testbench), name) for name, testbench in TESTBENCHES.items()}
    except (LogicError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, count in counts.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
