"""Trim search over range and code: predict the tap from the DC probe supply, then confirm it with
measured frequencies."""

import math
from dataclasses import dataclass, field

CODES = 32
RANGES = 4
# taps the 32-code window moves for each range step, so adjacent ranges share four taps
SHIFT = 28
TAPS = SHIFT * (RANGES - 1) + CODES


def tap_of(range_code, code):
    if not (0 <= range_code < RANGES and 0 <= code < CODES):
        raise ValueError(f"range {range_code} code {code} does not exist")
    return SHIFT * range_code + code


def setting_of(tap):
    """(range, code) that selects a tap, with the code nearest the middle of its range; the lower
    range on a tie."""
    if not 0 <= tap < TAPS:
        raise ValueError(f"tap {tap} does not exist")
    choices = [(r, tap - SHIFT * r) for r in range(RANGES) if 0 <= tap - SHIFT * r < CODES]
    return min(choices, key=lambda rc: (abs(rc[1] - (CODES - 1) / 2), rc[0]))


def all_settings():
    return [(r, c) for r in range(RANGES) for c in range(CODES)]


def tap_levels(vprobe_by_setting):
    """vprobe of every tap from the DC vprobe of each (range, code), taken at the setting that
    setting_of picks."""
    return [vprobe_by_setting[setting_of(t)] for t in range(TAPS)]


@dataclass
class TrimResult:
    tap: int
    frequency: float
    predicted: int
    miss_steps: float
    measured: dict = field(default_factory=dict)

    @property
    def range(self):
        return setting_of(self.tap)[0]

    @property
    def code(self):
        return setting_of(self.tap)[1]


def _check_ladder(vprobe, slope):
    if len(vprobe) < 2:
        raise ValueError(f"need vprobe at two taps or more, got {len(vprobe)}")
    if any(not math.isfinite(v) for v in vprobe):
        raise ValueError("vprobe holds a value that is not finite")
    if any(vprobe[c + 1] <= vprobe[c] for c in range(len(vprobe) - 1)):
        raise ValueError("vprobe must rise with the tap")
    if not slope > 0:
        raise ValueError("the supply slope S = d ln f / d vprobe must be positive")


def predict_tap(vprobe, slope, anchor, anchor_frequency, f_target):
    """Tap whose predicted frequency, with ln f linear in vprobe, is nearest the target."""
    _check_ladder(vprobe, slope)
    target_v = vprobe[anchor] + math.log(f_target / anchor_frequency) / slope
    return min(range(len(vprobe)), key=lambda t: (abs(vprobe[t] - target_v), t))


def local_step(vprobe, tap):
    """Mean ladder step beside a tap, in volts."""
    steps = []
    if tap > 0:
        steps.append(vprobe[tap] - vprobe[tap - 1])
    if tap < len(vprobe) - 1:
        steps.append(vprobe[tap + 1] - vprobe[tap])
    return sum(steps) / len(steps)


def target_vprobe(vprobe, result, f_target):
    """vprobe at which the probe would run exactly at the target, from the measured taps beside
    the trimmed one (ln f taken linear in vprobe between them)."""
    tap = result.tap
    measured = result.measured
    pair = [t for t in (tap - 1, tap + 1) if t in measured]
    if not pair:
        raise ValueError("no measured neighbour of the trimmed tap")
    other = min(pair, key=lambda t: abs(math.log(measured[t] / f_target)))
    slope = math.log(measured[other] / measured[tap]) / (vprobe[other] - vprobe[tap])
    return vprobe[tap] + math.log(f_target / measured[tap]) / slope


def trim_search(vprobe, slope, measure, f_target, anchor=None, extra=4):
    """Search the tap nearest the target frequency.

    measure(tap) returns the probe frequency at a tap. The anchor tap is
    measured first, then the predicted tap, which corrects the slope for a
    second prediction; that tap and its two neighbours come next, and the
    search walks on (at most extra rounds) until both neighbours of the best
    tap have been measured.
    """
    _check_ladder(vprobe, slope)
    taps = len(vprobe)
    anchor = taps // 2 if anchor is None else anchor
    measured = {}

    def frequency_at(tap):
        if tap not in measured:
            value = float(measure(tap))
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"measured frequency at tap {tap} is {value!r}")
            measured[tap] = value
        return measured[tap]

    def miss(tap):
        return abs(math.log(frequency_at(tap) / f_target))

    # a second prediction through the anchor and the first one corrects a wrong slope
    predicted = predict_tap(vprobe, slope, anchor, frequency_at(anchor), f_target)
    if predicted != anchor:
        measured_slope = math.log(frequency_at(predicted) / frequency_at(anchor)) / (vprobe[predicted] - vprobe[anchor])
        if measured_slope > 0:
            predicted = predict_tap(vprobe, measured_slope, predicted, frequency_at(predicted), f_target)
    for tap in (predicted - 1, predicted, predicted + 1):
        if 0 <= tap < taps:
            frequency_at(tap)

    for _ in range(extra):
        best = min(measured, key=lambda t: (miss(t), t))
        missing = [t for t in (best - 1, best + 1) if 0 <= t < taps and t not in measured]
        if not missing:
            break
        for tap in missing:
            frequency_at(tap)
    best = min(measured, key=lambda t: (miss(t), t))

    # one step in ln f, from the measured neighbours where there are any
    neighbours = [abs(math.log(measured[t] / measured[best])) for t in (best - 1, best + 1) if t in measured]
    log_step = sum(neighbours) / len(neighbours) if neighbours else slope * local_step(vprobe, best)
    steps = miss(best) / log_step
    return TrimResult(best, measured[best], predicted, steps, dict(measured))
