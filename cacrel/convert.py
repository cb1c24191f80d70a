"""Conversion arithmetic from N and D to the 8-bit temperature code, bit-exact with the RTL.

The ratio r = (N * D30) / (D * N30) is formed in Q4.12 and rounded to
nearest, ties upward, as floor((2 * N * D30 * 4096 + D * N30) / (2 * D * N30)).
The RTL divider must give the same quotient; a ratio of 16 or more saturates at
0xFFFF. The interpolation fraction rounds the same way.
"""

from dataclasses import dataclass

FRACTION_BITS = 12
RATIO_MAX = (1 << 16) - 1
ENTRIES = 16
CODE_MAX = 255
T_FIRST = -20.0
T_STEP = 7.0
TEMPERATURES = tuple(T_FIRST + T_STEP * k for k in range(ENTRIES))


@dataclass(frozen=True)
class Conversion:
    code: int
    valid: bool
    error: bool
    ratio: int
    reason: str = ""


def _check_word(name, value, bits):
    if not isinstance(value, int) or not 0 <= value < 1 << bits:
        raise ValueError(f"{name} must be an integer of {bits} bits, not {value!r}")


def ratio_q412(n_count, d_count, n30, d30):
    """r = (N * D30) / (D * N30) in Q4.12, rounded to nearest with ties upward."""
    divisor = d_count * n30
    if divisor == 0:
        raise ZeroDivisionError("D * N30 is zero")
    quotient = (2 * n_count * d30 * (1 << FRACTION_BITS) + divisor) // (2 * divisor)
    return min(quotient, RATIO_MAX)


def curve_rising(curve):
    return all(curve[k + 1] > curve[k] for k in range(ENTRIES - 1))


def find_segment(ratio, curve):
    """Largest k with curve[k] <= ratio, in four binary steps; ratio must not lie below curve[0]."""
    k = 0
    for step in (8, 4, 2, 1):
        if ratio >= curve[k + step]:
            k += step
    return k


def _rounded_fraction(offset, span):
    # round(16 * offset / span), ties upward
    return (32 * offset + span) // (2 * span)


def code_from_ratio(ratio, curve):
    """8-bit code from a Q4.12 ratio through a rising Q4.12 master curve."""
    if ratio < curve[0]:
        return 0
    k = find_segment(ratio, curve)
    if k == ENTRIES - 1:
        span = curve[k] - curve[k - 1]
    else:
        span = curve[k + 1] - curve[k]
    code = 16 * k + _rounded_fraction(ratio - curve[k], span)
    return min(code, CODE_MAX)


def convert(n_count, d_count, n30, d30, curve, few_edges=False):
    """Temperature code of one window against the 30 C calibration (N30, D30)."""
    _check_word("n_count", n_count, 13)
    _check_word("d_count", d_count, 12)
    _check_word("n30", n30, 13)
    _check_word("d30", d30, 12)
    if len(curve) != ENTRIES:
        raise ValueError(f"the master curve has {ENTRIES} entries")
    for entry in curve:
        _check_word("master curve entry", entry, 16)

    # Error precedence follows the RTL
    if few_edges:
        return Conversion(0, False, True, 0, "fewer than two edges")
    if d_count * n30 == 0:
        return Conversion(0, False, True, 0, "zero divisor")
    if not curve_rising(curve):
        return Conversion(0, False, True, 0, "master curve not rising")

    ratio = ratio_q412(n_count, d_count, n30, d30)
    return Conversion(code_from_ratio(ratio, curve), True, False, ratio)


CALIBRATION_WINDOWS = 8


@dataclass(frozen=True)
class Calibration:
    n_count: int
    d_count: int


def sum_calibration(windows, count=CALIBRATION_WINDOWS):
    """N30 and D30 as the calibration logic stores them: the sums of the first count valid windows
    in order. The windows are those that end while calibrate is high, counted afresh from its
    rising edge. A window with fewer than two edges is skipped; with fewer than count valid
    windows, or sums that overflow the 13-bit N30 or 12-bit D30 register (dmax above 511), nothing
    is stored (None)."""
    n_sum = d_sum = taken = 0
    for window in windows:
        if window.few_edges or window.d_count == 0:
            continue
        n_sum += window.n_count
        d_sum += window.d_count
        taken += 1
        if taken == count:
            break
    if taken < count or n_sum >= 1 << 13 or d_sum >= 1 << 12:
        return None
    return Calibration(n_sum, d_sum)


def code_temperature(code):
    """Temperature in C at the centre of a code."""
    return T_FIRST + code * T_STEP / 16


# Exact conversion, for figures that leave out counting and rounding

def curve_ratios(curve_q412):
    return [entry / (1 << FRACTION_BITS) for entry in curve_q412]


def _segment(ratio, ratios):
    if len(ratios) != ENTRIES or not curve_rising(ratios):
        raise ValueError("the master curve must have 16 rising entries")
    k = 0
    while k < ENTRIES - 2 and ratio >= ratios[k + 1]:
        k += 1
    return k


def exact_temperature(ratio, ratios):
    """Temperature from a frequency ratio on the curve's piecewise-linear line, extended at both ends."""
    k = _segment(ratio, ratios)
    return TEMPERATURES[k] + T_STEP * (ratio - ratios[k]) / (ratios[k + 1] - ratios[k])


def exact_slope(ratio, ratios):
    """Local slope dT/dr of the curve's piecewise-linear line, in C per unit ratio."""
    k = _segment(ratio, ratios)
    return T_STEP / (ratios[k + 1] - ratios[k])


def supply_sensitivity(f_low, f_high, v_low, v_high, f_trim, ratios):
    """Magnitude of the temperature shift per volt of supply, in C/V.

    The frequency change is taken to temperature through the curve's local
    slope at the midpoint of the two ratios.
    """
    if v_high == v_low:
        raise ValueError("the two supplies must differ")
    if min(f_low, f_high, f_trim) <= 0:
        raise ValueError("frequencies must be positive")
    r_low, r_high = f_low / f_trim, f_high / f_trim
    slope = exact_slope((r_low + r_high) / 2, ratios)
    return abs(slope * (r_high - r_low) / (v_high - v_low))
