import math

import pytest

from cacrel import benches, convert, master, measure

SLOPE = 0.02  # ln f per K of the test curve


def frequency(temp, shift=0.0):
    return 1e6 * math.exp(SLOPE * (temp - 30)) * (1 + shift)


@pytest.fixture(scope="module")
def curve():
    temperatures = list(range(-20, 86, 5))
    return master.fit_master_curve(temperatures, [frequency(t) for t in temperatures], "test curve")


def test_on_curve_errors_stay_within_counting(curve):
    points = {(t, 1.2): frequency(t) for t in (-20.0, 30.0, 85.0)}
    error, _ = benches.worst_error(points, frequency(30), curve, phases=2)
    # counting at dmax = 256 and rounding of the code, no shift
    assert abs(error) < 1.0


def test_high_frequency_reads_hot_at_its_own_point(curve):
    # 5% high at 85 C is +2.4 C on a 2 %/K curve
    points = {(30.0, 1.2): frequency(30), (85.0, 1.32): frequency(85, 0.05)}
    error, where = benches.worst_error(points, frequency(30), curve, phases=2)
    assert where == (85.0, 1.32)
    assert 1.6 < error < 3.4


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_either_order(curve, order):
    items = [((0.0, 1.08), frequency(0, -0.10)), ((85.0, 1.32), frequency(85, 0.05))]
    points = dict(items[::order])
    error, where = benches.worst_error(points, frequency(30), curve, phases=2)
    assert where == (0.0, 1.08)
    assert error < -3.5


def test_empty_calibration_window_fails(curve):
    with pytest.raises(measure.MeasurementError):
        benches.worst_error({(30.0, 1.2): frequency(30)}, 1e3, curve, phases=2)


def test_no_points_fails(curve):
    with pytest.raises(measure.MeasurementError):
        benches.worst_error({}, frequency(30), curve, phases=2)


def test_code_temperature_of_exact_points(curve):
    calibration = measure.counter_window(frequency(30), 0, 10e6, 256)
    assert benches.coded_temperature(frequency(30), calibration, curve, 0) == pytest.approx(30, abs=0.5)
    assert convert.code_temperature(0) == -20
