import math
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from cacrel.measure import (
    CounterResult, MeasurementError, counter_window, counting_error, crossings,
    cycle_average, frequency, pick_worst, read_wrdata, settle_time, worst_counter_window,
)

CASES = Path(__file__).parent / "cases"


def pulse_train(rise_at, fall_at, period, cycles, edge=1e-9, points=20):
    """Trapezoid pulses with linear edges centred on the given times."""
    times, values = [0.0], [0.0]
    for k in range(cycles):
        for centre, low, high in ((rise_at, 0.0, 1.0), (fall_at, 1.0, 0.0)):
            t = k * period + centre
            times += [t - edge / 2, t + edge / 2]
            values += [low, high]
    times.append(cycles * period)
    values.append(0.0)
    return np.array(times), np.array(values)


# Crossings and frequency

def test_rising_and_falling_edges_are_told_apart():
    times, values = pulse_train(0.1e-6, 0.4e-6, 1e-6, 5)
    assert crossings(times, values, 0.5, "rising") == pytest.approx([0.1e-6 + k * 1e-6 for k in range(5)], abs=1e-15)
    assert crossings(times, values, 0.5, "falling") == pytest.approx([0.4e-6 + k * 1e-6 for k in range(5)], abs=1e-15)


def test_threshold_is_interpolated():
    times = np.array([0.0, 1e-6, 2e-6, 3e-6])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(times, values, 0.25) == pytest.approx([0.25e-6, 2.25e-6])
    assert crossings(times, values, 0.25, "falling") == pytest.approx([1.75e-6])


def test_frequency_counts_whole_cycles_only():
    # 4.6 cycles of 1 MHz: the half cycle at the end must not count
    times = np.linspace(0, 4.6e-6, 4601)
    values = np.sin(2 * np.pi * 1e6 * times)
    assert frequency(times, values, 0.0, "rising") == pytest.approx(1e6, rel=1e-6)
    assert frequency(times, values, 0.0, "falling") == pytest.approx(1e6, rel=1e-6)


def test_frequency_after_start_up():
    times = np.linspace(0, 10e-6, 20001)
    values = np.where(times < 5e-6, np.sin(2 * np.pi * 3e6 * times), np.sin(2 * np.pi * 1e6 * times))
    assert frequency(times, values, 0.0, after=5.2e-6) == pytest.approx(1e6, rel=1e-4)


def test_frequency_needs_two_edges():
    times, values = pulse_train(0.1e-6, 0.4e-6, 1e-6, 1)
    with pytest.raises(MeasurementError):
        frequency(times, values, 0.5)
    with pytest.raises(MeasurementError):
        frequency(times, np.zeros_like(times), 0.5)


def test_bad_waveforms_fail():
    with pytest.raises(MeasurementError):
        frequency([0, 1, 1, 2], [0, 1, 0, 1], 0.5)
    with pytest.raises(MeasurementError):
        frequency([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasurementError):
        frequency([0, 1, 2, 3], [0, 1, math.nan, 1], 0.5)
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, 1, 0], 0.5, "both")


# Average over whole cycles

def test_cycle_average_of_offset_sine():
    rng = np.random.default_rng(1)
    times = np.sort(np.concatenate(([0.0, 5.3e-6], rng.uniform(0, 5.3e-6, 40000))))
    current = -2e-6 + 1e-6 * np.sin(2 * np.pi * 1e6 * times + 0.3)
    edges = crossings(times, np.sin(2 * np.pi * 1e6 * times), 0.0)
    assert len(edges) == 5
    assert cycle_average(times, current, edges) == pytest.approx(-2e-6, rel=1e-4)


def test_cycle_average_needs_edges_inside():
    times = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        cycle_average(times, np.ones(11), [0.5e-6])
    with pytest.raises(MeasurementError):
        cycle_average(times, np.ones(11), [0.5e-6, 2e-6])


# wrdata files; the cases hold a 1 MHz sine of 0.6 V offset and 0.6 V swing into 2 kOhm

@pytest.mark.parametrize("name", ["wrdata_paired.txt", "wrdata_single.txt", "wrdata_plain.txt"])
def test_wrdata_layouts(name):
    data = read_wrdata(CASES / name, names=["v(clk)", "i(vsig)"])
    assert set(data) == {"time", "v(clk)", "i(vsig)"}
    assert frequency(data["time"], data["v(clk)"], 0.6) == pytest.approx(1e6, rel=1e-3)
    assert crossings(data["time"], data["v(clk)"], 0.6)[0] == pytest.approx(1.13e-6, abs=2e-9)
    assert crossings(data["time"], data["v(clk)"], 0.6, "falling")[0] == pytest.approx(0.63e-6, abs=2e-9)
    edges = crossings(data["time"], data["v(clk)"], 0.6)
    assert cycle_average(data["time"], data["i(vsig)"], edges) == pytest.approx(-0.3e-3, rel=1e-3)


@pytest.mark.parametrize("name", [
    "wrdata_garbled.txt", "wrdata_ragged.txt", "wrdata_header_only.txt",
    "wrdata_scale_mismatch.txt", "no_such_file.txt",
])
def test_wrdata_bad_files_fail(name):
    with pytest.raises((MeasurementError, OSError)):
        read_wrdata(CASES / name, names=["v(clk)", "i(vsig)"])


