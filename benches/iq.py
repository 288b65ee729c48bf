#!/usr/bin/env python3
"""shuvm iq bench: the search through d_cosim, then I and Q at the VGA gates at the reset code and the codes
around the found one."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from shuvm import bench, iq, steering  # noqa: E402

DIAGONAL = 4
CODES = range(32)
WINDOW = 3


def gates(run, codes, probes, name):
    setting = steering.setting(DIAGONAL)
    _, i, q = bench.sweep(run, [(trim, setting) for trim in codes], probes, name)
    return dict(zip(codes, zip(i, q)))


def balance(codes, responses):
    return iq.balance_code(list(codes), [iq.signed_imbalance_db(*responses[trim]) for trim in codes])


def measure(run):
    code, probes = bench.calibrate(run)
    reset = bench.RESET_CODE

    # the codes next to the found one first; the whole bank only where the balance lies outside them
    near = range(max(CODES[0], code - WINDOW), min(CODES[-1], code + WINDOW) + 1)
    responses = gates(run, sorted(set(near) | {reset}), probes, "trim_codes")
    try:
        found = balance(near, responses)
    except ValueError:
        responses = gates(run, list(CODES), probes, "all_trim_codes")
        found = balance(CODES, responses)
    return {
        "trim_code": code,
        "balance_code": found,
        "trim_residual_lsb": code - found,
        "trim_residual_abs_lsb": abs(code - found),
        "trim_range_margin_lsb": min(found - CODES[0], CODES[-1] - found),
        "imbalance_untrimmed_db": iq.imbalance_db(*responses[reset]),
        "imbalance_trimmed_db": iq.imbalance_db(*responses[code]),
        "quadrature_error_deg": iq.quadrature_error_deg(*responses[reset]),
        "quadrature_error_trimmed_deg": iq.quadrature_error_deg(*responses[code]),
    }


if __name__ == "__main__":
    bench.main(measure)
