"""scripts/datasheet_figures.py on a small made-up signoff run: known figures, and what must fail."""

import json
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "datasheet_figures.py"
RUN = ROOT / "tests" / "cases" / "datasheet_run"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_figures  # noqa: E402


@pytest.fixture
def run(tmp_path):
    return shutil.copytree(RUN, tmp_path / "cacrel")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def log(folder, bench, corner):
    return folder / "spec" / bench / corner / "command.log"


def test_known_figures():
    record = datasheet_figures.collect(RUN, "made-up run")
    assert (record["generator"], record["run"], record["verdict"]) == ("scripts/datasheet_figures.py", "made-up run", "OPEN")
    assert record["labels"][0] == "m20C" and record["labels"][-1] == "p85C" and len(record["labels"]) == 16
    typical, slow, fast = (record["corners"][name] for name in ("typical", "slow_cold", "fast_hot"))
    assert typical["accuracy"]["exact_error_p85C"] == pytest.approx(0.15)
    assert slow["accuracy"]["exact_error_m20C"] == pytest.approx(-0.5)
    assert slow["accuracy"]["exact_error_p1C"] == pytest.approx(-0.56)
    assert slow["accuracy"]["f_p29C_mhz"] == pytest.approx(1.07219)
    assert fast["probe_slope"]["trimmed_error_p85C"] == pytest.approx(-0.7)
    assert typical["probe_slope"]["f_p50C_khz"] == pytest.approx(2200.0)
    assert slow["probe_slope"]["normalized_error_m20C"] == pytest.approx(-3.63636)
    assert (slow["process"], slow["vdd"], slow["temp"]) == ("ss", 1.08, -20)
    assert typical["absent"] == {} and slow["absent"] == {}


def test_normalization_alone_absent_with_its_reason():
    fast = datasheet_figures.collect(RUN, "made-up run")["corners"]["fast_hot"]
    assert fast["absent"] == {"normalized_error": "the ring stopped at 78, 85 C"}
    assert not any(name.startswith("normalized") for name in fast["probe_slope"])


@pytest.mark.parametrize("bench, corner, line", [
    ("accuracy", "slow_cold", "f_p43C_mhz = "),
    ("accuracy", "typical", "exact_error_m20C = "),
    ("probe_slope", "fast_hot", "trimmed_error_p85C = "),
    ("probe_slope", "typical", "normalized_error_p22C = "),
])
def test_missing_figure_fails(run, bench, corner, line):
    path = log(run, bench, corner)
    path.write_text("".join(text for text in path.read_text().splitlines(True) if not text.startswith(line)))
    with pytest.raises(datasheet_figures.FigureError, match=line.split()[0]):
        datasheet_figures.collect(run, "made-up run")


@pytest.mark.parametrize("old, new", [
    ("exact_error_p1C = -0.56", "exact_error_p1C = -0.5.6"),
    ("exact_error_p1C = -0.56", "exact_error_p1C = nan"),
    ("exact_error_p1C = -0.56", "exact_error_p1C = "),
    ("exact_error_p1C = -0.56", "exact_error_p1C = -0.56\nexact_error_p1C = -0.55"),
    ("exact_error_p1C = -0.56", "exact-error_p1C = -0.56"),
])
def test_garbled_line_fails(run, old, new):
    edit(log(run, "accuracy", "slow_cold"), old, new)
    with pytest.raises(datasheet_figures.FigureError):
        datasheet_figures.collect(run, "made-up run")


def test_absent_normalization_without_a_reason_fails(run):
    edit(log(run, "probe_slope", "fast_hot"), "normalization alone: the ring stopped at 78, 85 C\n", "")
    with pytest.raises(datasheet_figures.FigureError, match="no reason"):
        datasheet_figures.collect(run, "made-up run")


def test_normalization_without_its_worst_figure_fails(run):
    edit(log(run, "probe_slope", "typical"), "normalized_error_abs_max_c = 4\n", "")
    with pytest.raises(datasheet_figures.FigureError, match="without"):
        datasheet_figures.collect(run, "made-up run")


@pytest.mark.parametrize("remove", ["report.json", "spec/accuracy/fast_hot", "spec/probe_slope/typical/command.log"])
def test_unfinished_run_fails(run, remove):
    path = run / remove
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    with pytest.raises(datasheet_figures.FigureError):
        datasheet_figures.collect(run, "made-up run")


def script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_script_writes_the_record(tmp_path):
    out = tmp_path / "figures.json"
    done = script(RUN, "made-up run of abc", "--out", out)
    assert done.returncode == 0, done.stderr
    record = json.loads(out.read_text())
    assert (record["run"], record["folder"]) == ("made-up run of abc", str(RUN))
    assert "fast_hot: normalized_error absent (the ring stopped at 78, 85 C)" in done.stdout


def test_script_fails_without_writing(run, tmp_path):
    edit(log(run, "accuracy", "typical"), "f_p85C_mhz", "f_p85C_ghz")
    out = tmp_path / "figures.json"
    done = script(run, "made-up run", "--out", out)
    assert done.returncode == 1 and "f_p85C_mhz" in done.stderr
    assert not out.exists()
    assert script(RUN, " ", "--out", out).returncode != 0
