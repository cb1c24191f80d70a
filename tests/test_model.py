import json
import math
import re

import numpy as np
import pytest

from cacrel import model, trim
from conftest import ROOT, icarus_image, run_image

PLAIN = ROOT / "tests" / "cases" / "model_params_plain.svh"

KNOWN = model.Probe(a=4.3, b=2221.0, c=3.0, d=-0.001, s0=10.0, s1=-800.0, s2=-0.004, kappa=-4.0, v0=0.63)
TEMPS = (-20.0, 0.0, 15.0, 30.0, 45.0, 60.0, 85.0)
LEVELS = (0.57, 0.60, 0.63, 0.66, 0.69)


def grid(probe=KNOWN):
    temps, levels = np.meshgrid(TEMPS, LEVELS, indexing="ij")
    temps, levels = temps.ravel(), levels.ravel()
    return temps, levels, probe.frequency(temps, levels)


def plain_model(lambda_per_k=0.0, lambda2_per_k2=0.0, rho_per_v=0.0):
    gains = tuple((0.43 + 0.0039 * k) / 0.39 for k in range(model.SETTINGS))
    regulator = model.Regulator(0.39, gains, lambda_per_k, lambda2_per_k2, rho_per_v)
    return model.Model(regulator, model.Probe(21.2408, 2221.0, 0, 0, 6.0, 0, 0, 0, 0.63), "plain set of the tests")


# Equations

def test_known_probe_runs_near_its_range():
    # about 1 MHz at 30 C and the trim point, rising about 10 times to 85 C
    f30 = KNOWN.frequency(30.0, 0.63)
    assert 0.3e6 < f30 < 3e6
    assert 3 < KNOWN.frequency(85.0, 0.63) / f30 < 30


def test_plain_set_gives_its_trim_point():
    fitted = plain_model()
    assert fitted.regulator.vprobe((1, 19), 30.0, 1.2) == pytest.approx(0.6289)
    assert fitted.frequency((1, 19), 30.0, 1.2) == pytest.approx(1.0967e6, rel=1e-4)
    assert fitted.trimmed_setting(1.2) == (1, 19)
    assert fitted.trimmed_setting(1.2, f_target=1.115e6) == (1, 20)


def test_regulator_drift_and_line():
    fitted = plain_model(lambda_per_k=1e-4, lambda2_per_k2=2e-6, rho_per_v=0.01)
    base = fitted.regulator.vprobe((1, 19), 30.0, 1.2)
    assert fitted.regulator.vprobe((1, 19), 80.0, 1.2) == pytest.approx(base * (1 + 0.005 + 0.005))
    assert fitted.regulator.vprobe((1, 19), 30.0, 1.32) == pytest.approx(base * 1.0012)
    assert fitted.regulator.vprobe((1, 19), -20.0, 1.08) == pytest.approx(base * (1 - 0.005 + 0.005 - 0.0012))


def test_setting_index_is_range_then_code():
    assert model.setting_index((0, 0)) == 0
    assert model.setting_index((1, 19)) == 51
    assert model.setting_index((3, 31)) == 127
    with pytest.raises(ValueError):
        model.setting_index((4, 0))


# Fit

def test_fit_recovers_known_parameters():
    temps, levels, frequencies = grid()
    fitted, residual = model.fit_probe(temps, levels, frequencies, KNOWN.v0)
    assert np.max(np.abs(residual)) < 1e-9
    for name in model.PROBE_NAMES:
        assert getattr(fitted, name) == pytest.approx(getattr(KNOWN, name), rel=1e-4), name
    # between the grid's points too
    assert fitted.frequency(22.5, 0.615) == pytest.approx(KNOWN.frequency(22.5, 0.615), rel=1e-9)


def test_fit_about_another_v0_gives_the_same_frequencies():
    temps, levels, frequencies = grid()
    fitted, _ = model.fit_probe(temps, levels, frequencies, 0.6)
    assert fitted.v0 == 0.6
    assert fitted.frequency(72.5, 0.68) == pytest.approx(KNOWN.frequency(72.5, 0.68), rel=1e-9)


def test_fit_residual_shows_a_bent_point():
    temps, levels, frequencies = grid()
    frequencies = frequencies.copy()
    frequencies[17] *= 1.05
    _, residual = model.fit_probe(temps, levels, frequencies, KNOWN.v0)
    assert int(np.argmax(np.abs(residual))) == 17
    assert 0.01 < abs(residual[17]) < 0.05


