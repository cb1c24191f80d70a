import math
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from cacrel.measure import (
    CounterResult, MeasurementError, counter_window, counting_error, crossings, finite_number,
    cycle_average, cycle_changes, edge_shift, frequency, pick_worst, read_wrdata, sampling_margin, settle_hold,
    settle_time, window_stats,
    worst_counter_window,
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


# Edges of two runs against each other and against the sampling instants

def test_edge_shift_finds_the_largest_move():
    edges = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-6
    moved = edges + np.array([0.1, -3.0, 0.5, 0.2]) * 1e-9
    assert edge_shift(edges, moved) == pytest.approx(3e-9, rel=1e-9)


@pytest.mark.parametrize("where", [0, 3])
def test_edge_shift_in_both_orders(where):
    edges = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-6
    shifts = np.full(4, 0.4e-9)
    shifts[where] = -2.5e-9
    moved = edges + shifts
    assert edge_shift(edges, moved) == pytest.approx(2.5e-9, rel=1e-9)
    assert edge_shift(moved, edges) == pytest.approx(2.5e-9, rel=1e-9)
    assert edge_shift(edges[::-1], moved[::-1]) == pytest.approx(2.5e-9, rel=1e-9)


def test_edge_shift_needs_paired_edges():
    with pytest.raises(MeasurementError):
        edge_shift([1e-6, 2e-6], [1e-6, 2e-6, 3e-6])
    with pytest.raises(MeasurementError):
        edge_shift([], [])
    with pytest.raises(MeasurementError):
        edge_shift([1e-6, math.nan], [1e-6, 2e-6])


def test_sampling_margin_of_known_edges():
    samples = [(k + 0.5) * 100e-9 + 0.5e-9 for k in range(5)]
    # 9.5 ns after 50.5 ns, 2.5 ns before 150.5 ns, 0.5 ns after 350.5 ns
    edges = [60e-9, 148e-9, 351e-9]
    assert sampling_margin(edges, samples) == pytest.approx(0.5e-9, rel=1e-6)
    assert sampling_margin(edges[:2], samples) == pytest.approx(2.5e-9, rel=1e-6)


def test_sampling_margin_in_both_orders():
    samples = [(k + 0.5) * 100e-9 + 0.5e-9 for k in range(5)]
    edges = [60e-9, 148e-9, 351e-9]
    assert sampling_margin(edges[::-1], samples[::-1]) == pytest.approx(0.5e-9, rel=1e-6)
    # an edge before the first and one after the last instant are measured to them
    assert sampling_margin([40.5e-9, 470.5e-9], samples) == pytest.approx(10e-9, rel=1e-6)
    assert sampling_margin([470.5e-9, 40.5e-9], samples) == pytest.approx(10e-9, rel=1e-6)


def test_sampling_margin_fails_on_bad_input():
    with pytest.raises(MeasurementError):
        sampling_margin([], [50e-9])
    with pytest.raises(MeasurementError):
        sampling_margin([60e-9], [])
    with pytest.raises(MeasurementError):
        sampling_margin([math.nan], [50e-9])


def test_cycle_changes_counts_edges_past_a_sample():
    samples = [(k + 0.5) * 100e-9 + 0.5e-9 for k in range(10)]
    edges = np.array([120e-9, 349e-9, 552e-9, 800e-9])
    # the second edge moves 2 ns past 350.5 ns, the others move but stay in their cycles
    moved = edges + np.array([20e-9, 2e-9, -1e-9, 40e-9])
    assert cycle_changes(edges, moved, samples) == 1
    assert cycle_changes(moved, edges, samples) == 1
    assert cycle_changes(edges, edges + 1e-9, samples) == 0
    assert cycle_changes(edges[::-1], moved[::-1], samples[::-1]) == 1


def test_cycle_changes_fails_on_bad_input():
    with pytest.raises(MeasurementError):
        cycle_changes([1e-7, 2e-7], [1e-7], [50e-9])
    with pytest.raises(MeasurementError):
        cycle_changes([1e-7], [1e-7], [])
    with pytest.raises(MeasurementError):
        cycle_changes([1e-7], [1e-7], [math.nan])


# Settling against a given final value

def test_settle_against_a_given_final():
    times = np.array([0, 10, 20, 30, 40, 100]) * 1e-6
    values = np.array([0, 0.3, 0.52, 0.548, 0.55, 0.551])
    # band 0.5445 to 0.5555 V around 0.55: entered at 20 + 10 * 0.0245 / 0.028 us
    assert settle_time(times, values, 10e-6, final=0.55) == pytest.approx(18.75e-6, abs=1e-10)
    # the last sample as the final value gives another figure
    assert settle_time(times, values, 10e-6) == pytest.approx((10 + 10 * 0.02549 / 0.028) * 1e-6, abs=1e-10)


def test_settle_late_entry_against_a_higher_final():
    times = np.array([0, 10, 20, 30, 40, 100]) * 1e-6
    values = np.array([0, 0.3, 0.52, 0.548, 0.55, 0.56])
    # band 0.5544 to 0.5656 V: left last at 40 us, entered at 40 + 60 * 0.0044 / 0.01 us
    assert settle_time(times, values, 10e-6, final=0.56) == pytest.approx(56.4e-6, abs=1e-10)


def test_settle_fails_when_the_end_is_outside_the_given_band():
    times = np.array([0, 10, 20, 30]) * 1e-6
    with pytest.raises(MeasurementError):
        settle_time(times, np.array([0, 0.5, 0.55, 0.56]), 5e-6, final=0.55)
    for final in (0.0, math.nan, math.inf):
        with pytest.raises(MeasurementError):
            settle_time(times, np.array([0, 0.5, 0.55, 0.55]), 5e-6, final=final)


# Hold rule

FINAL = 0.5
BAND = 0.01
HOLD = 10e-6
GRID = np.arange(0, 601) * 0.1e-6


def held(error, **options):
    """The hold rule at 60 us on 0.5 V plus error(t in us) in volts."""
    return settle_hold(GRID, FINAL + error(GRID * 1e6), FINAL, HOLD, BAND, **options)


def test_window_takes_its_edge_samples_without_interpolation():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 2.0, 3.0, 10.0])
    assert window_stats(times, values, 1.0, 3.0) == (1.0, 3.0, 2.0)
    assert window_stats(times, values, 0.5, 2.5) == (1.0, 2.0, 1.5)
    with pytest.raises(MeasurementError):
        window_stats(times, values, 0.5, 1.5)


