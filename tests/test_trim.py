import math

import pytest

from cacrel.trim import local_step, predict_code, trim_search

STEP = 3.9e-3
VPROBE = [0.45 + STEP * code for code in range(32)]
S = 12.0  # d ln f / d vprobe, 1/V


def probe(f_at_zero, slope=S, vprobe=VPROBE):
    """Frequency of a probe whose ln f is linear in vprobe, with a log of the codes measured."""
    log = []

    def measure(code):
        log.append(code)
        return f_at_zero * math.exp(slope * (vprobe[code] - vprobe[0]))
    return measure, log


def code_nearest(f_at_zero, slope=S):
    return min(range(32), key=lambda c: abs(math.log(f_at_zero / 1e6) + slope * (VPROBE[c] - VPROBE[0])))


def test_prediction_lands_on_the_nearest_code():
    f_at_zero = 1e6 * math.exp(-S * 11.2 * STEP)
    assert predict_code(VPROBE, S, 0, f_at_zero) == 11
    assert predict_code(VPROBE, S, 16, f_at_zero * math.exp(S * 16 * STEP)) == 11


@pytest.mark.parametrize("position", [0.2, 5.4, 15.0, 22.6, 30.9])
def test_search_finds_the_nearest_code(position):
    f_at_zero = 1e6 * math.exp(-S * position * STEP)
    measure, log = probe(f_at_zero)
    result = trim_search(VPROBE, S, measure)
    assert result.code == round(position)
    assert result.code == code_nearest(f_at_zero)
    assert result.miss_steps == pytest.approx(abs(position - round(position)), abs=1e-9)
    assert len(log) <= 5


def test_search_recovers_from_a_wrong_slope():
    # The true slope is 40% above the one that predicts, so the prediction misses
    true_slope = 1.4 * S
    f_at_zero = 1e6 * math.exp(-true_slope * 25.3 * STEP)
    measure, log = probe(f_at_zero, slope=true_slope)
    result = trim_search(VPROBE, S, measure)
    assert result.predicted != 25
    assert result.code == 25
    assert result.frequency == pytest.approx(1e6 * math.exp(-true_slope * 0.3 * STEP))


def test_nearest_is_picked_from_either_side():
    # Code 10 lies 0.4 step below the target and code 11 0.6 step above, then the reverse
    measure, _ = probe(1e6 * math.exp(-S * 10.4 * STEP))
    assert trim_search(VPROBE, S, measure).code == 10
    measure, _ = probe(1e6 * math.exp(-S * 10.6 * STEP))
    assert trim_search(VPROBE, S, measure).code == 11


def test_target_beyond_the_span_ends_at_the_last_code():
    measure, _ = probe(1e6 * math.exp(-S * 40 * STEP))
    result = trim_search(VPROBE, S, measure)
    assert result.code == 31 and result.miss_steps == pytest.approx(9, rel=1e-6)


def test_local_step():
    ladder = [0.45 + 0.004 * c + 0.0001 * c * c for c in range(32)]
    assert local_step(ladder, 0) == pytest.approx(0.0041)
    assert local_step(ladder, 10) == pytest.approx(0.006)


def test_bad_inputs_fail():
    measure, _ = probe(1e6)
    with pytest.raises(ValueError):
        trim_search(VPROBE[:31], S, measure)
    with pytest.raises(ValueError):
        trim_search(VPROBE[::-1], S, measure)
    with pytest.raises(ValueError):
        trim_search(VPROBE, -S, measure)
    with pytest.raises(ValueError):
        trim_search(VPROBE, S, lambda code: math.nan)
    with pytest.raises(ValueError):
        trim_search(VPROBE, S, lambda code: -1e6)
