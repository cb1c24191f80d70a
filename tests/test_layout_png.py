"""scripts/layout_png.py: picture size and turning on a small layout of known size; bad inputs fail."""
import subprocess
import sys

import klayout.db as db

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "layout_png.py"


def gds(path, width, height):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("BLOCK")
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width, height))
    layout.write(str(path))
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


def test_wide_cell_keeps_its_aspect(tmp_path):
    out = tmp_path / "wide.png"
    result = run(gds(tmp_path / "wide.gds", 40.0, 20.0), out, "--size", "400")
    assert result.returncode == 0, result.stderr
    assert png_size(out) == (400, 200)
    assert "turned" not in result.stdout


def test_tall_cell_is_turned(tmp_path):
    out = tmp_path / "tall.png"
    result = run(gds(tmp_path / "tall.gds", 10.0, 200.0), out, "--size", "400")
    assert result.returncode == 0, result.stderr
    assert "turned 90 degrees" in result.stdout
    assert png_size(out) == (400, 120)  # 10/200 of 400 px is below the 120 px floor


def test_window_sets_the_aspect(tmp_path):
    out = tmp_path / "part.png"
    result = run(gds(tmp_path / "tall.gds", 10.0, 200.0), out, "--size", "200", "--window=0,0,10,30")
    assert result.returncode == 0, result.stderr
    assert png_size(out) == (200, 600)


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "none.gds", tmp_path / "none.png")
    assert result.returncode != 0
    assert "no GDS" in result.stderr
    assert not (tmp_path / "none.png").exists()


def test_garbled_window_fails(tmp_path):
    for window in ("1,2,3", "a,b,c,d", "5,0,1,10"):
        result = run(gds(tmp_path / "b.gds", 10.0, 10.0), tmp_path / "b.png", f"--window={window}")
        assert result.returncode != 0, window
        assert "--window" in result.stderr
