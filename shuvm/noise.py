import math
import re


def read_contributions(text):
    """Output noise densities of an ngspice noise1 plot printed with 'print all', squared to V^2/Hz: the total
    and each device's own total. A device's parts (thermal, 1/f, body, ends) extend its name and are dropped."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^onoise_(.+?) = (\S+)$", line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"garbled noise line: {line.strip()}") from None
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"noise density that is negative or not finite: {line.strip()}")
        values[match[1]] = value
    if "spectrum" not in values:
        raise ValueError("no onoise_spectrum in the noise plot")
    total = values.pop("spectrum") ** 2
    names = set(values)

    def part(name):
        return any(character in "_ " and name[:index] in names for index, character in enumerate(name))

    devices = {name: value ** 2 for name, value in values.items() if not part(name)}
    if not devices:
        raise ValueError("the noise plot holds no device contributions")
    return total, devices


def instance_path(name):
    """The instance path of a contribution name such as n.xdut.xch.xppf.xri_p.nr1 or rrf_p."""
    words = name.split(".")
    return words[1:] if len(words) > 1 and len(words[0]) == 1 else words


def noise_figure_db(total, devices, sources, left_out=()):
    """Output noise less that of the instances left out, over the noise of the source resistors."""
    missing = [name for name in sources if name not in devices]
    if missing:
        raise ValueError(f"no noise from the source resistors {missing}")
    source = sum(devices[name] for name in sources)
    removed = sum(value for name, value in devices.items() if instance_path(name)[0] in left_out)
    if source <= 0 or total - removed < source:
        raise ValueError(f"the output noise {total - removed:.3g} is below that of the source {source:.3g}")
    return 10 * math.log10((total - removed) / source)