@pytest.mark.parametrize("points", [
    (TEMPS, (0.63,) * 7, (1e6,) * 7),                 # one level of vprobe
    ((30.0,) * 5 + (40.0,) * 5, LEVELS * 2, (1e6,) * 10),  # two temperatures
])
def test_fit_with_too_few_points_fails(points):
    with pytest.raises(model.ModelError):
        model.fit_probe(*points, 0.63)


def test_fit_with_a_bad_frequency_fails():
    temps, levels, frequencies = grid()
    frequencies = frequencies.copy()
    frequencies[3] = 0.0
    with pytest.raises(model.ModelError):
        model.fit_probe(temps, levels, frequencies, KNOWN.v0)
    frequencies[3] = math.nan
    with pytest.raises(model.ModelError):
        model.fit_probe(temps, levels, frequencies, KNOWN.v0)


def test_drift_fit_recovers_lambda_and_rho():
    temps = np.repeat(TEMPS, 3)
    supplies = np.tile((1.08, 1.2, 1.32), len(TEMPS))
    vprobes = 0.63 * (1 + 2e-5 * (temps - 30) + 7e-7 * (temps - 30) ** 2 - 0.004 * (supplies - 1.2))
    lambda_per_k, lambda2_per_k2, rho_per_v, residual = model.fit_drift(temps, supplies, vprobes, 0.63)
    assert lambda_per_k == pytest.approx(2e-5, rel=1e-6)
    assert lambda2_per_k2 == pytest.approx(7e-7, rel=1e-6)
    assert rho_per_v == pytest.approx(-0.004, rel=1e-6)
    assert residual < 1e-12


def test_drift_fit_needs_three_temperatures():
    with pytest.raises(model.ModelError):
        model.fit_drift((-20.0, -20.0, 85.0, 85.0), (1.08, 1.32, 1.08, 1.32), (0.63, 0.631, 0.632, 0.633), 0.63)


def test_regulator_fit_needs_every_setting():
    by_setting = {s: 0.43 + 0.0039 * model.setting_index(s) for s in trim.all_settings()}
    drift = ((-20.0, 85.0, 30.0, 30.0), (1.08, 1.32, 1.2, 1.32), (0.629, 0.6295, 0.6289, 0.6291))
    regulator, _ = model.fit_regulator(0.39, by_setting, *drift, (1, 19))
    assert regulator.gains[51] == pytest.approx(0.6289 / 0.39)
    del by_setting[(2, 7)]
    with pytest.raises(model.ModelError):
        model.fit_regulator(0.39, by_setting, *drift, (1, 19))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_either_order(order):
    items = [("cold", -0.021), ("hot", 0.012), ("trim", 0.0004)]
    assert model.worst(dict(items[::order])) == ("cold", -0.021)


def test_worst_of_nothing_fails():
    with pytest.raises(model.ModelError):
        model.worst({})


# Parameter files

def fitted_model():
    temps, levels, frequencies = grid()
    probe, _ = model.fit_probe(temps, levels, frequencies, KNOWN.v0)
    gains = tuple(1.1 + 0.01 * k + 1e-7 * k * k for k in range(model.SETTINGS))
    return model.Model(model.Regulator(0.39, gains, 1.7e-5, 8e-7, -0.0031), probe, "bench model_params at typical tt 1.20 V")


def test_parameter_files_round_trip(tmp_path):
    written = fitted_model()
    model.write_params(written, tmp_path / "params.svh", tmp_path / "model.json")
    read = model.read_params(tmp_path / "model.json")
    assert read == written
    text = (tmp_path / "params.svh").read_text()
    assert text.startswith("// Generated by cacrel/model.py (make model-params)")
    assert f"localparam real MODEL_B = {written.probe.b!r};" in text
    assert "7'd127: model_ladder_gain" in text


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_params(tmp_path / "model_typical.json")


