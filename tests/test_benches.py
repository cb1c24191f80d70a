import math

import pytest

from cacrel import benches, convert, master, measure, spice, trim

SLOPE = 0.02  # ln f per K of the test curve


def frequency(temp, shift=0.0):
    return 1e6 * math.exp(SLOPE * (temp - 30)) * (1 + shift)


@pytest.fixture(scope="module")
def curve():
    temperatures = list(range(-20, 86, 5))
    return master.fit_master_curve(temperatures, [frequency(t) for t in temperatures], "test curve", 0.55)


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


# Ladder figures of the trim bench


def ladder(step=3.9e-3, bump=None):
    """DC vprobe of every setting on an ideal ladder, with one tap raised by bump (tap, volts)."""
    levels = [0.45 + step * t for t in range(trim.TAPS)]
    if bump:
        levels[bump[0]] += bump[1]
    return {(r, c): levels[trim.tap_of(r, c)] for r, c in trim.all_settings()}


@pytest.mark.parametrize("tap", [1, 40, 115])
def test_ladder_figures_find_the_large_step(tap):
    step_max, step_min, span = benches.ladder_figures(ladder(bump=(tap, 0.5e-3)))
    assert step_max == pytest.approx(4.4e-3)
    assert step_min == pytest.approx(3.4e-3 if tap < 115 else 3.9e-3)
    # no bumped tap ends every range, so the smallest span stays 31 steps
    assert span == pytest.approx(31 * 3.9e-3)


def test_smallest_span_is_taken():
    by_setting = ladder()
    by_setting[(2, 31)] -= 2e-3
    assert benches.ladder_figures(by_setting)[2] == pytest.approx(31 * 3.9e-3 - 2e-3)


NETLIST = "\n".join(f"XRseg{t} tap{t} tap{t + 1} vssa rhigh w=10.040u l=10.000u b=0" for t in range(trim.TAPS - 1))


def test_step_margin_in_sigma():
    # each segment has 100 um^2, so sigma is 0.5%; a 3.9 mV step lies 0.1 / 0.0195 = 5.13 sigma under 4 mV
    assert benches.step_margin_sigma(ladder(), NETLIST) == pytest.approx(0.1 / (3.9 * 0.005), rel=1e-6)
    # a 3.95 mV step above tap 60 is the worst
    worst = benches.step_margin_sigma(ladder(bump=(61, 0.05e-3)), NETLIST)
    assert worst == pytest.approx(0.05 / (3.95 * 0.005), rel=1e-6)


def test_step_margin_ignores_the_jump_between_ranges():
    # range 1 sits 2 mV above range 0 at every tap: the steps inside each range are unchanged
    by_setting = {(r, c): level + 2e-3 * (r == 1) for (r, c), level in ladder().items()}
    assert benches.step_margin_sigma(by_setting, NETLIST) == pytest.approx(0.1 / (3.9 * 0.005), rel=1e-6)
    by_setting[(1, 5)] += 0.05e-3
    assert benches.step_margin_sigma(by_setting, NETLIST) == pytest.approx(0.05 / (3.95 * 0.005), rel=1e-6)


def test_step_margin_needs_every_segment():
    with pytest.raises(spice.SimulationError):
        benches.step_margin_sigma(ladder(), NETLIST.replace("XRseg50 ", "XRother50 "))


PLAIN_HEADER = """* typical
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.option seed=1 reltol=1e-4
"""
SAMPLE_HEADER = """* typical temp=30 sample 3
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/models/cornerRES.lib res_typ_mismatch
.option seed=3 reltol=1e-4
"""


@pytest.mark.parametrize("text, expected", [(PLAIN_HEADER, False), (SAMPLE_HEADER, True)])
def test_mismatch_sample_read_from_the_header(tmp_path, monkeypatch, text, expected):
    header = tmp_path / "header.spice"
    header.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert spice.mismatch_sample() is expected


def test_mismatch_sample_without_a_header_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    with pytest.raises(spice.SimulationError):
        spice.mismatch_sample()


