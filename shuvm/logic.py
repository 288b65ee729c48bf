"""Counts printed by the Icarus testbenches of the calibration logic."""

import re


class LogicError(Exception):
    pass


def read_count(text, name):
    """The count a testbench prints as its last line once it has run to its end. A missing, repeated or garbled
    line, or one followed by more output, means the testbench did not finish."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    mentions = [index for index, line in enumerate(lines) if re.match(rf"{re.escape(name)}\b", line)]
    if not mentions:
        raise LogicError(f"no '{name} = N' line, so the testbench did not finish")
    if len(mentions) > 1:
        raise LogicError(f"'{name}' printed {len(mentions)} times")
    line = lines[mentions[0]]
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", line)
    if not match:
        raise LogicError(f"garbled count: {line!r}")
    if mentions[0] != len(lines) - 1:
        raise LogicError(f"output after '{line}'")
    return int(match.group(1))
