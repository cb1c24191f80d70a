"""Trim search: predict the code from the DC probe supply, then confirm it with measured frequencies."""

import math
from dataclasses import dataclass, field

CODES = 32
F_TARGET = 1.00e6


@dataclass
class TrimResult:
    code: int
    frequency: float
    predicted: int
    miss_steps: float
    measured: dict = field(default_factory=dict)


def _check_ladder(vprobe, slope):
    if len(vprobe) != CODES:
        raise ValueError(f"need vprobe at all {CODES} codes, got {len(vprobe)}")
    if any(not math.isfinite(v) for v in vprobe):
        raise ValueError("vprobe holds a value that is not finite")
    if any(vprobe[c + 1] <= vprobe[c] for c in range(CODES - 1)):
        raise ValueError("vprobe must rise with the code")
    if not slope > 0:
        raise ValueError("the supply slope S = d ln f / d vprobe must be positive")


def predict_code(vprobe, slope, anchor_code, anchor_frequency, f_target=F_TARGET):
    """Code whose predicted frequency, with ln f linear in vprobe, is nearest the target."""
    _check_ladder(vprobe, slope)
    target_v = vprobe[anchor_code] + math.log(f_target / anchor_frequency) / slope
    return min(range(CODES), key=lambda c: (abs(vprobe[c] - target_v), c))


def local_step(vprobe, code):
    """Mean ladder step beside a code, in volts."""
    steps = []
    if code > 0:
        steps.append(vprobe[code] - vprobe[code - 1])
    if code < CODES - 1:
        steps.append(vprobe[code + 1] - vprobe[code])
    return sum(steps) / len(steps)


def trim_search(vprobe, slope, measure, f_target=F_TARGET, anchor_code=CODES // 2, extra=4):
    """Search the trim code nearest the target frequency.

    measure(code) returns the probe frequency at a code. The anchor code is
    measured first, the predicted code and its two neighbours next, and the
    search walks on (at most extra rounds) until both neighbours of the best
    code have been measured.
    """
    _check_ladder(vprobe, slope)
    measured = {}

    def frequency_at(code):
        if code not in measured:
            value = float(measure(code))
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"measured frequency at code {code} is {value!r}")
            measured[code] = value
        return measured[code]

    def miss(code):
        return abs(math.log(frequency_at(code) / f_target))

    predicted = predict_code(vprobe, slope, anchor_code, frequency_at(anchor_code), f_target)
    for code in (predicted - 1, predicted, predicted + 1):
        if 0 <= code < CODES:
            frequency_at(code)

    for _ in range(extra):
        best = min(measured, key=lambda c: (miss(c), c))
        missing = [c for c in (best - 1, best + 1) if 0 <= c < CODES and c not in measured]
        if not missing:
            break
        for code in missing:
            frequency_at(code)
    best = min(measured, key=lambda c: (miss(c), c))

    # one step in ln f, from the measured neighbours where there are any
    neighbours = [abs(math.log(measured[c] / measured[best])) for c in (best - 1, best + 1) if c in measured]
    log_step = sum(neighbours) / len(neighbours) if neighbours else slope * local_step(vprobe, best)
    steps = miss(best) / log_step
    return TrimResult(best, measured[best], predicted, steps, dict(measured))
