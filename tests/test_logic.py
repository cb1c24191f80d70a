import math
import re
from pathlib import Path

import pytest

from cacrel import convert, logic, master, spice

ROOT = Path(__file__).resolve().parent.parent
CURVE = master.read_master_curve(ROOT / "data" / "master_curve.json").values
CALIBRATION = (225, 2040)
CURVE_PARAMETERS = ROOT / "tests" / "cases" / "model_params_curve.svh"
PLAIN_PARAMETERS = ROOT / "tests" / "cases" / "model_params_plain.svh"


def window_line(mode="normal", probe=1, temp=30.0, vdda=1.2, frequency=1.098e6, dmax=256, n=28, d=255, code=114,
                valid=1, error=0, unknown=0, latency=297):
    return (f"window mode={mode} probe={probe} temp_c={temp:.3f} vdda_v={vdda:.3f} frequency_hz={frequency:.9e} "
            f"dmax={dmax} n={n} d={d} code={code} valid_cycles={valid} error_cycles={error} "
            f"unknown_cycles={unknown} latency={latency}")


def judged(*lines, cases=("curve_write_read",), finish=False):
    judge = logic.Judge(CURVE, CALIBRATION, cases)
    judge.feed_text("\n".join(lines))
    if finish:
        judge.finish()
    return judge


def messages(judge):
    return [message for _, message in judge.findings]


# Parser

def test_parse_window_line():
    line = logic.parse_line(window_line())
    assert line.kind == "window"
    assert (line["mode"], line["n"], line["d"], line["code"]) == ("normal", 28, 255, 114)
    assert line["frequency_hz"] == pytest.approx(1.098e6)
    assert line["latency"] == 297


def test_parse_other_lines():
    assert logic.parse_line("case name=sweep").values == {"name": "sweep"}
    assert logic.parse_line("read addr=17 data=1982").values == {"addr": 17, "data": 1982}
    assert logic.parse_line("trim setting=127 frequency_hz=2.5e6").values == {"setting": 127, "frequency_hz": 2.5e6}
    assert logic.parse_line("done").values == {}
    bits = "0" * 49 + "x1"
    assert logic.parse_line(f"sample phase=running bits={bits}")["bits"] == bits


@pytest.mark.parametrize("text", [
    "windo mode=normal",
    window_line().replace(" latency=297", ""),
    window_line() + " extra=1",
    window_line().replace("code=114", "cod=114"),
    window_line().replace("code=114", "code=x"),
    window_line().replace("code=114", "code=256"),
    window_line().replace("n=28", "n=8192"),
    window_line().replace("n=28", "n=2.5"),
    window_line(mode="normalish"),
    window_line().replace("frequency_hz=1.098000000e+06", "frequency_hz=nan"),
    window_line().replace("probe=1", "probe=2"),
    "read addr=32 data=0",
    "write addr=3 data=65536",
    "sample phase=running bits=0101",
    "sample phase=running bits=" + "0" * 50 + "2",
    "case name=Sweep",
    "done now",
])
def test_parse_rejects_garbled_lines(text):
    with pytest.raises(logic.LineError):
        logic.parse_line(text)


def test_garbled_line_fails_the_run():
    judge = judged("case name=curve_write_read", window_line().replace("code=114", "code=x"))
    assert len(judge.findings) == 1
    assert "line 2" in judge.findings[0][1]


def test_missing_done_fails_the_run():
    lines = ["case name=ratio_below_table", "write addr=16 data=4000",
             window_line(code=0, valid=1), "done"]
    assert not judged(*lines, cases=("ratio_below_table",), finish=True).findings
    judge = judged(*lines[:-1], cases=("ratio_below_table",), finish=True)
    assert ("end", "no done line: the run stopped early") in judge.findings


def test_missing_case_fails_the_run():
    lines = ["case name=ratio_below_table", "write addr=16 data=4000", window_line(code=0), "done"]
    judge = judged(*lines, cases=("ratio_below_table", "empty_window"), finish=True)
    assert judge.findings == [("empty_window", "case missing")]


def test_case_without_its_window_fails():
    judge = judged("case name=ratio_below_table", "write addr=16 data=4000", "done",
                   cases=("ratio_below_table",), finish=True)
    assert judge.findings == [("ratio_below_table", "no ratio below L[0]")]


def sweep_lines(skip=None):
    # N/D at the model's frequency and a code that reads the model's temperature: the arithmetic
    # gives both, and the sweep's rules are what is tested
    lines = ["case name=sweep"]
    for vdda in logic.SWEEP_SUPPLIES:
        for temp in logic.SWEEP_TEMPERATURES:
            if (temp, vdda) == skip:
                continue
            ratio = math.exp(math.log(CURVE[0]) + (temp + 20) / 105 * math.log(CURVE[-1] / CURVE[0])) / 4096
            n = round(255 * 0.1098 * ratio)
            frequency = n / 255 * 1e7
            code = convert.convert(n, 255, *CALIBRATION, CURVE).code
            lines.append(window_line(temp=temp, vdda=vdda, frequency=frequency, n=n, d=255, code=code))
    return lines + ["done"]


