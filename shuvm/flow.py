"""Figures read from the logs of the stock OpenROAD flow and of the timing runs on its routed result."""

import math
import re


class FlowError(Exception):
    pass


def last_line(text, tag, pattern, what):
    """The last line that carries tag, matched in full against pattern. An earlier line never stands in for a
    garbled last one."""
    lines = [line.strip() for line in text.splitlines() if tag in line]
    if not lines:
        raise FlowError(f"no {tag} line, so {what} was not reported")
    match = re.fullmatch(pattern, lines[-1])
    if not match:
        raise FlowError(f"garbled {what}: {lines[-1]!r}")
    return match, text.rfind(lines[-1])


def read_route_violations(text):
    """Violations left in the detailed router's last iteration plus the nets that fail the antenna check run on the
    routed design. That check must come after the last routing iteration, since antenna repair reroutes."""
    drc, drc_at = last_line(text, "DRT-0199", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                            "the violation count of detailed routing")
    antenna, antenna_at = last_line(text, "ANT-0002", r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                                    "the antenna check")
    if antenna_at < drc_at:
        raise FlowError("no antenna check after the last routing iteration")
    return int(drc.group(1)) + int(antenna.group(1))


def read_slacks(text):
    """Worst setup and hold slack in ns from one timing run. Recovery and removal checks count as setup and hold.
    Any warning of check_setup (an unconstrained endpoint, a port without a delay, an unclocked register) fails,
    because the worst slack would then leave part of the logic out."""
    warning = re.search(r"^Warning: There (?:is|are) (\d+) (.*)$", text, re.MULTILINE)
    if warning:
        raise FlowError(f"{warning.group(1)} {warning.group(2).rstrip('.')}")
    slacks = []
    for kind in ("max", "min"):
        lines = [line.strip() for line in text.splitlines() if line.startswith(f"worst slack {kind}")]
        if len(lines) != 1:
            raise FlowError(f"{len(lines)} 'worst slack {kind}' lines, expected 1")
        match = re.fullmatch(rf"worst slack {kind} (\S+)", lines[0])
        try:
            value = float(match.group(1)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise FlowError(f"no timed path or garbled slack: {lines[0]!r}")
        slacks.append(value)
    return tuple(slacks)


def worst(corners):
    """Worst setup and hold slack over the corners, from a mapping of corner to (setup, hold)."""
    if not corners:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())
