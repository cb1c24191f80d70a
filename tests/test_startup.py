"""Known answers of the start-up run's stop rule on a behavioural vprobe with the same node name."""

import math

import numpy as np
import pytest

from cacrel import benches, design, measure, spice, whole

FINAL = 0.5
RAMP = "0.5*time/10u"


def approach(tau_us):
    """A ramp to 0.5 V at the ramp's end, then 0.5 V less 0.5 V e^-(t-10 us)/tau."""
    return f"(time<10u)*{RAMP} + (time>=10u)*0.5*(1-exp(-(time-10u)/{tau_us}u))"


def run(tmp_path, name, source, final=FINAL):
    """vprobe from a B-source, run as whole.startup runs it; returns the waveform and the log."""
    control = whole.settle_control(final) if final else ["save vprobe", f"tran 20n {design.STARTUP_STOP_S:.6g} 0 50n"]
    body = "\n".join([f"bsource vprobe 0 v={source}", "rload vprobe 0 1meg", ".control", *control,
                      f"wrdata {name}.txt vprobe", ".endc"])
    log = spice.run_in(tmp_path, name, body)
    return measure.read_wrdata(tmp_path / f"{name}.txt", ["vprobe"]), log


def stop_after(inside_us):
    """The first check at least one hold after vprobe entered the band (us from zero)."""
    return math.ceil(inside_us + 1e6 * design.SETTLE_HOLD_S)


def test_checks_run_from_two_holds_after_the_ramp_to_the_end():
    checks = whole.settle_checks()
    assert checks[0] == pytest.approx(design.RAMP_S + 2 * design.SETTLE_HOLD_S)
    assert checks[-1] == design.STARTUP_STOP_S
    assert np.allclose(np.diff(checks), 1e-6)


def test_run_stops_at_the_first_held_check(tmp_path):
    # inside the band from 10 + 7 ln 100 = 42.24 us, and inside the run's tighter limit (0.98 of
    # the band) from 10 + 7 ln(100 / 0.98) = 42.38 us; both hold from the same check on
    stop = stop_after(10 + 7 * math.log(100))
    assert stop == stop_after(10 + 7 * math.log(100 / 0.98))
    data, log = run(tmp_path, "stopped", approach(7))
    assert stop * 1e-6 < data["time"][-1] < (stop + 0.1) * 1e-6, log
    settle, hold = benches.settled_run("stopped", data, FINAL)
    assert settle == pytest.approx(7e-6 * math.log(100), abs=5e-9)
    assert hold.held and hold.peak < 1

    full, _ = run(tmp_path, "full", approach(7), final=None)
    assert full["time"][-1] == pytest.approx(design.STARTUP_STOP_S)
    first = next(check for check in whole.settle_checks() if benches.hold_at(full, FINAL, check).held)
    assert first == pytest.approx(stop * 1e-6)
    assert measure.settle_time(full["time"], full["vprobe"], design.RAMP_S, final=FINAL) == pytest.approx(settle, abs=5e-9)


def test_slower_approach_stops_later(tmp_path):
    # in the band from 10 + 9 ln 100 = 51.45 us, 9.2 us after the faster one
    stop = stop_after(10 + 9 * math.log(100))
    assert stop - stop_after(10 + 7 * math.log(100)) == 9
    data, _ = run(tmp_path, "slower", approach(9))
    assert stop * 1e-6 < data["time"][-1] < (stop + 0.1) * 1e-6
    assert benches.settled_run("slower", data, FINAL)[0] == pytest.approx(9e-6 * math.log(100), abs=5e-9)


def test_drift_inside_the_band_never_settles(tmp_path):
    # inside the band from the ramp's end on, but the error grows toward 0.8 % at 100 us
    data, _ = run(tmp_path, "drift", f"(time<10u)*{RAMP} + (time>=10u)*0.5*(1+0.008*(time-10u)/90u)")
    assert data["time"][-1] == pytest.approx(design.STARTUP_STOP_S)
    with pytest.raises(measure.MeasurementError, match="had not held"):
        benches.settled_run("drift", data, FINAL)


def test_final_value_off_the_waveform_never_settles(tmp_path):
    # settles on 0.5 V, judged against 0.51 V: outside the band of 5.1 mV
    data, _ = run(tmp_path, "offset", approach(7), final=0.51)
    assert data["time"][-1] == pytest.approx(design.STARTUP_STOP_S)
    with pytest.raises(measure.MeasurementError):
        benches.settled_run("offset", data, 0.51)


def test_run_cut_before_the_rule_holds_fails(tmp_path):
    data, _ = run(tmp_path, "cut", approach(7), final=None)
    early = {key: values[data["time"] <= 45.02e-6] for key, values in data.items()}
    with pytest.raises(spice.SimulationError, match="stopped at 45 us"):
        benches.settled_run("cut", early, FINAL)
    with pytest.raises(spice.SimulationError, match="before its first check"):
        benches.settled_run("cut", {key: values[data["time"] <= 29e-6] for key, values in data.items()}, FINAL)


def test_garbled_waveform_fails(tmp_path):
    data, _ = run(tmp_path, "garbled", approach(7))
    data["vprobe"][len(data["vprobe"]) // 2] = np.nan
    with pytest.raises(measure.MeasurementError):
        benches.settled_run("garbled", data, FINAL)