def test_wrdata_plain_needs_names(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "wrdata_plain.txt")
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "wrdata_plain.txt", names=["v(clk)", "i(vsig)", "v(x)"])
    binary = tmp_path / "binary.txt"
    binary.write_bytes(bytes(range(256)))
    with pytest.raises(MeasurementError):
        read_wrdata(binary, names=["v(clk)"])


# Counter emulation

def test_counter_at_one_tenth_of_reference():
    result = counter_window(1e6, 0.05)
    assert result == CounterResult(25, 250, False)
    assert counter_window(1e6, 0.75) == CounterResult(24, 240, False)
    assert result.frequency(10e6) == pytest.approx(1e6)


def test_counter_probe_faster_than_reference():
    assert counter_window(20e6, 0.1) == CounterResult(510, 255, False)
    result = counter_window(15e6, 0.3)
    assert result.d_count == 255 and abs(result.n_count - 382.5) <= 1


def test_counter_few_edges():
    assert counter_window(0, 0).few_edges
    assert counter_window(100e3, 0.5, dmax=50).few_edges
    assert not counter_window(100e3, 0.05, dmax=256).few_edges
    with pytest.raises(MeasurementError):
        counter_window(0, 0).frequency(10e6)


def test_counter_error_within_one_cycle():
    for f_probe in (0.15e6, 1e6, 1.234e6, 7.7e6, 15e6, 19.9e6):
        for k in range(8):
            result = counter_window(f_probe, Fraction(k, 8))
            assert abs(result.n_count / f_probe - result.d_count / 10e6) < 1 / 10e6


def test_counter_arguments_checked():
    with pytest.raises(ValueError):
        counter_window(1e6, 1.0)
    with pytest.raises(ValueError):
        counter_window(1e6, 0.0, dmax=4096)


def test_pick_worst_in_both_orders():
    small, large = CounterResult(10, 100, False), CounterResult(11, 100, False)
    entries = [(0, small, 0.01), (1, large, -0.03)]
    assert pick_worst(entries)[0] == 1
    assert pick_worst(entries[::-1])[0] == 1
    entries = [(0, small, 0.05), (1, large, -0.03)]
    assert pick_worst(entries)[0] == 0
    assert pick_worst(entries[::-1])[0] == 0
    with pytest.raises(ValueError):
        pick_worst([])


def test_worst_of_eight_phases():
    phase, result, error = worst_counter_window(1.234e6)
    errors = [counting_error(counter_window(1.234e6, Fraction(k, 8)), 1.234e6, 10e6) for k in range(8)]
    assert abs(error) == max(abs(e) for e in errors)
    assert counting_error(counter_window(1.234e6, phase), 1.234e6, 10e6) == error
    assert worst_counter_window(100e3, dmax=50)[2] == math.inf


def test_wrdata_single_vector(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" time v(a)\n 0.0 1.0\n 1.0e-9 2.0\n 2.0e-9 3.0\n")
    data = read_wrdata(path)
    assert list(data["v(a)"]) == [1.0, 2.0, 3.0]


# Settling

def test_settle_after_overshoot():
    # final 0.55 V, band 0.5445 to 0.5555 V, last exit at 30 + 2 * 0.5 / 6 us
    times = np.array([0, 10, 25, 30, 32, 150]) * 1e-6
    values = np.array([0, 0.3, 0.56, 0.556, 0.55, 0.55])
    assert settle_time(times, values, 10e-6) == pytest.approx(20.1667e-6, abs=1e-10)


def test_settle_on_slow_rise():
    # enters the band at 10 us + 30 us * 0.1445 / 0.15 = 38.9 us and stays
    times = np.array([0, 10, 40, 150]) * 1e-6
    values = np.array([0, 0.4, 0.55, 0.55])
    assert settle_time(times, values, 10e-6) == pytest.approx(28.9e-6, abs=1e-10)


def test_settle_from_above_and_below_agree():
    times = np.array([0, 10, 20, 100]) * 1e-6
    rising = settle_time(times, np.array([0, 0.3, 0.5, 0.5]), 10e-6)
    falling = settle_time(times, np.array([1.0, 0.7, 0.5, 0.5]), 10e-6)
    assert rising == pytest.approx(falling) == pytest.approx(9.75e-6)


def test_settled_before_start_gives_zero():
    times = np.array([0, 5, 10, 100]) * 1e-6
    assert settle_time(times, np.array([0, 0.5, 0.5, 0.5]), 10e-6) == 0.0


def test_settle_fails_on_bad_input():
    times = np.array([0, 10, 20]) * 1e-6
    with pytest.raises(MeasurementError):
        settle_time(times, np.array([0, 0.5, 0.0]), 5e-6)
    with pytest.raises(MeasurementError):
        settle_time(times, np.array([0, 0.5, 0.5]), 30e-6)
    with pytest.raises(MeasurementError):
        settle_time(times, np.array([0, np.nan, 0.5]), 5e-6)
