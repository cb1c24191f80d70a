import math

import numpy as np
import pytest

from cacrel import convert, design, master, measure, probe


def wave(frequency, cycles=24, points=200, growth=0.0, chirp=0.0, decay=0.0, rise_share=0.5):
    """A ring-like waveform around 0.1 V: a skewed triangle whose amplitude grows or decays
    exponentially and whose frequency may drift by chirp per cycle."""
    times, values = [], []
    t = 0.0
    for k in range(cycles):
        period = 1 / (frequency * (1 + chirp) ** k)
        amplitude = 0.075 * min(1.0, math.exp(growth * (k - cycles / 2))) * math.exp(-decay * k)
        for j in range(points):
            phase = j / points
            level = phase / rise_share if phase < rise_share else (1 - phase) / (1 - rise_share)
            times.append(t + phase * period)
            values.append(0.1 + amplitude * (2 * level - 1))
        t += period
    return np.array(times), np.array(values)


@pytest.mark.parametrize("frequency", [1e6, 2e6, 0.137e6])
@pytest.mark.parametrize("rise_share", [0.2, 0.5, 0.8])
def test_settled_ring_gives_its_frequency(frequency, rise_share):
    ring = probe.ring_frequency(*wave(frequency, rise_share=rise_share))
    assert ring.frequency == pytest.approx(frequency, rel=1e-4)
    assert ring.swing == pytest.approx(0.15, rel=1e-3)
    assert not ring.stopped


def test_growing_ring_is_measured_once_full():
    ring = probe.ring_frequency(*wave(1e6, growth=0.5))
    assert ring.frequency == pytest.approx(1e6, rel=1e-4)


def test_drifting_ring_is_not_settled():
    ring = probe.ring_frequency(*wave(1e6, chirp=0.01))
    assert ring.frequency is None and not ring.stopped


def test_dying_ring_is_stopped():
    ring = probe.ring_frequency(*wave(1e6, decay=0.4))
    assert ring.stopped and ring.frequency is None


def test_supply_current_is_averaged_over_the_measured_cycles():
    times, values = wave(1e6)
    supply = -1e-6 * (1 + 0.5 * np.sin(2 * np.pi * 1e6 * times))
    ring = probe.ring_frequency(times, values, supply=supply)
    assert ring.current == pytest.approx(1e-6, rel=1e-3)


