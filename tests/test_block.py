import math

import pytest

from cacrel import benches, block, master, measure, probe, spice, whole

SAMPLE_HEADER = """* typical temp=30 sample 3
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.option seed=3 reltol=1e-4 method=gear
.temp 30
"""


# Seeds of the two decks

def test_header_seed_is_read():
    assert spice.header_seed(SAMPLE_HEADER) == 3
    assert spice.header_seed(".options reltol=1e-4 seed=40012\n") == 40012


@pytest.mark.parametrize("text", [".option reltol=1e-4\n", ".option seed=1\n.option seed=2\n", ".option seed=x\n"])
def test_header_without_one_seed_fails(text):
    with pytest.raises(spice.SimulationError):
        spice.header_seed(text)


def test_reseeded_header_changes_the_seed_alone(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(SAMPLE_HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    copy = spice.reseeded_header("probe_header.spice", 500003)
    text = copy.read_text()
    assert spice.header_seed(text) == 500003
    assert text.replace("500003", "3") == SAMPLE_HEADER
    assert spice.header_seed(header.read_text()) == 3


# Sink that follows vprobe

def reading(vprobe, current, frequency=1e6):
    return block.Reading(vprobe, frequency, current, 0.0)


def test_sink_law_through_the_neighbours():
    # current doubling every 0.1 V
    readings = {t: reading(0.5 + 0.004 * t, 1e-7 * 2 ** (0.04 * t)) for t in (9, 10, 11)}
    law = block.sink_law(readings, 10)
    assert law.current == pytest.approx(1e-7 * 2 ** 0.4)
    assert law.slope == pytest.approx(math.log(2) / 0.1, rel=1e-9)
    assert law.vprobe == pytest.approx(0.54)
    assert "exp(" in law.line() and law.line().startswith("bsink vprobe 0 ")


def test_sink_law_with_one_neighbour():
    readings = {10: reading(0.54, 2e-7), 11: reading(0.55, 2.2e-7)}
    assert block.sink_law(readings, 10).slope == pytest.approx(math.log(1.1) / 0.01)


def test_sink_law_without_neighbours_fails():
    with pytest.raises(spice.SimulationError):
        block.sink_law({10: reading(0.54, 2e-7), 13: reading(0.56, 3e-7)}, 10)


# Two-run reading, on a regulator of 700 ohm and a ring whose current follows its frequency

class FakeSensor(block.Sensor):
    R_OUT = 700.0
    V_OPEN = 0.6

    def __init__(self, slope=6.0, cap=None):
        self.slope = slope
        self.cap = cap
        self.runs = []

    def vprobe(self, loads, law=None):
        self.runs.append("dc")
        return {condition: self.V_OPEN - self.R_OUT * sink for condition, sink in loads.items()}

    def rings(self, points):
        self.runs.append("ring")
        found = {}
        for condition, (vprobe, _) in points.items():
            frequency = 1e6 * math.exp(self.slope * (vprobe - self.V_OPEN))
            current = 2.5e-7 * frequency / 1e6 if self.cap is None else self.cap
            found[condition] = probe.Ring(frequency, 0.3, False, current)
        return found


def exact(slope=6.0):
    # fixed point of v = V_OPEN - R_OUT I(v), I = 0.25 uA f / 1 MHz
    v = FakeSensor.V_OPEN
    for _ in range(50):
        v = FakeSensor.V_OPEN - FakeSensor.R_OUT * 2.5e-7 * math.exp(slope * (v - FakeSensor.V_OPEN))
    return v


def test_reading_converges_to_the_regulators_point():
    sensor = FakeSensor()
    condition = block.Condition(30.0, 1.2, (1, 28))
    found = sensor.read({condition: 1e6})[condition]
    assert found.vprobe == pytest.approx(exact(), abs=block.VPROBE_TOLERANCE)
    assert found.frequency == pytest.approx(1e6 * math.exp(6.0 * (exact() - 0.6)), rel=2e-4)
    assert abs(found.shift) <= block.VPROBE_TOLERANCE
    # no sink at first: 175 uV off, so a second ring
    assert sensor.runs == ["dc", "ring", "dc", "ring", "dc"]


def test_good_first_sink_needs_one_ring():
    sensor = FakeSensor()
    condition = block.Condition(30.0, 1.2, (1, 28))
    first = 2.5e-7 * math.exp(6.0 * (exact() - 0.6))
    sensor.read({condition: 1e6}, {condition: first})
    assert sensor.runs == ["dc", "ring", "dc"]


class SwingingSensor(FakeSensor):
    """A ring whose current alternates between two levels 0.1 uA apart from run to run."""

    def rings(self, points):
        found = super().rings(points)
        high = self.runs.count("ring") % 2
        return {condition: probe.Ring(ring.frequency, ring.swing, False, (2e-7, 3e-7)[high]) for condition, ring in found.items()}


def test_reading_that_never_settles_fails():
    sensor = SwingingSensor()
    condition = block.Condition(30.0, 1.2, (1, 28))
    with pytest.raises(spice.SimulationError):
        sensor.read({condition: 1e6})


# Block runs against the whole circuit

@pytest.fixture(scope="module")
def curve():
    temperatures = list(range(-20, 86, 5))
    return master.fit_master_curve(temperatures, [1e6 * math.exp(0.02 * (t - 30)) for t in temperatures], "test curve", 0.55)


POINTS = [(-20.0, 1.2), (30.0, 1.2), (85.0, 1.2), (85.0, 1.08), (85.0, 1.32)]


def frequencies(shift=None):
    found = {point: 1e6 * math.exp(0.02 * (point[0] - 30)) for point in POINTS}
    for point, relative in (shift or {}).items():
        found[point] *= 1 + relative
    return found


def test_equal_runs_differ_by_nothing(curve):
    assert benches.block_vs_whole(frequencies(), frequencies(), (30.0, 1.2), curve) == pytest.approx((0, 0), abs=1e-9)


def test_common_offset_cancels_in_the_ratio(curve):
    common = {point: 0.003 for point in POINTS}
    assert benches.block_vs_whole(frequencies(common), frequencies(), (30.0, 1.2), curve)[0] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_reading_difference_in_either_order(curve, order):
    # 0.4 % at 85 C on a 2 %/K curve is 0.2 C; 0.1 % at -20 C is 0.05 C
    block_f = frequencies({(85.0, 1.2): 0.004, (-20.0, 1.2): -0.001})
    block_f = dict(list(block_f.items())[::order])
    difference, per_volt = benches.block_vs_whole(block_f, frequencies(), (30.0, 1.2), curve)
    # the curve's line between entries is straight in ratio, so a little more than 0.2 C
    assert difference == pytest.approx(0.2, rel=0.1)
    assert per_volt == pytest.approx(0, abs=1e-9)


def test_supply_slope_difference(curve):
    # +0.24 % at 1.32 V and -0.24 % at 1.08 V: 0.24 C over 0.24 V
    block_f = frequencies({(85.0, 1.32): 0.0024, (85.0, 1.08): -0.0024})
    difference, per_volt = benches.block_vs_whole(block_f, frequencies(), (30.0, 1.2), curve)
    assert per_volt == pytest.approx(1.0, rel=0.1)
    assert difference == pytest.approx(0.12, rel=0.1)
    # the sign of the supply slope matters: swapped ends are the same size
    swapped = frequencies({(85.0, 1.32): -0.0024, (85.0, 1.08): 0.0024})
    assert benches.block_vs_whole(swapped, frequencies(), (30.0, 1.2), curve)[1] == pytest.approx(1.0, rel=0.1)


def test_missing_whole_point_fails(curve):
    whole = frequencies()
    del whole[(85.0, 1.32)]
    with pytest.raises(measure.MeasurementError):
        benches.block_vs_whole(frequencies(), whole, (30.0, 1.2), curve)


@pytest.mark.parametrize("order", [1, -1])
def test_difference_in_steps(order):
    # steps of 2.3 % in frequency; the upper neighbour is 0.46 % off, a fifth of a step
    block_f = {55: 1e6 / 1.023, 56: 1e6, 57: 1.023e6}
    whole_f = {55: block_f[55], 56: block_f[56] * 1.001, 57: block_f[57] / 1.0046}
    whole_f = dict(list(whole_f.items())[::order])
    assert benches.difference_in_steps(block_f, whole_f, 56) == pytest.approx(0.2, rel=0.01)


def test_difference_in_steps_needs_the_same_taps():
    with pytest.raises(measure.MeasurementError):
        benches.difference_in_steps({55: 1.0, 56: 1.1}, {56: 1.1, 57: 1.2}, 56)


# Operating points that fell back to a transient one

def test_transient_operating_point_fails():
    log = "Note: Starting dynamic gmin stepping\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\nvprobe_0 = 0.1\n"
    with pytest.raises(spice.SimulationError):
        spice.operating_points_converged(log, "settings")


def test_converged_operating_points_pass():
    spice.operating_points_converged("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nvprobe_0 = 0.63\n", "settings")


# A KLU run whose operating point fell back to a transient one runs again on the default solver

TRANSIENT = "Note: Transient op started\nNote: Transient op finished successfully\n"


def bare_sensor(monkeypatch, answers):
    """A Sensor whose regulator runs answer from answers[solver line] and are recorded."""
    sensor = object.__new__(block.Sensor)
    sensor.label, sensor.count = "accuracy", 0
    runs = []
    monkeypatch.setattr(block, "regulator_deck", lambda control, law=None, solver=whole.SOLVER: solver)
    monkeypatch.setattr(spice, "run", lambda name, body: runs.append((name, body)) or answers[body])
    return sensor, runs


LOADS = {block.Condition(30.0, 1.2, (1, 3)): 0.0, block.Condition(85.0, 1.2, (1, 3)): 2e-7}


def test_transient_fallback_under_klu_runs_again_on_the_default_solver(monkeypatch):
    sensor, runs = bare_sensor(monkeypatch, {whole.SOLVER: "vprobe_0 = 0.6291\n" + TRANSIENT + "vprobe_1 = 0.5897\n",
                                             "": "vprobe_0 = 0.6291\nvprobe_1 = 0.6292\n"})
    values = sensor.vprobe(LOADS)
    assert [name for name, _ in runs] == ["accuracy_dc_1", "accuracy_dc_1_default"]
    assert list(values.values()) == [pytest.approx(0.6291), pytest.approx(0.6292)]


def test_clean_klu_run_is_not_run_again(monkeypatch):
    sensor, runs = bare_sensor(monkeypatch, {whole.SOLVER: "vprobe_0 = 0.6291\nvprobe_1 = 0.6292\n"})
    sensor.vprobe(LOADS)
    assert [name for name, _ in runs] == ["accuracy_dc_1"]


def test_fallback_on_the_default_solver_too_fails(monkeypatch):
    sensor, _ = bare_sensor(monkeypatch, {whole.SOLVER: TRANSIENT, "": TRANSIENT + "vprobe_0 = 0.1\nvprobe_1 = 0.1\n"})
    with pytest.raises(spice.SimulationError, match="accuracy_dc_1_default"):
        sensor.vprobe(LOADS)


def test_without_fallback_the_klu_fault_is_raised(monkeypatch):
    sensor, runs = bare_sensor(monkeypatch, {whole.SOLVER: TRANSIENT})
    with pytest.raises(spice.SimulationError, match="accuracy_dc_1"):
        sensor.vprobe(LOADS, fallback=False)
    assert len(runs) == 1
