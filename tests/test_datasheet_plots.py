"""scripts/datasheet_plots.py: small pictures from a made-up run and record; bad inputs fail."""

import json
import subprocess
import sys

import pytest

from cacrel import linearity
from conftest import ROOT

SCRIPT = ROOT / "scripts" / "datasheet_plots.py"
RUN = ROOT / "tests" / "cases" / "datasheet_run"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_figures  # noqa: E402

PICTURES = ("datasheet_error.png", "datasheet_normalization.png", "datasheet_frequency.png")
SMALL = 100 * 1024


def plots(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


@pytest.fixture
def figures(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(datasheet_figures.collect(RUN, "made-up run")))
    return path


@pytest.fixture
def record(tmp_path):
    points = [linearity.Point(corner, vdda, temp, 1e6, 10, 250, max(0, round((temp + 20) * 16 / 7)),
                              max(0, round((temp + 20) * 16 / 7)), 0.1)
              for corner in ("typical", "slow_cold", "fast_hot") for vdda in (1.08, 1.2, 1.32)
              for temp in (-20.0, 0.0, 30.0, 85.0)]
    path = tmp_path / "linearity.csv"
    linearity.write_record(path, points, ["command: made-up, commit abc"])
    return path


def test_small_pictures(tmp_path, figures, record):
    done = plots("--figures", figures, "--linearity", record, "--out", tmp_path)
    assert done.returncode == 0, done.stderr
    for name in (*PICTURES, "linearity.png"):
        data = (tmp_path / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert len(data) < SMALL


def test_record_missing_a_curve_fails(tmp_path, figures):
    record = json.loads(figures.read_text())
    del record["corners"]["slow_cold"]["accuracy"]["exact_error_p43C"]
    figures.write_text(json.dumps(record))
    done = plots("--figures", figures, "--out", tmp_path)
    assert done.returncode == 1 and "exact_error_p43C" in done.stderr
    assert not any((tmp_path / name).exists() for name in PICTURES)


@pytest.mark.parametrize("text", ["", "{", '{"run": "made-up"}'])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "figures.json"
    path.write_text(text)
    assert plots("--figures", path, "--out", tmp_path).returncode == 1


def test_missing_inputs_fail(tmp_path, record):
    assert plots("--figures", tmp_path / "none.json", "--out", tmp_path).returncode == 1
    assert plots("--linearity", tmp_path / "none.csv", "--out", tmp_path).returncode == 1
    assert plots("--out", tmp_path).returncode != 0
    record.write_text(record.read_text().replace("# command: made-up, commit abc\n", ""))
    assert plots("--linearity", record, "--out", tmp_path).returncode == 1
