"""Waveform measurements, ngspice wrdata reading and the counter emulation."""

import math
from dataclasses import dataclass
from fractions import Fraction

import numpy as np

COUNT_MODULUS = 1 << 13


class MeasurementError(ValueError):
    """A waveform or a data file that cannot give the asked figure."""


def _waveform(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise MeasurementError("times and values must be 1-D arrays of one length")
    if times.size < 2:
        raise MeasurementError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("times must rise strictly")
    return times, values


def crossings(times, values, threshold, edge="rising", after=None):
    """Times at which values cross threshold on the chosen edge, interpolated linearly."""
    times, values = _waveform(times, values)
    if edge == "rising":
        hits = np.nonzero((values[:-1] < threshold) & (values[1:] >= threshold))[0]
    elif edge == "falling":
        hits = np.nonzero((values[:-1] > threshold) & (values[1:] <= threshold))[0]
    else:
        raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")

    before, after_value = values[hits], values[hits + 1]
    edge_times = times[hits] + (threshold - before) * (times[hits + 1] - times[hits]) / (after_value - before)
    if after is not None:
        edge_times = edge_times[edge_times >= after]
    return edge_times


def frequency(times, values, threshold, edge="rising", after=None):
    """Frequency over the whole cycles between the first and the last chosen edge."""
    edge_times = crossings(times, values, threshold, edge, after)
    if edge_times.size < 2:
        raise MeasurementError(f"{edge_times.size} {edge} edge(s) through {threshold}, need two")
    return (edge_times.size - 1) / (edge_times[-1] - edge_times[0])


def cycle_average(times, values, edge_times):
    """Average of a sampled signal (a supply current, for example) from the first to the last edge."""
    times, values = _waveform(times, values)
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.size < 2:
        raise MeasurementError("averaging needs at least two edges")
    start, stop = edge_times[0], edge_times[-1]
    if start < times[0] or stop > times[-1] or stop <= start:
        raise MeasurementError("edges lie outside the waveform")

    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    samples = np.interp(grid, times, values)
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2
    return area / (stop - start)


def _band(final, band):
    if not math.isfinite(final) or final == 0:
        raise MeasurementError(f"a final value of {final} has no relative band")
    if not 0 < band < 1:
        raise MeasurementError(f"a band of {band} is not a fraction")
    return band * abs(final)


def settle_time(times, values, start, band=0.01, final=None):
    """Time after start at which values last leave the band of +-band around final (their last
    sample when no final is given). Returns 0 when they never leave it after start."""
    times, values = _waveform(times, values)
    if not times[0] <= start < times[-1]:
        raise MeasurementError("the start lies outside the waveform")
    final = values[-1] if final is None else float(final)
    limit = _band(final, band)
    outside = np.nonzero(np.abs(values - final) > limit)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= times.size:
        raise MeasurementError("the waveform is still outside the band at its end")
    # linear crossing of the band's edge between the last sample outside and the next one
    edge = final + np.sign(values[last] - final) * limit
    t0, t1, v0, v1 = times[last], times[last + 1], values[last], values[last + 1]
    return max(0.0, t0 + (edge - v0) * (t1 - t0) / (v1 - v0) - start)


def edge_shift(edges, others):
    """Largest shift between the edges of two runs of one signal, paired in order. Both runs must
    hold the same number of edges."""
    edges = np.asarray(edges, dtype=float)
    others = np.asarray(others, dtype=float)
    if edges.ndim != 1 or edges.shape != others.shape:
        raise MeasurementError(f"{edges.size} edges against {others.size}: the runs do not pair up")
    if edges.size == 0:
        raise MeasurementError("no edges to compare")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(others))):
        raise MeasurementError("an edge time is not finite")
    return float(np.max(np.abs(edges - others)))