@pytest.mark.parametrize("garble", ["truncate", "drop_gain", "string", "extra", "nan"])
def test_garbled_parameter_file_fails(tmp_path, garble):
    path = tmp_path / "model.json"
    model.write_params(fitted_model(), tmp_path / "params.svh", path)
    text = path.read_text()
    record = json.loads(text)
    if garble == "truncate":
        path.write_text(text[: len(text) // 2])
    else:
        if garble == "drop_gain":
            record["ladder_gain"].pop()
        elif garble == "string":
            record["kappa"] = "-4.0"
        elif garble == "extra":
            record["mu"] = 1.0
        else:
            record["b"] = math.nan
        path.write_text(json.dumps(record))
    with pytest.raises(model.ModelError):
        model.read_params(path)


def test_parameter_that_is_not_finite_is_not_written(tmp_path):
    broken = fitted_model()
    broken = model.Model(model.Regulator(0.39, broken.regulator.gains, math.inf, 0.0, 0.0), broken.probe, broken.run)
    with pytest.raises(model.ModelError):
        model.write_params(broken, tmp_path / "params.svh")


# Icarus

def test_icarus_plain_set_runs_at_its_trim_point(tmp_path):
    points = [model.Point(30.0, 1.2, (1, 19)), model.Point(85.0, 1.32, (1, 19)), model.Point(-20.0, 1.08, (0, 0))]
    found = model.simulate(PLAIN, points, tmp_path)
    frequency, vprobe = found[points[0]]
    assert vprobe == pytest.approx(0.6289, abs=1e-9)
    assert frequency == pytest.approx(1.0967e6, rel=1e-4)
    # ln f = a - b/T: 85 C against 30 C
    expected = math.exp(2221.0 * (1 / 303.15 - 1 / 358.15))
    assert found[points[1]][0] / frequency == pytest.approx(expected, rel=1e-7)
    python = plain_model()
    for point in points:
        assert found[point][0] == pytest.approx(python.frequency(point.setting, point.temp, point.vdda), rel=1e-7)


def test_icarus_runs_the_written_parameters(tmp_path):
    written = fitted_model()
    model.write_params(written, tmp_path / "params.svh")
    points = [model.Point(t, v, s) for t, v, s in ((-20.0, 1.08, (0, 3)), (52.5, 1.2, (2, 17)), (85.0, 1.32, (3, 30)))]
    found = model.simulate(tmp_path / "params.svh", points, tmp_path)
    for point in points:
        assert found[point][0] == pytest.approx(written.frequency(point.setting, point.temp, point.vdda), rel=1e-7)
        assert found[point][1] == pytest.approx(written.regulator.vprobe(point.setting, point.temp, point.vdda), rel=1e-12)


def test_icarus_without_a_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.simulate(tmp_path / "params_nokit.svh", [model.Point(30.0, 1.2, (1, 19))], tmp_path)


def test_icarus_log_with_a_missing_point_fails():
    text = "model_point 0 frequency 1.0e6 vprobe 0.63\nmodel_points done\n"
    assert model.parse_icarus(text, 1) == {0: (1.0e6, 0.63)}
    with pytest.raises(model.ModelError):
        model.parse_icarus(text, 2)


@pytest.mark.parametrize("text", [
    "model_point 0 frequency 1.0e6 vprobe 0.63\n",                                # no done line
    "model_point 0 frequency x vprobe 0.63\nmodel_points done\n",                 # garbled number
    "model_point 0 frequency 1.0e6\nmodel_points done\n",                         # short line
    "model_point 0 frequency -1.0e6 vprobe 0.63\nmodel_points done\n",            # negative frequency
])
def test_garbled_icarus_log_fails(text):
    with pytest.raises(model.ModelError):
        model.parse_icarus(text, 1)


def test_icarus_model_enabled_from_time_zero_runs(tmp_path):
    # enable tied high before the frequency is first evaluated
    bench = tmp_path / "enabled.sv"
    bench.write_text("""`timescale 1ns / 1fs
module enabled;
  real temperature = 30.0, vdda = 1.2, vprobe, frequency;
  logic clock;
  int edges = 0;
  probe_model dut (.enable(1'b1), .temperature_c(temperature), .vdda_v(vdda), .range_sel(2'd1), .trim(5'd19),
                   .probe_clk(clock), .vprobe_v(vprobe), .frequency_hz(frequency));
  always @(posedge clock) edges++;
  initial begin
    #10000 $display("edges %0d", edges);
    $finish;
  end
endmodule
""")
    image = tmp_path / "enabled.vvp"
    shown = run_image(icarus_image(image, [ROOT / "model" / "probe_model.sv", bench],
                                   [f'-DPROBE_MODEL_PARAMS="{PLAIN.resolve()}"']))
    # 1.0967 MHz for 10 us: 10 or 11 rising edges
    assert re.search(r"(?m)^edges 1[01]$", shown), shown
