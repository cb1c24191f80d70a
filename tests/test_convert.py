import random
from fractions import Fraction

import pytest

from cacrel.convert import (
    Calibration, sum_calibration, code_from_ratio, code_temperature, convert, exact_slope, exact_temperature,
    find_segment, ratio_q412, supply_sensitivity,
)
from cacrel.measure import CounterResult, counter_window

# A test curve with unequal segments: 1024 (k + 1) + 32 k^2
CURVE = [1024 * (k + 1) + 32 * k * k for k in range(16)]
RATIOS = [value / 4096 for value in CURVE]


def test_ratio_of_equal_windows_is_one():
    assert ratio_q412(1000, 250, 1000, 250) == 4096
    assert ratio_q412(2000, 250, 1000, 250) == 8192
    assert ratio_q412(1000, 250, 2000, 250) == 2048
    assert ratio_q412(1000, 500, 1000, 250) == 2048


def test_ratio_rounds_half_up():
    # D * N30 = 8192, so r = N * D30 / 2 in LSB
    assert ratio_q412(3, 16, 512, 1) == 2
    assert ratio_q412(1, 16, 512, 1) == 1
    assert ratio_q412(5, 16, 512, 1) == 3
    # 4096 / 3 = 1365.33 and 8192 / 3 = 2730.67
    assert ratio_q412(1, 3, 1, 1) == 1365
    assert ratio_q412(2, 3, 1, 1) == 2731


def test_ratio_matches_exact_rounding():
    rng = random.Random(7)
    for _ in range(2000):
        n, d, n30, d30 = (rng.randrange(1, 8192), rng.randrange(1, 4096), rng.randrange(1, 8192), rng.randrange(1, 4096))
        exact = Fraction(n * d30 * 4096, d * n30)
        expected = min(int(exact + Fraction(1, 2)), 0xFFFF)
        assert ratio_q412(n, d, n30, d30) == expected


def test_ratio_saturates():
    assert ratio_q412(8191, 1, 1, 4095) == 0xFFFF


def test_segment_search_matches_linear_search():
    for ratio in range(CURVE[0], 0x10000, 7):
        linear = max(k for k in range(16) if CURVE[k] <= ratio)
        assert find_segment(ratio, CURVE) == linear