def sampling_margin(edges, samples):
    """Smallest distance of any edge from the sampling instant nearest to it."""
    edges = np.asarray(edges, dtype=float)
    samples = np.sort(np.asarray(samples, dtype=float))
    if edges.size == 0 or samples.size == 0:
        raise MeasurementError("a sampling margin needs edges and sampling instants")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(samples))):
        raise MeasurementError("an edge or sampling time is not finite")
    after = np.clip(np.searchsorted(samples, edges), 0, samples.size - 1)
    before = np.clip(after - 1, 0, samples.size - 1)
    return float(np.min(np.minimum(np.abs(edges - samples[after]), np.abs(edges - samples[before]))))


def cycle_changes(edges, others, samples):
    """Number of edges that fall between another pair of sampling instants in the second run of a
    signal than in the first, the edges paired in order. None of them may move for a counter to
    see the same samples in both runs."""
    edge_shift(edges, others)
    samples = np.sort(np.asarray(samples, dtype=float))
    if samples.size == 0 or not np.all(np.isfinite(samples)):
        raise MeasurementError("no sampling instants, or one that is not finite")
    return int(np.count_nonzero(np.searchsorted(samples, edges) != np.searchsorted(samples, others)))


@dataclass(frozen=True)
class Hold:
    """The hold rule at a check: the largest error of the hold before it over the band, and the
    mean errors of that hold and of the hold before it (V)."""
    held: bool
    peak: float
    recent: float
    before: float


def window_stats(times, values, start, stop):
    """Lowest, highest and trapezoidal mean of the samples from start to stop, both included and
    none interpolated, as ngspice's meas min, max and avg take them."""
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two samples from {start:.6g} to {stop:.6g} s")
    t, v = times[inside], values[inside]
    mean = np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0])
    return float(v.min()), float(v.max()), float(mean)


