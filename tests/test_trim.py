import math

import pytest

from cacrel.trim import (TAPS, all_settings, local_step, predict_tap, setting_of, tap_levels, tap_of,
                         target_vprobe, trim_search)

STEP = 3.9e-3
VPROBE = [0.45 + STEP * tap for tap in range(TAPS)]
S = 12.0  # d ln f / d vprobe, 1/V


def probe(f_at_zero, slope=S, vprobe=VPROBE):
    """Frequency of a probe whose ln f is linear in vprobe, with a log of the codes measured."""
    log = []

    def measure(code):
        log.append(code)
        return f_at_zero * math.exp(slope * (vprobe[code] - vprobe[0]))
    return measure, log


def code_nearest(f_at_zero, slope=S):
    return min(range(TAPS), key=lambda c: abs(math.log(f_at_zero / 1e6) + slope * (VPROBE[c] - VPROBE[0])))


def test_prediction_lands_on_the_nearest_tap():
    f_at_zero = 1e6 * math.exp(-S * 11.2 * STEP)
    assert predict_tap(VPROBE, S, 0, f_at_zero, 1e6) == 11
    assert predict_tap(VPROBE, S, 16, f_at_zero * math.exp(S * 16 * STEP), 1e6) == 11


@pytest.mark.parametrize("position", [0.2, 5.4, 15.0, 22.6, 30.9, 61.3, 102.8])
def test_search_finds_the_nearest_tap(position):
    f_at_zero = 1e6 * math.exp(-S * position * STEP)
    measure, log = probe(f_at_zero)
    result = trim_search(VPROBE, S, measure, 1e6)
    assert result.tap == round(position)
    assert result.tap == code_nearest(f_at_zero)
    assert result.miss_steps == pytest.approx(abs(position - round(position)), abs=1e-9)
    assert len(log) <= 5


def test_search_recovers_from_a_wrong_slope():
    # The true slope is 40% above the one that predicts, so the prediction misses
    true_slope = 1.4 * S
    f_at_zero = 1e6 * math.exp(-true_slope * 25.3 * STEP)
    measure, log = probe(f_at_zero, slope=true_slope)
    result = trim_search(VPROBE, S, measure, 1e6)
    # anchor, first prediction, second prediction with its neighbours
    assert log[1] != 25
    assert result.tap == 25 and result.predicted == 25
    assert len(log) <= 6
    assert result.frequency == pytest.approx(1e6 * math.exp(-true_slope * 0.3 * STEP))


def test_nearest_is_picked_from_either_side():
    # Code 10 lies 0.4 step below the target and code 11 0.6 step above, then the reverse
    measure, _ = probe(1e6 * math.exp(-S * 10.4 * STEP))
    assert trim_search(VPROBE, S, measure, 1e6).tap == 10
    measure, _ = probe(1e6 * math.exp(-S * 10.6 * STEP))
    assert trim_search(VPROBE, S, measure, 1e6).tap == 11


def test_target_beyond_the_span_ends_at_the_last_tap():
    measure, _ = probe(1e6 * math.exp(-S * 124 * STEP))
    result = trim_search(VPROBE, S, measure, 1e6)
    assert result.tap == 115 and result.miss_steps == pytest.approx(9, rel=1e-6)
    assert (result.range, result.code) == (3, 31)


def test_local_step():
    ladder = [0.45 + 0.004 * c + 0.0001 * c * c for c in range(32)]
    assert local_step(ladder, 0) == pytest.approx(0.0041)
    assert local_step(ladder, 10) == pytest.approx(0.006)


def test_bad_inputs_fail():
    measure, _ = probe(1e6)
    with pytest.raises(ValueError):
        trim_search(VPROBE[:1], S, measure, 1e6)
    with pytest.raises(ValueError):
        trim_search(VPROBE[::-1], S, measure, 1e6)
    with pytest.raises(ValueError):
        trim_search(VPROBE, -S, measure, 1e6)
    with pytest.raises(ValueError):
        trim_search(VPROBE, S, lambda code: math.nan, 1e6)
    with pytest.raises(ValueError):
        trim_search(VPROBE, S, lambda code: -1e6, 1e6)


@pytest.mark.parametrize("tap, setting", [(0, (0, 0)), (23, (0, 23)), (29, (0, 29)), (30, (1, 2)),
                                          (31, (1, 3)), (56, (1, 28)), (58, (2, 2)), (115, (3, 31))])
def test_setting_prefers_the_central_code(tap, setting):
    assert setting_of(tap) == setting
    assert tap_of(*setting) == tap


def test_every_tap_has_a_setting_and_bad_ones_fail():
    assert sorted({tap_of(*s) for s in all_settings()}) == list(range(TAPS))
    for bad in (-1, TAPS):
        with pytest.raises(ValueError):
            setting_of(bad)
    with pytest.raises(ValueError):
        tap_of(4, 0)
    with pytest.raises(ValueError):
        tap_of(0, 32)


def test_tap_levels_take_the_central_setting():
    by_setting = {s: 0.4 + STEP * tap_of(*s) + 1e-6 * s[0] for s in all_settings()}
    levels = tap_levels(by_setting)
    assert levels[30] == pytest.approx(0.4 + 30 * STEP + 1e-6)
    assert levels[27] == pytest.approx(0.4 + 27 * STEP)


@pytest.mark.parametrize("position", [40.3, 40.7])
def test_target_vprobe_between_the_measured_taps(position):
    measure, _ = probe(1e6 * math.exp(-S * position * STEP))
    result = trim_search(VPROBE, S, measure, 1e6)
    assert target_vprobe(VPROBE, result, 1e6) == pytest.approx(VPROBE[0] + position * STEP, abs=1e-9)


def test_search_from_far_away_with_a_slope_five_percent_off():
    # the anchor sits 200 mV (51 taps) under the target and the predicting slope is 5% low
    true_slope = 1.05 * S
    f_at_zero = 1e6 * math.exp(-true_slope * 80.4 * STEP)
    measure, log = probe(f_at_zero, slope=true_slope)
    result = trim_search(VPROBE, S, measure, 1e6, anchor=29)
    assert result.tap == 80
    assert len(log) <= 6