def test_sweep_missing_a_point_fails():
    complete = judged(*sweep_lines(), cases=("sweep",), finish=True)
    assert not [m for m in messages(complete) if "no conversion" in m]
    judge = judged(*sweep_lines(skip=(85.0, 1.32)), cases=("sweep",), finish=True)
    assert ("sweep", "no conversion at 85 C, 1.32 V") in judge.findings


# Comparison with the arithmetic: N = 28, D = 255 against N30 = 225, D30 = 2040 gives
# r = 467984415 // 114750 = 4078, between L[7] = 3989 and L[8] = 4778, so code = 112 + 3637 // 1578 = 114

def test_matching_code_passes():
    assert not judged("case name=curve_write_read", window_line()).findings


@pytest.mark.parametrize("code", [113, 115])
def test_code_off_by_one_fails(code):
    judge = judged("case name=curve_write_read", window_line(code=code))
    assert len(judge.findings) == 1
    assert "code" in judge.findings[0][1]


@pytest.mark.parametrize("valid, error", [(0, 1), (0, 0), (1, 1), (2, 0)])
def test_wrong_valid_or_error_fails(valid, error):
    assert judged("case name=curve_write_read", window_line(valid=valid, error=error)).findings


def test_error_window_holds_the_code():
    good = window_line()
    stopped = dict(probe=0, n=0, d=0, valid=0, error=1)
    assert not judged("case name=curve_write_read", good, window_line(code=114, **stopped)).findings
    assert judged("case name=curve_write_read", good, window_line(code=0, **stopped)).findings
    # a stopped probe that still gives a valid pulse
    assert judged("case name=curve_write_read", good, window_line(code=114, **dict(stopped, valid=1, error=0))).findings


def test_equal_entries_must_give_error():
    write = f"write addr=5 data={CURVE[4]}"
    assert not judged("case name=curve_write_read", write, window_line(code=0, valid=0, error=1)).findings
    assert judged("case name=curve_write_read", write, window_line(code=114, valid=1, error=0)).findings


def test_counting_against_the_model_frequency():
    # N = 28 in D = 255 is 1.098 MHz; 1.2 MHz would give 30.6 edges
    assert judged("case name=curve_write_read", window_line(frequency=1.2e6)).findings


def test_register_reads_follow_writes_and_reset():
    judge = judged("case name=curve_write_read", "read addr=16 data=225", "write addr=16 data=57569",
                   "read addr=16 data=225", "write addr=18 data=65535", "read addr=18 data=0",
                   "read addr=2 data=%d" % CURVE[2], "reset", "read addr=16 data=225", "read addr=17 data=2040")
    assert not judge.findings
    assert judged("case name=curve_write_read", "write addr=17 data=63480", "read addr=17 data=63480").findings
    assert judged("case name=curve_write_read", "write addr=3 data=1", "reset", "read addr=3 data=1").findings


def calibration_lines(d, count=8, error_last=0):
    lines = ["case name=calibration_overflow", "calibrate level=1"]
    for k in range(count):
        error = error_last if k == count - 1 else 0
        lines.append(window_line(mode="calibrate", dmax=d + 10, n=round(d * 0.1098), d=d, code=0, valid=0,
                                 error=error, frequency=round(d * 0.1098) / d * 1e7, latency=-1))
    return lines + ["calibrate level=0"]


def test_calibration_sums_eight_windows():
    lines = calibration_lines(255)
    assert not judged(*lines, "read addr=16 data=224", "read addr=17 data=2040",
                      cases=("calibration_overflow",)).findings
    assert judged(*lines, "read addr=16 data=225", cases=("calibration_overflow",)).findings


def test_calibration_overflow_pulses_error_and_keeps_the_old_values():
    assert not judged(*calibration_lines(600, error_last=1), "read addr=17 data=2040",
                      cases=("calibration_overflow",)).findings
    assert judged(*calibration_lines(600, error_last=0), cases=("calibration_overflow",)).findings
    assert judged(*calibration_lines(600, error_last=1), "read addr=17 data=4800",
                  cases=("calibration_overflow",)).findings


def test_reset_in_window_must_stay_quiet():
    assert not judged("case name=curve_write_read", window_line(), "reset",
                      "quiet n=0 d=0 code=0 valid_cycles=0 error_cycles=0 unknown_cycles=0").findings
    assert judged("case name=curve_write_read", window_line(), "reset",
                  "quiet n=0 d=0 code=0 valid_cycles=0 error_cycles=1 unknown_cycles=0").findings
    assert judged("case name=curve_write_read", window_line(), "reset",
                  "quiet n=0 d=0 code=114 valid_cycles=0 error_cycles=0 unknown_cycles=0").findings


def test_temperature_outside_the_budget_fails():
    # code 114 reads 29.875 C
    assert not judged("case name=sweep", window_line(temp=27.4), cases=("sweep",)).findings
    assert judged("case name=sweep", window_line(temp=27.3), cases=("sweep",)).findings
    assert judged("case name=sweep", window_line(temp=32.4), cases=("sweep",)).findings


