import json
import math
import re

import numpy as np
import pytest

from cacrel import design
from cacrel.convert import TEMPERATURES
from cacrel.master import (
    MasterCurve, fit_master_curve, fit_ratios, read_master_curve, reset_calibration, write_master_curve,
)
from conftest import ROOT, icarus_image, run_image


POINTS = np.arange(-20.0, 86.0, 5.0)


def test_exponential_is_recovered():
    frequencies = 1e6 * np.exp(0.035 * (POINTS - 30))
    ratios = fit_ratios(POINTS, frequencies)
    assert ratios == pytest.approx([math.exp(0.035 * (t - 30)) for t in TEMPERATURES], rel=1e-9)
    assert ratios[0] < 1 < ratios[15]


def test_quadratic_log_is_recovered_and_quantized():
    frequencies = 3e5 * np.exp(0.04 * (POINTS - 30) - 1e-4 * (POINTS - 30) ** 2)
    curve = fit_master_curve(POINTS, frequencies, "typical", 0.55)
    expected = [round(4096 * math.exp(0.04 * (t - 30) - 1e-4 * (t - 30) ** 2)) for t in TEMPERATURES]
    assert list(curve.values) == expected


def test_fit_needs_the_whole_range():
    inside = np.arange(-10.0, 86.0, 5.0)
    with pytest.raises(ValueError):
        fit_ratios(inside, np.exp(0.03 * inside))
    with pytest.raises(ValueError):
        fit_ratios(POINTS[:3], np.ones(3))
    with pytest.raises(ValueError):
        fit_ratios(POINTS, -np.ones_like(POINTS))


def test_falling_or_oversized_curve_fails():
    with pytest.raises(ValueError):
        fit_master_curve(POINTS, np.exp(-0.03 * POINTS), "typical", 0.55)
    with pytest.raises(ValueError):
        fit_master_curve(POINTS, np.exp(0.06 * (POINTS - 30)), "typical", 0.55)


def test_files_round_trip(tmp_path):
    curve = fit_master_curve(POINTS, 1e6 * np.exp(0.03 * (POINTS - 30)), "tt-30C-run-7", 0.55)
    svh, data = tmp_path / "master_curve.svh", tmp_path / "master_curve.json"
    write_master_curve(curve, svh, data)
    assert read_master_curve(data) == curve

    text = svh.read_text()
    assert "tt-30C-run-7" in text
    words = [int(word, 16) for word in re.findall(r"16'h([0-9A-F]{4})", text)]
    assert words == list(reversed(curve.values))


def test_svh_compiles_with_entries_in_place(tmp_path):
    curve = fit_master_curve(POINTS, 1e6 * np.exp(0.03 * (POINTS - 30)), "typical", 0.55)
    write_master_curve(curve, tmp_path / "master_curve.svh", tmp_path / "master_curve.json")
    bench = tmp_path / "table_tb.sv"
    bench.write_text(
        "`timescale 1ns / 1ps\n"
        "module table_tb;\n"
        '`include "master_curve.svh"\n'
        "initial begin\n"
        "  for (int k = 0; k < 16; k++) $display(\"%0d\", MASTER_CURVE[16 * k +: 16]);\n"
        "  $display(\"%0d %0d %0d %0d\", N30_RESET, D30_RESET, $bits(N30_RESET), $bits(D30_RESET));\n"
        "end\n"
        "endmodule\n"
    )
    image = tmp_path / "table_tb.vvp"
    output = run_image(icarus_image(image, [bench], ["-I", str(tmp_path)]))
    lines = output.splitlines()
    assert [int(line) for line in lines[:16]] == list(curve.values)
    calibration = reset_calibration()
    assert [int(field) for field in lines[16].split()] == [calibration.n_count, calibration.d_count, 13, 12]


def test_reset_calibration_is_eight_windows_at_the_target():
    calibration = reset_calibration()
    # Eight windows of dmax reference cycles, each a little shorter than dmax
    assert 7 * design.DMAX < calibration.d_count <= 8 * design.DMAX
    assert calibration.n_count * design.F_REF / calibration.d_count == pytest.approx(design.F_TARGET, rel=0.01)


def test_committed_header_matches_the_committed_curve(tmp_path):
    write_master_curve(read_master_curve(ROOT / "data/master_curve.json"), tmp_path / "c.svh", tmp_path / "c.json")
    assert (tmp_path / "c.svh").read_text() == (ROOT / "rtl/master_curve.svh").read_text()
    assert (tmp_path / "c.json").read_text() == (ROOT / "data/master_curve.json").read_text()
    calibration = reset_calibration()
    text = (ROOT / "rtl/master_curve.svh").read_text()
    assert f"N30_RESET = 13'd{calibration.n_count};" in text and f"D30_RESET = 12'd{calibration.d_count};" in text


def test_bad_records_fail(tmp_path):
    good = fit_master_curve(POINTS, 1e6 * np.exp(0.03 * (POINTS - 30)), "typical", 0.55)
    path = tmp_path / "curve.json"
    write_master_curve(good, tmp_path / "curve.svh", path)
    record = json.loads(path.read_text())

    with pytest.raises(OSError):
        read_master_curve(tmp_path / "missing.json")
    path.write_text(path.read_text()[:-20])
    with pytest.raises(ValueError):
        read_master_curve(path)
    for change in ({"values": record["values"][::-1]}, {"values": record["values"][:15]},
                   {"values": [str(v) for v in record["values"]]}, {"format": "Q8.8"}, {"run": "a\nb"},
                   {"vprobe_trim_v": "0.5"}, {"vprobe_trim_v": 5.0}):
        path.write_text(json.dumps({**record, **change}))
        with pytest.raises(ValueError):
            read_master_curve(path)
    with pytest.raises(ValueError):
        write_master_curve(MasterCurve("two\nlines", good.values, 0.55), tmp_path / "x.svh", tmp_path / "x.json")


def test_command_line(tmp_path):
    from cacrel.master import main

    points = tmp_path / "points.csv"
    points.write_text("temperature_c,frequency_hz\n" + "".join(f"{t},{1e6 * math.exp(0.03 * (t - 30))}\n" for t in POINTS))
    main([str(points), "--run", "typical-sweep", "--vprobe", "0.5", "--svh", str(tmp_path / "c.svh"), "--json", str(tmp_path / "c.json")])
    curve = read_master_curve(tmp_path / "c.json")
    assert curve.run == "typical-sweep" and curve.values[7] < 4096 < curve.values[8]

    points.write_text("temperature_c,frequency_hz\n-20,1e5,7\n")
    with pytest.raises(ValueError):
        main([str(points), "--run", "x", "--vprobe", "0.5", "--svh", str(tmp_path / "d.svh"), "--json", str(tmp_path / "d.json")])