def test_decaying_error_holds():
    result = held(lambda t: 8e-3 * np.exp(-(t - 10) / 10))
    assert result.held
    # 8 mV e^-4 at 50 us over the 5 mV band; means of 8 mV e^-(t-10)/10 over 50-60 and 40-50 us
    assert result.peak == pytest.approx(8 * math.exp(-4) / 5, rel=1e-9)
    assert result.recent == pytest.approx(8e-3 * (math.exp(-4) - math.exp(-5)), rel=1e-3)
    assert result.before == pytest.approx(8e-3 * (math.exp(-3) - math.exp(-4)), rel=1e-3)


def test_one_sample_out_of_the_band_breaks_the_hold():
    spike = np.where(np.isclose(GRID, 55e-6), 5.2e-3, 0.0)
    result = settle_hold(GRID, FINAL + spike, FINAL, HOLD, BAND)
    assert not result.held
    assert result.peak == pytest.approx(1.04)
    # a check at 44 us does not see it yet
    assert settle_hold(GRID, FINAL + spike, FINAL, HOLD, BAND, at=44e-6).held


@pytest.mark.parametrize("sign", [1, -1])
def test_growing_error_inside_the_band_does_not_hold(sign):
    # mean error 1.5 mV over 40-50 us and 2.5 mV over 50-60 us
    assert not held(lambda t: sign * 1e-4 * (t - 30)).held
    # the same ramp falling toward the final value holds
    assert held(lambda t: sign * 1e-4 * (90 - t)).held


def step(before, recent):
    return lambda t: np.where(t < 50, before, recent)