# Picks

def test_worst_error_picks_the_largest_magnitude_in_both_orders():
    first, second = (1.0, (30.0, 1.2)), (-2.0, (85.0, 1.32))
    assert logic.worst_error([first, second]) == second
    assert logic.worst_error([second, first]) == second
    with pytest.raises(ValueError):
        logic.worst_error([])


def test_nearest_setting_is_taken_in_ln_f():
    # 1.6 is nearer 1.0 than 0.5 in ln f, though not in f
    assert logic.nearest_setting({0: 0.5, 1: 1.6}, 1.0) == 1
    assert logic.nearest_setting({0: 1.6, 1: 0.5}, 1.0) == 0


def test_trim_rule_checks_the_choice():
    lines = ["case name=trim"] + [f"trim setting={s} frequency_hz={1e6 * math.exp(0.02 * (s - 60)):.9e}"
                                   for s in range(128)]
    best = round(60 + math.log(1.1) / 0.02)
    good = judged(*lines, f"trim_chosen setting={best} frequency_hz=1e6", "done", cases=("trim",), finish=True)
    assert not good.findings
    for wrong in (best - 1, best + 1):
        assert judged(*lines, f"trim_chosen setting={wrong} frequency_hz=1e6", "done",
                      cases=("trim",), finish=True).findings
    assert judged(*lines[:-1], f"trim_chosen setting={best} frequency_hz=1e6", "done",
                  cases=("trim",), finish=True).findings


@pytest.mark.parametrize("bits, count", [
    ("0" * 51, 0),
    ("0" * 41 + "x" + "0" * 9, 1),
    ("z" + "0" * 49 + "X", 2),
    ("x" * 51, 6),
])
def test_unknown_outputs_counts_each_output(bits, count):
    assert logic.unknown_outputs(bits) == count


# Whole bench on the typed model parameters

def test_missing_parameters_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        logic.compile_bench(tmp_path, "typical", tmp_path / "params_typical.svh")


def test_typed_curve_parameters_follow_the_master_curve():
    text = CURVE_PARAMETERS.read_text()
    value = {name: float(number) for name, number in re.findall(r"MODEL_(\w+) = ([-\d.e]+);", text)}

    def log_f(temp):
        kelvin = temp + 273.15
        return value["A"] - value["B"] / kelvin + value["C"] * math.log(kelvin) + value["D"] * kelvin

    assert log_f(30.0) == pytest.approx(math.log(1.1e6), abs=1e-3)
    for temp, entry in zip(convert.TEMPERATURES, CURVE):
        assert log_f(temp) - log_f(30.0) == pytest.approx(math.log(entry / 4096), abs=2e-3)


@pytest.fixture(scope="module")
def reference():
    return CURVE, logic.reset_calibration()


def test_reset_calibration_is_the_typical_one(reference):
    assert reference[1] == (218, 1982)


def test_whole_bench_passes_on_a_probe_that_follows_the_curve(tmp_path, reference):
    result = logic.run_set(tmp_path, "curve", CURVE_PARAMETERS, *reference)
    assert result.findings == []
    assert result.unknown == 0 and result.short_phases == []
    assert len(result.errors) == len(logic.SWEEP_TEMPERATURES) * len(logic.SWEEP_SUPPLIES)


def test_whole_bench_catches_a_probe_off_the_curve(tmp_path, reference):
    # ln f = a - b/T alone runs 0.235 of its 30 C frequency at -20 C, where the curve has 0.196,
    # so its cold end reads warm by up to 4.8 C
    result = logic.run_set(tmp_path, "plain", PLAIN_PARAMETERS, *reference)
    assert result.findings
    assert {case for _, case, _ in result.findings} == {"sweep"}
    error, (temp, _) = logic.worst_error(result.errors)
    assert error > logic.ERROR_BUDGET_C and temp == -20.0


def test_short_reset_test_withholds_the_figure():
    sample = "sample phase=running bits=" + "0" * 51
    lines = ["case name=conversion_after_reset"] + [sample] * 20 + [window_line(), "done"]
    judge = judged(*lines, cases=("conversion_after_reset",), finish=True)
    assert judge.reset_samples_short() == ["running"]
    assert ("conversion_after_reset", "20 reset-test samples, need two a cycle") in judge.findings
    judge = judged(*(lines[:1] + [sample] * 514 + lines[-2:]), cases=("conversion_after_reset",), finish=True)
    assert judge.reset_samples_short() == [] and not judge.findings


def test_bench_fails_when_a_parameter_file_is_missing(tmp_path, monkeypatch, capsys):
    files = {"typical": CURVE_PARAMETERS, "slow_cold": tmp_path / "none.svh", "fast_hot": CURVE_PARAMETERS}
    monkeypatch.setattr(logic, "parameter_file", files.get)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 1
    printed = capsys.readouterr()
    assert "failures = 1\n" in printed.out
    assert "unknown_outputs" not in printed.out
    assert "slow_cold/parameters" in printed.err