def test_guess_frequency_follows_the_master_curve():
    ratios = master.read_master_curve(spice.ROOT / "data" / "master_curve.json").ratios
    # at the table's entries the guess is the target times the entry's ratio
    for k in (0, 7, 15):
        assert benches.guess_frequency(convert.TEMPERATURES[k]) == pytest.approx(1.1e6 * ratios[k], rel=1e-9)
    # between entries ln f is interpolated, past the ends carried on straight
    middle = benches.guess_frequency((convert.TEMPERATURES[3] + convert.TEMPERATURES[4]) / 2)
    assert middle == pytest.approx(1.1e6 * math.sqrt(ratios[3] * ratios[4]), rel=1e-9)
    beyond = benches.guess_frequency(convert.TEMPERATURES[-1] + convert.T_STEP)
    assert beyond == pytest.approx(1.1e6 * ratios[-1] ** 2 / ratios[-2], rel=1e-9)
    # the guess rises with temperature, about 15 times from -20 to 85 C
    assert 10 < benches.guess_frequency(85.0) / benches.guess_frequency(-20.0) < 25


# Time step of the counted run

def test_counted_step_follows_the_ring_down_to_two_nanoseconds():
    assert benches.counted_step(1.1e6) == pytest.approx(1 / (200 * 1.1e6))
    assert benches.counted_step(218e3) == pytest.approx(22.94e-9, rel=1e-3)
    assert benches.counted_step(3.4e6) == 2e-9
    assert benches.counted_step(1.1e6) > benches.counted_step(2.2e6)


# The top bench's calibration and its conversion checks

def test_corner_calibration_sums_eight_windows():
    # A 1 MHz ring gives 26 edges in a window of 25.6 us when its first edge comes in the first
    # 0.6 us, so N = 25 and D = 250 at offsets 0 to 4/8, and N = 24 and D = 240 at 5/8 to 7/8
    assert benches.corner_calibration(1e6) == convert.Calibration(5 * 25 + 3 * 24, 5 * 250 + 3 * 240)
    assert benches.corner_calibration(1.1e6) == master.reset_calibration()


def test_corner_calibration_that_overflows_fails():
    # 50 MHz gives N of about 1280 a window, past the 13-bit N30 in eight
    with pytest.raises(measure.MeasurementError):
        benches.corner_calibration(50e6)


CALIBRATION = convert.Calibration(218, 1982)
GOOD_RUN = {"n30_read": 218, "d30_read": 1982, "valid": True, "valid_high": 1.2, "error_high": 0.0, "code": 114}


def python_code(code, valid=True):
    return convert.Conversion(code, valid, not valid, 0, "" if valid else "zero divisor")


def test_good_conversion_has_no_failure():
    assert benches.top_failures(GOOD_RUN, CALIBRATION, python_code(114), 1.2) == []


@pytest.mark.parametrize("rtl, python", [(114, 115), (115, 114)])
def test_code_mismatch_fails_either_way(rtl, python):
    failures = benches.top_failures({**GOOD_RUN, "code": rtl}, CALIBRATION, python_code(python), 1.2)
    assert len(failures) == 1 and "differs" in failures[0]


@pytest.mark.parametrize("reads", [(1982, 218), (218, 1981), (0, 0)])
def test_read_back_mismatch_fails(reads):
    run = {**GOOD_RUN, "n30_read": reads[0], "d30_read": reads[1]}
    failures = benches.top_failures(run, CALIBRATION, python_code(114), 1.2)
    assert len(failures) == 1 and "read back" in failures[0]


def test_missing_valid_fails():
    run = {**GOOD_RUN, "valid": False, "valid_high": 0.0}
    assert benches.top_failures(run, CALIBRATION, python_code(114), 1.2) == ["the logic's valid never pulsed"]


def test_error_pulse_fails():
    run = {**GOOD_RUN, "valid": False, "error_high": 1.2}
    assert benches.top_failures(run, CALIBRATION, python_code(114), 1.2) == ["the logic's error pulsed"]


def test_arithmetic_without_a_code_fails():
    run = {**GOOD_RUN, "code": 0}
    failures = benches.top_failures(run, CALIBRATION, python_code(0, valid=False), 1.2)
    assert failures == ["the arithmetic gives no code: zero divisor"]
