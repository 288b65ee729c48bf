import numpy as np

from .checks import finite_array

GAIN_DB = 0.2
PHASE_DEG = 2.0


def tolerance_v(shift_v, before, after, gain_db=GAIN_DB, phase_deg=PHASE_DEG):
    """How far a node may sit from its final level before the output moves by the gain or phase bound, from
    the output before and after a small dc shift of that node. A node that moves nothing gets no bound."""
    try:
        before, after = complex(before), complex(after)
    except (TypeError, ValueError):
        raise ValueError("the outputs must be complex numbers") from None
    if not (np.isfinite(before) and np.isfinite(after)) or before == 0 or after == 0:
        raise ValueError("an output is zero or not finite")
    if not np.isfinite(shift_v) or shift_v == 0:
        raise ValueError(f"the node did not move: shift {shift_v!r} V")
    ratio = after / before
    gain = abs(20 * np.log10(abs(ratio)))
    phase = abs(np.angle(ratio, deg=True))
    allowed = [bound / moved for moved, bound in ((gain, gain_db), (phase, phase_deg)) if moved > 0]
    return float(abs(shift_v) * min(allowed)) if allowed else np.inf


def settling_time(times, values, final, tolerance, start, stop):
    """Time from start until the node stays within tolerance of its final level, judged up to stop. A node
    still outside at stop gets stop - start, which is then a lower bound."""
    times = finite_array(times, "times", minimum=2)
    values = finite_array(values, "values", length=times.size)
    if np.any(np.diff(times) < 0):
        raise ValueError("times must not fall")
    if not (tolerance > 0) or not np.isfinite(final):
        raise ValueError(f"bad tolerance {tolerance!r} or final level {final!r}")
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError(f"the window {start:g} to {stop:g} s lies outside the record")
    window = (times >= start) & (times <= stop)
    outside = window & (np.abs(values - final) > tolerance)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= times.size or times[last + 1] > stop:
        return float(stop - start)
    # linear crossing into the band after the last point outside it
    low, high = values[last] - final, values[last + 1] - final
    edge = np.copysign(tolerance, low)
    share = (low - edge) / (low - high) if low != high else 0.0
    return float(times[last] + share * (times[last + 1] - times[last]) - start)


def read_wave(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise ValueError(f"{path} holds no waveform")
    header = lines[0].split()
    wanted = ["time", *names]
    columns = []
    for name in wanted:
        if name not in header:
            raise ValueError(f"{path} has no column {name}")
        columns.append(header.index(name))
    try:
        rows = np.array([[float(line.split()[column]) for column in columns] for line in lines[1:] if line.strip()])
    except (ValueError, IndexError):
        raise ValueError(f"{path} holds a garbled line") from None
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path} holds a value that is not finite")
    return {name: rows[:, index] for index, name in enumerate(wanted)}


def envelope(times, values, frequency, periods=4, step=None):
    """Complex amplitude of a carrier over a sliding window of whole periods, on a uniform grid that the record
    is interpolated to. Returns the window centres and the amplitudes (peak, phase in the cosine convention)."""
    times = finite_array(times, "times", minimum=2)
    values = finite_array(values, "values", length=times.size)
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must rise")
    if not (frequency > 0 and periods >= 1):
        raise ValueError(f"bad frequency {frequency!r} or period count {periods!r}")
    samples = 32
    step = step or 1 / (frequency * samples)
    grid = np.arange(times[0], times[-1], step)
    window = int(round(periods / (frequency * step)))
    if grid.size < window:
        raise ValueError("the record is shorter than one window")
    mixed = np.interp(grid, times, values) * np.exp(-2j * np.pi * frequency * grid)
    # running mean over the window, by cumulative sums
    total = np.concatenate(([0], np.cumsum(mixed)))
    amplitude = 2 * (total[window:] - total[:-window]) / window
    centres = grid[:amplitude.size] + (window - 1) * step / 2
    return centres, amplitude


def output_settling_time(times, output, reference, start, stop, final_span, gain_db=GAIN_DB, phase_deg=PHASE_DEG):
    """Time from start until the ratio of two envelopes stays within the gain and phase bounds of its mean over
    the last final_span before stop. A ratio still outside at stop gets stop - start."""
    times = finite_array(times, "times", minimum=2)
    ratio = np.asarray(output, dtype=complex) / np.asarray(reference, dtype=complex)
    if ratio.shape != times.shape or not np.all(np.isfinite(ratio)):
        raise ValueError("the envelopes must match the times and be finite")
    if not times[0] <= start < stop - final_span < stop <= times[-1]:
        raise ValueError(f"the window {start:g} to {stop:g} s lies outside the record")
    tail = (times >= stop - final_span) & (times <= stop)
    final = ratio[tail].mean()
    relative = ratio / final
    outside = (np.abs(20 * np.log10(np.abs(relative))) > gain_db) | (np.abs(np.angle(relative, deg=True)) > phase_deg)
    outside &= (times >= start) & (times <= stop)
    if not outside.any():
        return 0.0, final
    last = np.nonzero(outside)[0][-1]
    return float(min(times[last + 1], stop) - start) if last + 1 < times.size else float(stop - start), final


def running_mean(times, values, span, step=None):
    """A record averaged over a sliding window of the given span, on a uniform grid, to take a carrier off a dc
    level. Returns the window centres and the means."""
    times = finite_array(times, "times", minimum=2)
    values = finite_array(values, "values", length=times.size)
    if np.any(np.diff(times) <= 0) or not span > 0:
        raise ValueError("times must rise and the span must be positive")
    step = step or span / 32
    grid = np.arange(times[0], times[-1], step)
    window = int(round(span / step))
    if grid.size < window or window < 1:
        raise ValueError("the record is shorter than one window")
    total = np.concatenate(([0], np.cumsum(np.interp(grid, times, values))))
    return grid[:grid.size - window + 1] + (window - 1) * step / 2, (total[window:] - total[:-window]) / window
