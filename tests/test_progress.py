from pathlib import Path

import pytest

from cacrel import spice, whole

CASES = Path(__file__).parent / "cases"


def deck(control):
    return (CASES / "progress_rc.sp").read_text() + "\n".join([".control", *control, ".endc"])


def test_progress_line_is_read():
    assert spice.progress_mark("progress 1.5E-06 3e-06\n") == pytest.approx((1.5e-6, 3e-6))
    assert spice.progress_mark("No. of Data Rows : 7038") is None
    assert spice.progress_mark("") is None


@pytest.mark.parametrize("line", ["progress 1.5E-06", "progress abc 3e-06", "progress 4e-06 3e-06",
                                  "progress -1e-06 3e-06", "progress 1e-06 3e-06 5"])
def test_garbled_progress_line_fails(line):
    with pytest.raises(spice.SimulationError):
        spice.progress_mark(line)


def test_progress_stops_are_evenly_spaced():
    stops = spice.progress_stops(4e-6, 4)
    assert stops == ["stop when time = 1e-06", "stop when time = 2e-06", "stop when time = 3e-06"]
    assert spice.progress_lines(4e-6, 4).count("resume") == 3
    assert spice.progress_stops(4e-6, 1) == []


def test_run_reports_progress_as_it_goes(tmp_path, capsys):
    control = [*spice.progress_stops(4e-6, 4), "tran 1n 4u", *spice.progress_lines(4e-6, 4),
               "meas tran out_end find v(out) at=3.9u"]
    log = spice.run_in(tmp_path, "rc", deck(control), progress=True)
    reports = [line for line in capsys.readouterr().err.splitlines() if line.startswith("rc:")]
    assert reports == ["rc: 1.0 of 4.0 us", "rc: 2.0 of 4.0 us", "rc: 3.0 of 4.0 us"]
    # the transient ran to its end after the last resume
    assert "out_end" in spice.measures(log)


def test_garbled_progress_from_a_run_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run_in(tmp_path, "rc", deck(["tran 1n 1u", 'echo "progress 2e-06 1e-06"']), progress=True)


def test_reference_edges_of_a_window():
    # rising mid-level crossings of the 10 MHz reference: 50.5 ns and every 100 ns after
    assert whole.reference_edges(0, 300e-9) == pytest.approx([50.5e-9, 150.5e-9, 250.5e-9])
    assert whole.reference_edges(100e-9, 251e-9) == pytest.approx([150.5e-9, 250.5e-9])
    assert whole.reference_edges(151e-9, 250e-9) == []
