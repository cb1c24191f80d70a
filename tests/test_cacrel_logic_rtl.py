import re

import pytest

from cacrel.convert import convert, sum_calibration
from cacrel.master import read_master_curve, reset_calibration
from cacrel.measure import CounterResult
from conftest import ROOT, icarus_image, run_image

MASTER = list(read_master_curve(ROOT / "data/master_curve.json").values)
RESET = reset_calibration()


def parse(output):
    """Reads by label and address, and windows as (calibrate, counter result, valid pulses, error pulses, code)."""
    reads, windows, rewritten = {}, [], []
    unknown = None
    ended = False
    for line in output.splitlines():
        if match := re.fullmatch(r"(reset|written|again|calibrated|overflowed) (\d+) (\d+)", line):
            reads.setdefault(match[1], {})[int(match[2])] = int(match[3])
        elif match := re.fullmatch(r"window ([01]) (\d+) (\d+) (\d+) (\d+) (\d+)", line):
            calibrate, n, d, valid, error, code = map(int, match.groups())
            windows.append((calibrate, CounterResult(n, d, d == 0), valid, error, code))
        elif match := re.fullmatch(r"rewritten (\d+) (\d+) (\d+) (\d+) (\d+) (\d+)", line):
            address, n, d, valid, error, code = map(int, match.groups())
            rewritten.append((address, CounterResult(n, d, d == 0), valid, error, code))
        elif match := re.fullmatch(r"unknown (\d+)", line):
            unknown = int(match[1])
        elif line == "end":
            ended = True
        elif line.strip() and not line.startswith("tests/cacrel_logic_tb.sv") and "$finish" not in line:
            raise ValueError(f"unparsed line {line!r}")
    if not ended or unknown is None:
        raise ValueError("the testbench did not finish")
    for label, values in reads.items():
        if sorted(values) != list(range(32)):
            raise ValueError(f"reads {label} do not cover the 32 addresses")
    return reads, windows, rewritten, unknown


@pytest.fixture(scope="module")
def bench_output(tmp_path_factory):
    image = tmp_path_factory.mktemp("logic") / "cacrel_logic_tb.vvp"
    sources = [ROOT / "rtl/counter.sv", ROOT / "rtl/convert.sv", ROOT / "rtl/cacrel_logic.sv",
               ROOT / "tests/cacrel_logic_tb.sv"]
    return run_image(icarus_image(image, sources, ["-I", str(ROOT / "rtl")]))


@pytest.fixture(scope="module")
def bench(bench_output):
    return parse(bench_output)


def reset_registers():
    return MASTER + [RESET.n_count, RESET.d_count] + [0] * 14


def test_reset_calibration_is_the_trim_target():
    # Eight windows at 1.1 MHz against 10 MHz at dmax 256
    assert RESET.n_count * 10e6 / RESET.d_count == pytest.approx(1.1e6, rel=0.01)
    assert 1800 < RESET.d_count < 2048


def test_reset_values(bench):
    reads, _, _, unknown = bench
    assert [reads["reset"][a] for a in range(32)] == reset_registers()
    assert [reads["again"][a] for a in range(32)] == reset_registers()
    assert unknown == 0


def test_write_and_read_back(bench):
    reads, _, _, _ = bench
    pattern = [0xA5C3 ^ (address * 0x1111 & 0xFFFF) for address in range(32)]
    expected = pattern[:16] + [pattern[16] & 0x1FFF, pattern[17] & 0xFFF] + [0] * 14
    assert [reads["written"][a] for a in range(32)] == expected


def blocks(windows):
    """Runs of windows with the same calibrate level, in order."""
    runs = []
    for window in windows:
        if not runs or runs[-1][0][0] != window[0]:
            runs.append([])
        runs[-1].append(window)
    return runs


def test_calibration_sum(bench):
    reads, windows, _, _ = bench
    first, converted, overflow, last = blocks(windows)

    results = [result for _, result, _, _, _ in first]
    calibration = sum_calibration(results)
    assert calibration is not None
    assert (reads["calibrated"][16], reads["calibrated"][17]) == (calibration.n_count, calibration.d_count)
    # The windows after the eighth good one differ, so taking them would change the sums
    assert sum(r.n_count for r in results) != calibration.n_count
    assert [reads["calibrated"][a] for a in range(16)] == MASTER

    # No conversion while calibrate is high, and error exactly on the empty windows
    for _, result, valid, error, _ in first:
        assert valid == 0 and error == int(result.few_edges)
    assert sum(error for *_, error, _ in first) == 3

    # Windows of 600 cycles overflow D30: nothing stored, error once
    results = [result for _, result, _, _, _ in overflow]
    assert sum_calibration(results) is None and sum(r.d_count for r in results[:8]) >= 4096
    assert [error for *_, error, _ in overflow] == [0] * 7 + [1, 0]
    assert all(valid == 0 for _, _, valid, _, _ in overflow)
    assert reads["overflowed"] == reads["calibrated"]


def test_conversions_use_the_calibration(bench):
    reads, windows, _, _ = bench
    _, converted, _, last = blocks(windows)
    n30, d30 = reads["calibrated"][16], reads["calibrated"][17]
    held = 0
    for _, result, valid, error, code in converted + last:
        expected = convert(result.n_count, result.d_count, n30, d30, MASTER, result.few_edges)
        assert (valid, error) == (int(expected.valid), int(expected.error))
        assert code == (expected.code if expected.valid else held)
        held = code
    assert [int(window[1].few_edges) for window in converted] == [0, 0, 1, 0]


def test_window_at_the_trim_target(bench):
    _, windows, _, _ = bench
    result = windows[0][1]
    assert result.n_count * 10e6 / result.d_count == pytest.approx(1e9 / 909, rel=0.02)


def test_parser_fails_on_garbled_or_short_output(bench_output):
    with pytest.raises(ValueError):
        parse(bench_output.replace("window 1 ", "window one ", 1))
    with pytest.raises(ValueError):
        parse(bench_output.replace("\nend\n", "\n"))
    with pytest.raises(ValueError):
        parse("\n".join(line for line in bench_output.splitlines() if line != f"reset 17 {RESET.d_count}"))


def test_register_writes_during_a_conversion(bench):
    reads, windows, rewritten, _ = bench
    n30, d30 = reads["calibrated"][16], reads["calibrated"][17]
    held = [window for window in windows if window[0] == 0][3][4]
    (curve_address, _, valid, error, code), (n30_address, result, n30_valid, n30_error, n30_code) = rewritten
    # A master curve entry written during the conversion ends it with error; N30 was taken at the start
    assert (curve_address, valid, error, code) == (3, 0, 1, held)
    expected = convert(result.n_count, result.d_count, n30, d30, MASTER)
    assert (n30_address, n30_valid, n30_error, n30_code) == (16, 1, 0, expected.code)
