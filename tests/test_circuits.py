import re
from pathlib import Path

import pytest

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"
RESISTOR_UNIT = "rppd w=4u l=1.27u"
BANK_UNIT = "cap_cmim w=1.62u l=1.62u"
BITS = 5


def devices(name):
    text = (CIRCUITS / f"{name}.sp").read_text()
    lines = [re.sub(r"\s*;.*", "", line).strip() for line in text.replace("\n+", " ").splitlines()]
    return [line for line in lines if line and line[0] in "xX"]


def subcircuit(name, subckt):
    """Device lines of one subcircuit of circuits/NAME.sp."""
    text = (CIRCUITS / f"{name}.sp").read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{subckt}\s[^\n]*\n(.*?)^\.ends", text)
    assert match, f"{subckt} not in {name}.sp"
    lines = [re.sub(r"\s*;.*", "", line).strip() for line in match.group(1).replace("\n+", " ").splitlines()]
    return [line for line in lines if line and line[0] in "xX"]


def own_subcircuits():
    names = set()
    for path in CIRCUITS.glob("*.sp"):
        names |= {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", path.read_text())}
    return names


def count(lines, text):
    return sum(text in line for line in lines)


def instances(lines, subckt):
    return sum(line.split()[-1].lower() == subckt for line in lines)


def fixed_units():
    lines = subcircuit("ppf", "ppf_fixed")
    assert lines and all(BANK_UNIT in line for line in lines)
    return len(lines)


def test_filter_units():
    lines = subcircuit("ppf", "ppf")
    assert count(lines, RESISTOR_UNIT) == 4
    assert instances(lines, "ppf_fixed") == 4
    assert instances(lines, "ppf_half") == 4
    assert instances(lines, "ppf_bank") == 4
    assert fixed_units() > 0
    assert count(subcircuit("ppf", "ppf_half"), BANK_UNIT) == 2
    assert count(subcircuit("ppf", "ppf_bank"), BANK_UNIT) == 2**BITS - 1


def test_replica_copies_the_filter_units_without_the_half_step():
    copy = subcircuit("cal_replica", "replica_copy")
    fixed = [line for line in copy if line.split()[1:3] == ["vc", "vss"] and BANK_UNIT in line]
    assert len(fixed) == fixed_units()
    assert count(copy, BANK_UNIT) == fixed_units() + 2**BITS - 1
    assert count(copy, "cap_cmim") == count(copy, BANK_UNIT)

    string = subcircuit("cal_replica", "replica_string")
    assert count(string, RESISTOR_UNIT) == len(string) == 10

    top = subcircuit("cal_replica", "cal_replica")
    assert instances(top, "replica_copy") == 5
    assert instances(top, "replica_string") == 15
    assert count(top, " rppd ") == 0
    assert not re.search(r"(?i)cparasitic", (CIRCUITS / "cal_replica.sp").read_text())


@pytest.mark.parametrize("path", sorted(CIRCUITS.glob("*.sp")), ids=lambda path: path.stem)
def test_no_multiplier_on_own_subcircuits(path):
    own = own_subcircuits()
    for line in devices(path.stem):
        words = [word for word in line.split() if "=" not in word]
        if words[-1].lower() in own:
            assert not re.search(r"(?i)\bm\s*=", line), line


@pytest.mark.parametrize("path", sorted(CIRCUITS.glob("*.sp")), ids=lambda path: path.stem)
def test_mos_junctions_given(path):
    for line in devices(path.stem):
        if re.search(r"\bsg13_lv_[np]mos\b", line):
            for key in ("as", "ad", "ps", "pd"):
                assert re.search(rf"\b{key}=", line), f"{key} missing: {line}"