def settle_hold(times, values, final, hold, band=0.01, floor=0.1, at=None):
    """Whether values have settled for good at time at (their last sample by default): every
    sample of the hold before it lies inside the band of +-band around final, and the mean error
    over that hold is within floor of the band, or else on the same side of final as over the hold
    before it and no larger. A mean error that changed sides means a swing through the band that
    may carry on past it."""
    times, values = _waveform(times, values)
    limit = _band(float(final), band)
    if not hold > 0 or not 0 <= floor < 1:
        raise MeasurementError(f"a hold of {hold} s with a floor of {floor} is no rule")
    end = times[-1] if at is None else float(at)
    if end > times[-1] or end - 2 * hold < times[0]:
        raise MeasurementError(f"two holds of {hold:.6g} s up to {end:.6g} s do not fit the waveform")
    low, high, recent = window_stats(times, values, end - hold, end)
    before = window_stats(times, values, end - 2 * hold, end - hold)[2]
    peak = max(high - final, final - low) / limit
    recent, before = recent - final, before - final
    shrinking = recent * before > 0 and abs(recent) <= abs(before)
    held = peak <= 1 and (abs(recent) <= floor * limit or shrinking)
    return Hold(held, peak, recent, before)


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file into a dict of arrays, with the scale under 'time'.

    A file written with wr_vecnames carries its own names; otherwise names lists
    the vectors in order. Both the paired layout (a scale column before every
    vector) and the wr_singlescale layout are read.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None
    if not lines:
        raise MeasurementError(f"{path}: no data")

    header = None
    try:
        [float(token) for token in lines[0]]
    except ValueError:
        header = lines[0]
        lines = lines[1:]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")

    width = len(lines[0])
    if any(len(row) != width for row in lines):
        raise MeasurementError(f"{path}: rows of unequal length")
    try:
        table = np.array([[float(token) for token in row] for row in lines])
    except ValueError as fault:
        raise MeasurementError(f"{path}: garbled number ({fault})") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: value that is not finite")

    # Layout: the paired one repeats the scale before every vector
    scale = table[:, 0]
    paired = width > 2 and width % 2 == 0 and bool(np.all(table[:, 0::2] == scale[:, None]))
    if header is not None:
        if len(header) != width:
            raise MeasurementError(f"{path}: header names {len(header)} columns, rows have {width}")
        if paired != (width > 2 and all(name == header[0] for name in header[0::2])):
            raise MeasurementError(f"{path}: scale columns disagree with the header")
        names = header[1::2] if paired else header[1:]
    elif not names:
        raise MeasurementError(f"{path}: no header, so the vector names must be given")
    if len(names) != (width // 2 if paired else width - 1):
        raise MeasurementError(f"{path}: {width} columns do not fit {len(names)} vectors")
    columns = table[:, 1::2] if paired else table[:, 1:]
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: scale does not rise")

    result = {"time": scale}
    for index, name in enumerate(names):
        result[name] = columns[:, index]
    return result


# Counter emulation

@dataclass(frozen=True)
class CounterResult:
    n_count: int
    d_count: int
    few_edges: bool

    def frequency(self, f_ref):
        """Probe frequency that the counts give."""
        if self.few_edges or self.d_count == 0:
            raise MeasurementError("a window with fewer than two changes gives no frequency")
        return self.n_count * f_ref / self.d_count


def counter_window(f_probe, phase, f_ref=10e6, dmax=256):
    """N and D exactly as the counter RTL forms them.

    The window sees dmax + 1 samples of the probe count, taken at the reference
    edges m / f_ref (m = 0 to dmax); window cycle i compares samples i and i + 1.
    Probe edges lie at (phase + j) / f_probe for every integer j, with phase in
    [0, 1) of a probe period, and an edge is counted by a sample only when it
    comes strictly before it. Arithmetic is exact, so ties behave like the RTL.
    """
    if not 0 <= phase < 1:
        raise ValueError("phase must lie in [0, 1)")
    if f_probe < 0 or f_ref <= 0:
        raise ValueError("frequencies must be positive")
    if not 0 <= dmax < 4096:
        raise ValueError("dmax is a 12-bit number")

    window = max(dmax, 1)
    if f_probe == 0:
        return CounterResult(0, 0, True)
    step = Fraction(f_probe) / Fraction(f_ref)
    offset = Fraction(phase)
    counts = [math.ceil(m * step - offset) for m in range(window + 1)]

    changes = [i for i in range(window) if counts[i + 1] != counts[i]]
    if len(changes) < 2:
        return CounterResult(0, 0, True)
    first, last = changes[0], changes[-1]
    n_count = (counts[last + 1] - counts[first + 1]) % COUNT_MODULUS
    return CounterResult(n_count, last - first, False)


def counting_error(result, f_probe, f_ref):
    """Relative error of the frequency that a window gives; infinite for a failed window."""
    if result.few_edges or result.d_count == 0:
        return math.inf
    return result.n_count * f_ref / (result.d_count * f_probe) - 1


def finite_number(text, error=MeasurementError, where=None):
    """text as a finite float; otherwise error, its message led by where."""
    lead = f"{where}: " if where else ""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise error(f"{lead}{text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{lead}{text!r} is not finite")
    return value


def largest(entries, size):
    """The entry with the largest size(entry); the first one on a tie. entries must not be empty."""
    entries = list(entries)
    top = entries[0]
    for entry in entries[1:]:
        if size(entry) > size(top):
            top = entry
    return top


def pick_worst(candidates):
    """The (phase, result, error) entry whose error is largest in magnitude; the first one on a tie."""
    candidates = list(candidates)
    if not candidates:
        raise ValueError("nothing to pick from")
    return largest(candidates, lambda candidate: abs(candidate[2]))


def worst_counter_window(f_probe, f_ref=10e6, dmax=256, phases=8):
    """Worst window over phases of the first probe edge spaced evenly over one probe period."""
    candidates = []
    for k in range(phases):
        phase = Fraction(k, phases)
        result = counter_window(f_probe, phase, f_ref, dmax)
        candidates.append((phase, result, counting_error(result, f_probe, f_ref)))
    return pick_worst(candidates)