def test_codes_on_and_between_entries():
    assert code_from_ratio(CURVE[5], CURVE) == 80
    span = CURVE[6] - CURVE[5]
    assert code_from_ratio(CURVE[5] + span // 2, CURVE) == 88
    assert code_from_ratio(CURVE[5] + span // 4, CURVE) == 84
    assert code_from_ratio(CURVE[6] - 1, CURVE) == 96


def test_fraction_rounds_and_carries():
    span = CURVE[3] - CURVE[2]  # 1184, so 16 / span LSB per ratio step
    below_half = (15 * span + span // 2 - 1) // 16
    at_half = -(-(31 * span) // 32)
    assert code_from_ratio(CURVE[2] + below_half, CURVE) == 32 + 15
    assert code_from_ratio(CURVE[2] + at_half, CURVE) == 48


def test_saturation_and_extension():
    assert code_from_ratio(CURVE[0] - 1, CURVE) == 0
    assert code_from_ratio(0, CURVE) == 0
    span = CURVE[15] - CURVE[14]
    assert code_from_ratio(CURVE[15], CURVE) == 240
    assert code_from_ratio(CURVE[15] + span // 4, CURVE) == 244
    assert code_from_ratio(CURVE[15] + span, CURVE) == 255
    assert code_from_ratio(0xFFFF, CURVE) == 255


def test_hotter_window_gives_higher_code():
    cold = convert(200, 250, 1000, 250, CURVE)
    hot = convert(2000, 250, 1000, 250, CURVE)
    assert cold.valid and hot.valid and not cold.error
    assert cold.ratio == 819 and hot.ratio == 8192
    assert cold.code == 0
    assert hot.code == code_from_ratio(8192, CURVE)
    assert hot.code > convert(1000, 250, 1000, 250, CURVE).code


@pytest.mark.parametrize("arguments, reason", [
    ((1000, 250, 1000, 250, CURVE, True), "fewer than two edges"),
    ((1000, 0, 1000, 250, CURVE), "zero divisor"),
    ((1000, 250, 0, 250, CURVE), "zero divisor"),
    ((1000, 250, 1000, 250, CURVE[:7] + [CURVE[7]] + CURVE[7:15]), "master curve not rising"),
    ((1000, 250, 1000, 250, CURVE[::-1]), "master curve not rising"),
])
def test_error_flags(arguments, reason):
    result = convert(*arguments)
    assert result.error and not result.valid and result.code == 0
    assert result.reason == reason


def test_out_of_range_inputs_fail():
    with pytest.raises(ValueError):
        convert(8192, 250, 1000, 250, CURVE)
    with pytest.raises(ValueError):
        convert(1000, 4096, 1000, 250, CURVE)
    with pytest.raises(ValueError):
        convert(1000, 250, 1000, 250, CURVE[:15])
    with pytest.raises(ValueError):
        convert(1000, 250, 1000, 250, CURVE[:15] + [0x10000])


def test_code_temperature():
    assert code_temperature(0) == -20
    assert code_temperature(240) == 85
    assert code_temperature(16) == pytest.approx(-13)


def test_exact_temperature_on_the_curve():
    assert exact_temperature(RATIOS[4], RATIOS) == pytest.approx(8)
    assert exact_temperature((RATIOS[4] + RATIOS[5]) / 2, RATIOS) == pytest.approx(11.5)
    # Extended with the end segments, no saturation
    assert exact_temperature(RATIOS[0] - (RATIOS[1] - RATIOS[0]), RATIOS) == pytest.approx(-27)
    assert exact_temperature(RATIOS[15] + (RATIOS[15] - RATIOS[14]), RATIOS) == pytest.approx(92)


def test_exact_slope_and_supply_sensitivity():
    span = RATIOS[5] - RATIOS[4]
    assert exact_slope(RATIOS[4] + span / 3, RATIOS) == pytest.approx(7 / span)
    f_trim = 1e6
    low, high = RATIOS[4] * f_trim, (RATIOS[4] + 0.01) * f_trim
    expected = 7 / span * 0.01 / 0.24
    assert supply_sensitivity(low, high, 1.08, 1.32, f_trim, RATIOS) == pytest.approx(expected)
    assert supply_sensitivity(high, low, 1.08, 1.32, f_trim, RATIOS) == pytest.approx(expected)
    with pytest.raises(ValueError):
        supply_sensitivity(low, high, 1.2, 1.2, f_trim, RATIOS)
    with pytest.raises(ValueError):
        exact_temperature(1.0, RATIOS[::-1])


# Summed calibration


def windows(*pairs):
    return [CounterResult(n, d, False) if n is not None else CounterResult(0, 0, True) for n, d in pairs]


def test_eight_windows_are_summed():
    assert sum_calibration(windows(*[(25, 250)] * 8)) == Calibration(200, 2000)
    unequal = windows(*[(20 + k, 200 + k) for k in range(8)])
    assert sum_calibration(unequal) == Calibration(188, 1628)


def test_window_that_is_not_valid_is_skipped():
    # the third window had fewer than two edges; the ninth takes its place
    pairs = [(20 + k, 200 + k) for k in range(9)]
    pairs[2] = (None, None)
    taken = [pair for pair in pairs if pair[0] is not None]
    assert sum_calibration(windows(*pairs)) == Calibration(sum(n for n, _ in taken), sum(d for _, d in taken))


def test_windows_after_the_eighth_valid_one_are_ignored():
    pairs = [(25, 250)] * 8 + [(99, 99)]
    assert sum_calibration(windows(*pairs)) == Calibration(200, 2000)


def test_fewer_than_eight_valid_windows_store_nothing():
    pairs = [(25, 250)] * 7 + [(None, None)]
    assert sum_calibration(windows(*pairs)) is None
    assert sum_calibration([]) is None


def test_zero_duration_window_is_not_valid():
    assert sum_calibration([CounterResult(3, 0, False)] + windows(*[(25, 250)] * 7)) is None


def test_sums_that_overflow_the_registers_store_nothing():
    assert sum_calibration(windows(*[(1024, 250)] * 8)) is None
    assert sum_calibration(windows(*[(25, 512)] * 8)) is None
    assert sum_calibration(windows(*[(1023, 511)] * 8)) == Calibration(8184, 4088)


def test_summed_calibration_counts_closer_than_one_window():
    f_trim = 1.0123e6
    single = max(abs(counter_window(f_trim, Fraction(k, 8)).frequency(10e6) / f_trim - 1) for k in range(8))
    spread = [counter_window(f_trim, Fraction(k, 8)) for k in range(8)]
    summed = sum_calibration(spread)
    assert abs(summed.n_count * 10e6 / summed.d_count / f_trim - 1) < single / 4