@pytest.mark.parametrize("sign", [1, -1])
def test_error_that_changes_side_does_not_hold(sign):
    assert not held(step(sign * 2e-3, -sign * 2.5e-3)).held
    # smaller, but swinging through the band
    assert not held(step(sign * 2.5e-3, -sign * 2e-3)).held
    # smaller on the same side
    assert held(step(sign * 2.5e-3, sign * 2e-3)).held
    assert not held(step(sign * 2e-3, sign * 2.5e-3)).held
    # under the floor (0.5 mV) on either side
    assert held(step(sign * 2.5e-3, -sign * 0.4e-3)).held


def test_error_under_the_floor_may_grow():
    # 0.45 mV after 0.40 mV: under 0.1 of the 5 mV band
    ramp = lambda t: np.where(t < 50, 0.40e-3, 0.45e-3)
    assert held(ramp).held
    assert not held(ramp, floor=0.05).held


def test_hold_judged_at_an_earlier_check():
    # 8 mV e^-(t-10)/10 enters the band at 14.7 us; the hold at 25 us still starts outside it
    decay = FINAL + 8e-3 * np.exp(-(GRID * 1e6 - 10) / 10)
    assert not settle_hold(GRID, decay, FINAL, HOLD, BAND, at=24e-6).held
    assert settle_hold(GRID, decay, FINAL, HOLD, BAND, at=25e-6).held


def test_hold_fails_on_bad_input():
    values = np.full(GRID.size, FINAL)
    with pytest.raises(MeasurementError):
        settle_hold(GRID, values, FINAL, 31e-6, BAND)
    with pytest.raises(MeasurementError):
        settle_hold(GRID, values, FINAL, HOLD, BAND, at=61e-6)
    with pytest.raises(MeasurementError):
        settle_hold(GRID, values, FINAL, HOLD, BAND, at=19e-6)
    with pytest.raises(MeasurementError):
        settle_hold(GRID, values, 0.0, HOLD, BAND)
    with pytest.raises(MeasurementError):
        settle_hold(GRID, values, FINAL, -HOLD, BAND)
    with pytest.raises(MeasurementError):
        settle_hold(GRID, values, FINAL, HOLD, 1.5)
    garbled = values.copy()
    garbled[300] = np.nan
    with pytest.raises(MeasurementError):
        settle_hold(GRID, garbled, FINAL, HOLD, BAND)
    with pytest.raises(MeasurementError):
        settle_hold(GRID[::-1], values, FINAL, HOLD, BAND)


@pytest.mark.parametrize("period_us", [20, 30, 40])
@pytest.mark.parametrize("ratio", [0.1, 0.3, 0.5])
def test_rule_never_ends_a_ring_of_four_holds_early(period_us, ratio):
    # vprobe rings about its final value, each half period smaller by ratio; where the rule
    # first holds, the settle time seen so far must be the whole waveform's
    times = np.linspace(0, 100e-6, 5001)
    since = times * 1e6 - 10
    decay = period_us / 2 / math.log(1 / ratio)
    for amplitude in (6e-3, 12e-3, 25e-3, 50e-3):
        values = FINAL + amplitude * np.exp(-np.maximum(since, 0) / decay) * np.cos(2 * math.pi * since / period_us)
        whole = settle_time(times, values, 10e-6, final=FINAL)
        checks = np.arange(30, 101) * 1e-6
        stop = next(c for c in checks if settle_hold(times, values, FINAL, HOLD, BAND, at=min(c, times[-1])).held)
        seen = times <= stop
        assert settle_time(times[seen], values[seen], 10e-6, final=FINAL) == whole


@pytest.mark.parametrize("text, value", [("1.5", 1.5), ("-2e-3", -2e-3), (" 7 ", 7.0)])
def test_finite_number_reads_a_number(text, value):
    assert finite_number(text) == value


@pytest.mark.parametrize("text, message", [("1.5.2", "not a number"), ("", "not a number"), (None, "not a number"),
                                           ("nan", "not finite"), ("-inf", "not finite")])
def test_finite_number_refuses_garbage_with_its_place(text, message):
    with pytest.raises(KeyError, match=f"row 3: .*{message}"):
        finite_number(text, KeyError, "row 3")