def test_garbled_waveform_fails():
    times, values = wave(1e6)
    values[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        probe.ring_frequency(times, values)
    with pytest.raises(measure.MeasurementError):
        probe.ring_frequency(times[:-1], values[1:-1])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_is_picked_in_either_order(order):
    errors = dict(list({-20.0: 0.4, 50.0: -0.7, 85.0: 0.65}.items())[::order])
    assert probe.worst(errors) == (50.0, -0.7)


def test_no_errors_fail():
    with pytest.raises(measure.MeasurementError):
        probe.worst({})


# A probe whose ln f = ln f0 + alpha (T - 30) + S(T) (v - v0), with S growing with temperature
ALPHA = 0.02
V0 = 0.5


def supply_slope(temp):
    return 6.0 + 0.04 * (temp - 30)


def model_frequency(temp, vprobe):
    return 1e6 * math.exp(ALPHA * (temp - 30) + supply_slope(temp) * (vprobe - V0))


@pytest.fixture(scope="module")
def ratios():
    temps = [design.T_TRIM, *convert.TEMPERATURES]
    return master.fit_ratios(temps, [model_frequency(t, V0) for t in temps])


def test_slope_change_matches_the_model(ratios):
    points = probe.slope_points(V0, 1e6)
    found = {key: model_frequency(point.temp, point.vprobe) for key, point in points.items()}
    # ln r moves by (S(85) - S(30)) dv = 2.2 dv about r85, read on the curve's last segment (78 to 85 C)
    shift = math.exp(2.2 * probe.DELTA_V)
    expected = 7 * (shift - 1 / shift) / (1 - math.exp(-7 * ALPHA)) / (2e3 * probe.DELTA_V)
    assert probe.slope_change(found, ratios) == pytest.approx(expected, rel=0.01)
    swapped = {(temp, -sign): value for (temp, sign), value in found.items()}
    assert probe.slope_change(swapped, ratios) == pytest.approx(-expected, rel=0.01)


def test_trimmed_errors_of_the_curve_itself_are_small(ratios):
    frequencies = {t: model_frequency(t, V0) for t in convert.TEMPERATURES}
    errors = probe.trimmed_errors(frequencies, model_frequency(30, V0), ratios)
    assert max(abs(e) for e in errors.values()) < 0.02
    hot = probe.trimmed_errors({85.0: model_frequency(85, V0) * 1.02}, model_frequency(30, V0), ratios)
    # 2% high at 85 C, read on the last segment of a 2 %/K curve
    assert hot[85.0] == pytest.approx(7 * 0.02 / (1 - math.exp(-7 * ALPHA)), abs=0.01)


class FakeRunner:
    def __init__(self, sign=1):
        self.sign = sign
        self.calls = 0

    def frequencies(self, points):
        self.calls += 1
        return {p: model_frequency(p.temp, V0 + self.sign * (p.vprobe - V0)) for p in points}


def test_trim_search_reaches_the_target():
    runner = FakeRunner()
    v_trim, slope = probe.search_trim(runner, 0.45, f_target=1.3e6)
    assert v_trim == pytest.approx(V0 + math.log(1.3) / supply_slope(30), abs=2e-5)
    assert slope == pytest.approx(supply_slope(30), rel=1e-3)
    assert runner.calls <= 4


def test_trim_search_fails_on_a_ring_that_slows_with_supply():
    with pytest.raises(measure.MeasurementError):
        probe.search_trim(FakeRunner(sign=-1), 0.45)


def shifter_data(gain_high, gain_low, clock_ratio=1):
    times, ring = wave(1e6)
    phase = (times * 1e6) % 1
    gain = np.where(phase < 0.5, gain_high, gain_low)
    clock = np.where((times * 1e6 * clock_ratio) % 1 < 0.5, 1.2, 0.0)
    return {"time": times, "ph_a": ring, "gain_tail": gain, "probe_clk": clock}


@pytest.mark.parametrize("high, low, trip, margin", [(1.1, 0.1, 0.5, 400.0), (1.0, 0.2, 0.7, 300.0)])
def test_shifter_margin_takes_the_nearer_rail(high, low, trip, margin):
    figures = probe.shifter_figures(shifter_data(high, low), trip, 1.2)
    assert figures["swing_margin_mv"] == pytest.approx(margin)
    assert figures["margin_high_mv"] == pytest.approx(1e3 * (high - trip))
    assert figures["margin_low_mv"] == pytest.approx(1e3 * (trip - low))


@pytest.mark.parametrize("ratio", [1, 2])
def test_shifter_counts_clock_edges_per_ring_cycle(ratio):
    assert probe.shifter_figures(shifter_data(1.1, 0.1, ratio), 0.5, 1.2)["clk_per_ring"] == pytest.approx(ratio)


def test_shifter_on_a_short_run_fails():
    data = shifter_data(1.1, 0.1)
    short = {key: value[:800] for key, value in data.items()}
    with pytest.raises(measure.MeasurementError):
        probe.shifter_figures(short, 0.5, 1.2)


def test_kick_is_read_after_the_source_rises():
    times = np.array([0, 0.5e-9, 1e-9, 2e-9, 1e-6])
    values = np.array([0.09, 0.092, 0.096, 0.096, 0.1])
    assert probe.kick_size(times, values) == pytest.approx(0.006)
    assert probe.kick_size(times, 0.2 - values) == pytest.approx(0.006)



def curve_result(shift_c, normalized_shift_c=None, f30=1e6):
    """A characterized probe on a made-up curve, whose rings read shift_c (and, normalized
    alone, normalized_shift_c) above their temperature everywhere."""
    ratios = [math.exp(0.03 * (temp - design.T_TRIM)) for temp in convert.TEMPERATURES]

    def ring(temp, shift):
        k = max(0, min(int((temp + shift - convert.TEMPERATURES[0]) // convert.T_STEP), len(ratios) - 2))
        ratio = ratios[k] + (ratios[k + 1] - ratios[k]) * (temp + shift - convert.TEMPERATURES[k]) / convert.T_STEP
        return probe.Ring(frequency=f30 * ratio, swing=0.2, stopped=False)

    def sweep(shift):
        rings = {temp: ring(temp, shift) for temp in convert.TEMPERATURES}
        rings[design.T_TRIM] = probe.Ring(frequency=f30, swing=0.2, stopped=False)
        return rings

    slopes = {(temp, sign): probe.Ring(frequency=f30 * (1 + 0.01 * sign), swing=0.2, stopped=False)
              for temp in (design.T_TRIM, convert.TEMPERATURES[-1]) for sign in (-1, 1)}
    result = {"rings": sweep(shift_c), "slope_rings": slopes, "v_trim": 0.5, "s_per_v": 6.0, "stage_gain": 1.9}
    if normalized_shift_c is not None:
        result["normalized"] = sweep(normalized_shift_c)
    return ratios, result


def test_curve_figures_give_the_error_and_frequency_at_every_temperature():
    ratios, result = curve_result(0.5, normalized_shift_c=-4.0)
    figures = probe.judged(result, ratios)
    for temp in convert.TEMPERATURES:
        label = probe.temp_label(temp)
        assert figures[f"trimmed_error_{label}"] == pytest.approx(0.5, abs=1e-9)
        assert figures[f"normalized_error_{label}"] == pytest.approx(-4.0, abs=1e-9)
        assert figures[f"f_{label}_khz"] == pytest.approx(result["rings"][temp].frequency / 1e3)
    assert figures["normalized_error_abs_max_c"] == pytest.approx(4.0)
    assert probe.temp_label(-20.0) == "m20C" and probe.temp_label(1.0) == "p1C" and probe.temp_label(85.0) == "p85C"


def test_curve_figures_leave_out_normalization_alone_when_it_stopped():
    ratios, result = curve_result(-1.0, normalized_shift_c=2.0)
    result["normalized"][convert.TEMPERATURES[-1]] = probe.Ring(frequency=None, swing=0.0, stopped=True)
    figures = probe.judged(result, ratios)
    assert figures["trimmed_error_p85C"] == pytest.approx(-1.0, abs=1e-9)
    assert not any(name.startswith("normalized_error") for name in figures)
