import subprocess
from fractions import Fraction

import pytest

from cacrel.measure import CounterResult, counter_window
from conftest import ROOT, icarus_image



@pytest.fixture(scope="module")
def window_bench(tmp_path_factory):
    image = tmp_path_factory.mktemp("rtl") / "counter_window_tb.vvp"
    return icarus_image(image, [ROOT / "rtl/counter.sv", ROOT / "tests/counter_window_tb.sv"])


def run_window(image, period_ps, phase_ps, dmax):
    output = subprocess.run(
        ["vvp", "-n", str(image), f"+period={period_ps}", f"+phase={phase_ps}", f"+dmax={dmax}"],
        check=True, capture_output=True, text=True,
    ).stdout
    line = next(line for line in output.splitlines() if line.startswith("n_count ="))
    fields = line.split()
    return CounterResult(int(fields[2]), int(fields[5]), fields[8] == "1")


# Probe periods in ps, from 20 MHz down to 100 kHz, and phases on and off the reference grid
@pytest.mark.parametrize("period_ps", [50_000, 66_667, 99_999, 100_000, 123_457, 1_000_000, 1_234_567, 10_000_000])
@pytest.mark.parametrize("phase_eighths", [0, 3, 7])
def test_rtl_matches_emulation(window_bench, period_ps, phase_eighths):
    phase_ps = period_ps * phase_eighths // 8
    rtl = run_window(window_bench, period_ps, phase_ps, 256)
    model = counter_window(Fraction(10**12, period_ps), Fraction(phase_ps, period_ps), 10e6, 256)
    assert rtl == model


@pytest.mark.parametrize("period_ps, dmax", [(10_000_000, 50), (0, 256), (50_000, 12), (1_000_000, 1)])
def test_rtl_matches_emulation_short_windows(window_bench, period_ps, dmax):
    rtl = run_window(window_bench, period_ps, 0, dmax)
    frequency = Fraction(10**12, period_ps) if period_ps else 0
    assert rtl == counter_window(frequency, 0, 10e6, dmax)
