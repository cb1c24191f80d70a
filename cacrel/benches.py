"""Command benches of the whole analog circuit, run by signoff at one corner or sample.

    python3 -m cacrel.benches top|top_step|accuracy|trim|ldo_ac|current|master|startup|startup_full|ota|ladder|steps|
        model|model_params
"""

import concurrent.futures
import functools
import math
import re
import subprocess
import sys
from fractions import Fraction

import numpy as np

from . import block, convert, design, master, measure, model, probe, spice, trim, whole

# ring start-up allowance and measured cycles of a probe transient. Started at its DC point with
# the regulator at the running ring's load, the ring's period still drifts with the regulator's
# slow settling; cycles 10 to 13 lie within 0.15 % of cycles 12 to 17 in all 272 ring runs of
# a whole accuracy run (doc/design_notes.rst, "Ring transients cut to fourteen cycles")
GROW_CYCLES = 10
MEASURE_CYCLES = 4
# cycles before the measured ones in a whole-circuit ring started in its limit cycle
RUNNING_GROW_CYCLES = 4
# longer runs tried when a transient shows too few edges
ATTEMPTS = 3


@functools.lru_cache(maxsize=1)
def _guess_curve():
    curve = master.read_master_curve(spice.ROOT / "data" / "master_curve.json")
    return np.array(convert.TEMPERATURES, dtype=float), np.log(np.array(curve.ratios))


def guess_frequency(temp):
    """Probe frequency expected at temp, for transient lengths alone: the target times the master
    curve's ratio, ln f interpolated between its entries and carried on straight past its ends."""
    temperatures, log_ratios = _guess_curve()
    if temp <= temperatures[0]:
        k = 0
    elif temp >= temperatures[-1]:
        k = len(temperatures) - 2
    else:
        k = int(np.searchsorted(temperatures, temp, side="right")) - 1
    slope = (log_ratios[k + 1] - log_ratios[k]) / (temperatures[k + 1] - temperatures[k])
    return design.F_TARGET * math.exp(log_ratios[k] + slope * (temp - temperatures[k]))


def ring(name, temp, vdd, setting, f_guess, excess, cycles=MEASURE_CYCLES, snapshot=None):
    """Probe frequency of the whole circuit over the last whole cycles of a transient started at
    the DC point with the regulator at the running ring's load (excess, the running ring's
    current above its DC-point current), or in the ring's limit cycle from a snapshot (see
    whole.running_start), with the supply current averaged over the same cycles."""
    grow = GROW_CYCLES if snapshot is None else RUNNING_GROW_CYCLES
    stop = (grow + cycles) / f_guess
    for attempt in range(ATTEMPTS):
        path = whole.transient(f"{name}_{attempt}", temp, vdd, setting, stop, grow + cycles,
                               nodes=("probe_clk", "i(vdda)", "vprobe"), excess=excess, snapshot=snapshot)
        data = measure.read_wrdata(path, ["probe_clk", "i(vdda)", "vprobe"])
        edges = measure.crossings(data["time"], data["probe_clk"], vdd / 2, "rising")
        if edges.size >= cycles + 3:
            last = edges[-(cycles + 1):]
            inside = (data["time"] >= last[0]) & (data["time"] <= last[-1])
            return {"f": cycles / (last[-1] - last[0]),
                    "supply_a": -measure.cycle_average(data["time"], data["i(vdda)"], last),
                    "ripple_v": float(np.ptp(data["vprobe"][inside])),
                    "vprobe_v": measure.cycle_average(data["time"], data["vprobe"], last)}
        stop *= 2.5
    raise spice.SimulationError(f"{name}: the probe gave {edges.size} edges in {stop / 2.5:.3g} s, need {cycles + 3}")


def check_ring(name, sensor, condition, reading):
    """The whole circuit's ring at a condition, started in its limit cycle from the probe-alone
    ring and the regulator at the reading's mean current, so that the regulator's slow loop is
    not first knocked off by the ring's growth (doc/design_notes.rst, "Whole-circuit checks
    started in the limit cycle")."""
    excess = reading.current - sensor.dc_current(condition, reading.vprobe)
    snapshot = sensor.snapshot(condition, reading.vprobe, reading.frequency)
    return ring(name, condition.temp, condition.vdd, condition.setting, reading.frequency, excess, snapshot=snapshot)


def whole_ring(name, sensor, condition, f_guess, cycles=MEASURE_CYCLES):
    """The whole circuit's ring at a condition, warm-started with the running ring's extra current
    from a block reading there."""
    reading = sensor.read({condition: f_guess})[condition]
    excess = reading.current - sensor.dc_current(condition, reading.vprobe)
    return ring(name, condition.temp, condition.vdd, condition.setting, f_guess, excess, cycles), reading


def trim_at_30(vdd, every_setting=False, label="trim"):
    """The block-level trim search at 30 C (block.trim_at_30) with a sensor of its own."""
    sensor = block.Sensor(label)
    by_setting, found, readings = block.trim_at_30(sensor, vdd, every_setting)
    return sensor, by_setting, found, readings


def ladder_figures(by_setting):
    """Largest and smallest step inside any range, and the smallest span of a range, in volts."""
    steps = [by_setting[(r, c + 1)] - by_setting[(r, c)] for r in range(trim.RANGES) for c in range(trim.CODES - 1)]
    spans = [by_setting[(r, trim.CODES - 1)] - by_setting[(r, 0)] for r in range(trim.RANGES)]
    return max(steps), min(steps), min(spans)


def segment_sigma(netlist_text, tap):
    """Relative mismatch sigma of the ladder segment above a tap, from its drawn size and the
    kit's rhigh mismatch (5 % over the square root of the area in um^2)."""
    match = re.search(rf"(?im)^\s*xrseg{tap}\s+\S+\s+\S+\s+\S+\s+rhigh\s+w=([0-9.]+)u\s+l=([0-9.]+)u", netlist_text)
    if not match:
        raise spice.SimulationError(f"no ladder segment above tap {tap} in the netlist")
    width, length = float(match.group(1)) - 0.04, float(match.group(2))
    return design.RHIGH_MISMATCH / math.sqrt(width * length)


def step_margin_sigma(by_setting, netlist_text, limit=design.TRIM_STEP_LIMIT):
    """Smallest distance of any code step inside a range to the step limit, in sigmas of that
    step's segment. Steps between ranges are left out: the range bits also switch the pass
    device, so the same tap sits a little apart in two ranges."""
    margins = []
    for r in range(trim.RANGES):
        for c in range(trim.CODES - 1):
            step = by_setting[(r, c + 1)] - by_setting[(r, c)]
            sigma = segment_sigma(netlist_text, trim.tap_of(r, c))
            margins.append((limit - step) / (step * sigma))
    return min(margins)


def say_seeds(sensor):
    if sensor.seeds:
        say("seed_regulator", sensor.seeds[0])
        say("seed_probe", sensor.seeds[1])


# a trim or accuracy figure stands only where the block runs agree with the whole circuit to this
BLOCK_VS_WHOLE_STEPS = 0.1
BLOCK_VS_WHOLE_C = 0.1
BLOCK_VS_WHOLE_C_PER_V = 0.2


def trim_check(sensor, vdd, found, readings):
    """The trimmed tap and both its neighbours on the whole circuit at 30 C: the largest
    difference of the two-run frequency from the whole circuit's, in trim steps."""
    taps = [t for t in (found.tap - 1, found.tap, found.tap + 1) if t in readings]
    whole_f = {}
    for tap in taps:
        reading = readings[tap]
        condition = block.Condition(design.T_TRIM, vdd, trim.setting_of(tap))
        run = check_ring(f"whole_tap{tap}", sensor, condition, reading)
        whole_f[tap] = run["f"]
        say(f"whole_tap{tap}_f_mhz", run["f"] / 1e6)
        say(f"whole_tap{tap}_vprobe_v", run["vprobe_v"])
        say(f"block_tap{tap}_f_mhz", reading.frequency / 1e6)
        say(f"block_tap{tap}_vprobe_v", reading.vprobe)
    return difference_in_steps({tap: readings[tap].frequency for tap in taps}, whole_f, found.tap)


def difference_in_steps(block_f, whole_f, tap):
    """Largest difference of the block frequency from the whole circuit's over {tap: frequency},
    in trim steps: the mean ratio of the block frequencies at the neighbours of tap."""
    if set(block_f) != set(whole_f) or tap not in block_f or len(block_f) < 2:
        raise measure.MeasurementError("the block and whole-circuit frequencies are not at the same taps")
    log_step = np.mean([abs(math.log(block_f[t] / block_f[tap])) for t in block_f if t != tap])
    return max(abs(math.log(block_f[t] / whole_f[t])) / log_step for t in block_f)


def bench_trim():
    """The trim search at 30 C with its miss from the target, from block runs. On the nominal die
    also the DC vprobe of all 128 settings, for the ladder's steps and span and the cover margins,
    and the whole circuit at the trimmed tap and its neighbours; a mismatch sample (only
    trim_target takes samples) searches from SPARSE_TAPS and has no whole-circuit twin, since its
    two decks draw from two seeds."""
    corner = spice.corner()
    nominal = not spice.mismatch_sample()
    sensor, by_setting, found, readings = trim_at_30(corner["vdd"], every_setting=nominal)
    say_seeds(sensor)
    figures = {"trim_range": found.range, "trim_code": found.code, "f_trim_mhz": found.frequency / 1e6,
               "miss_steps": found.miss_steps, "trim_readings": len(found.measured)}
    if not nominal:
        for name, value in figures.items():
            say(name, value)
        return
    levels = trim.tap_levels(by_setting)
    step_max, step_min, span = ladder_figures(by_setting)
    v_target = trim.target_vprobe(levels, found, design.F_TARGET)
    # the segments' drawn sizes from the schematic: an extracted netlist names its devices X0,
    # X1, ..., and lvs holds the drawn sizes to the schematic's within 1 %
    netlist = (spice.ROOT / "cells" / "ldo_pass.sp").read_text()
    figures.update({"step_max_mv": 1e3 * step_max, "step_min_mv": 1e3 * step_min, "span_mv": 1e3 * span,
                    "step_margin_sigma": step_margin_sigma(by_setting, netlist), "v_target_v": v_target,
                    "margin_low_mv": 1e3 * (v_target - design.TRIM_SIGMAS * design.TRIM_SIGMA_V - levels[0]),
                    "margin_high_mv": 1e3 * (levels[-1] - v_target - design.TRIM_SIGMAS * design.TRIM_SIGMA_V)})
    difference = trim_check(sensor, corner["vdd"], found, readings)
    say("block_vs_whole_steps", difference)
    if difference > BLOCK_VS_WHOLE_STEPS:
        print(f"error: the block runs differ from the whole circuit by {difference:.3g} steps at 30 C, "
              f"over {BLOCK_VS_WHOLE_STEPS}, so no trim figure is printed", file=sys.stderr)
        return
    for name, value in figures.items():
        say(name, value)


def bench_steps():
    """vprobe at every range and code with the ring at its DC point: the largest and smallest
    step inside a range and the smallest span of a range, at the row's temperature."""
    corner = spice.corner()
    by_setting = whole.dc_vprobe("settings", corner["temp"], corner["vdd"])
    step_max, step_min, span = ladder_figures(by_setting)
    say("step_max_mv", 1e3 * step_max)
    say("step_min_mv", 1e3 * step_min)
    say("span_mv", 1e3 * span)


def bench_current():
    corner = spice.corner()
    sensor, _, found, _ = trim_at_30(corner["vdd"])
    condition = block.Condition(corner["temp"], corner["vdd"], trim.setting_of(found.tap))
    run, _ = whole_ring("current", sensor, condition, guess_frequency(corner["temp"]), cycles=10)
    say("trim_range", found.range)
    say("trim_code", found.code)
    say("f_probe_mhz", run["f"] / 1e6)
    say("ripple_mv", run["ripple_v"] * 1e3)
    say("iq_ua", run["supply_a"] * 1e6)


# Counted runs of the whole circuit. The ring starts from its DC point with the regulator at the
# running ring's load and swings fully in its first cycle, so the window opens after four cycles.
# The largest step is the ring benches' 200 points a cycle, but never finer than the 2 ns that
# the counted run took before; its N and D are those of 2 ns at every corner (doc/design_notes.rst,
# CI time).
TOP_GROW_CYCLES = 4
TOP_POINTS = 200
FINE_STEP = 2e-9


def counted_step(f_ring):
    return max(FINE_STEP, 1 / (TOP_POINTS * f_ring))


def top_start():
    """Trim at 30 C, then a block reading at the corner: the trimmed tap, the ring's frequency and
    the running ring's current above its DC-point current."""
    corner = spice.corner()
    print("trim search at 30 C", file=sys.stderr)
    sensor, _, found, _ = trim_at_30(corner["vdd"])
    condition = block.Condition(corner["temp"], corner["vdd"], trim.setting_of(found.tap))
    print(f"block reading at {corner['temp']:g} C", file=sys.stderr)
    reading = sensor.read({condition: guess_frequency(corner["temp"])})[condition]
    excess = reading.current - sensor.dc_current(condition, reading.vprobe)
    return found, condition, reading.frequency, excess


def counted_window(name, condition, f_ring, excess, step, calibration, reference_pin=False):
    """A counted run of the whole circuit with its window opened TOP_GROW_CYCLES after the kick
    and calibration's N30 and D30 written into the logic: N, D, the probe frequency over the
    window's edges and the counted one, those edges, the kick and the ring's swing over it in
    the cycle before the window, and the logic's outputs (see whole.counted)."""
    window = design.DMAX / design.F_REF
    t_start = TOP_GROW_CYCLES / f_ring
    node = design.KICK_NODE
    for attempt in range(ATTEMPTS):
        stop = t_start + window + whole.CONVERSION_TAIL
        print(f"{name}_{attempt}: counted run of {1e6 * stop:.1f} us, step {1e9 * step:g} ns", file=sys.stderr)
        counts, path = whole.counted(f"{name}_{attempt}", condition.temp, condition.vdd, condition.setting, t_start,
                                     stop, step, calibration, excess, reference_pin, nodes=("probe_clk", node))
        data = measure.read_wrdata(path, ["probe_clk", node])
        edges = measure.crossings(data["time"], data["probe_clk"], condition.vdd / 2, "rising")
        before = edges[edges < t_start]
        if before.size >= 3:
            break
        t_start *= 2.5
    else:
        raise spice.SimulationError(f"the probe had not started {t_start / 2.5:.3g} s after its kick")

    inside = edges[(edges > t_start) & (edges < counts["t_done"])]
    if inside.size < 2 or counts["d_count"] <= 0:
        raise spice.SimulationError(f"the window held {inside.size} probe edges and D = {counts['d_count']:g}")
    kick = data[node][0] - counts["node_dc"]
    if kick == 0:
        raise measure.MeasurementError(f"{name}: the ring node started at its DC point with no kick")
    last_cycle = (data["time"] >= before[-2]) & (data["time"] <= before[-1])
    f_simulated = (inside.size - 1) / (inside[-1] - inside[0])
    f_counted = counts["n_count"] / counts["d_count"] * design.F_REF
    return {**counts, "f_sim": f_simulated, "f_count": f_counted,
            "error_pct": 100 * abs(f_counted / f_simulated - 1), "edges": inside, "t_start": t_start,
            "kick_v": kick, "growth": float(np.ptp(data[node][last_cycle])) / abs(kick)}


def corner_calibration(f_trim, offset=Fraction(0)):
    """N30 and D30 of a trimmed ring at 30 C: eight windows at f_trim, their first edges spread
    evenly over a probe period from offset, summed as the logic sums them."""
    calibration = convert.sum_calibration(calibration_windows(f_trim, offset))
    if calibration is None:
        raise measure.MeasurementError(f"eight windows at {f_trim:.4g} Hz give no calibration")
    return calibration


def top_failures(run, calibration, python, vdd):
    """What is wrong with a counted run's conversion: the register read-back, valid, and the
    RTL's code against python, the arithmetic's conversion of the same counts."""
    failures = []
    if (run["n30_read"], run["d30_read"]) != (calibration.n_count, calibration.d_count):
        failures.append(f"N30 and D30 read back as {run['n30_read']} and {run['d30_read']}, "
                        f"written as {calibration.n_count} and {calibration.d_count}")
    if run["error_high"] > vdd / 2:
        failures.append("the logic's error pulsed")
    elif not run["valid"]:
        failures.append("the logic's valid never pulsed")
    if not python.valid:
        failures.append(f"the arithmetic gives no code: {python.reason}")
    if run["code"] != python.code:
        failures.append(f"the RTL's code {run['code']} differs from the arithmetic's {python.code}")
    return failures


def bench_top():
    """The whole circuit at the corner's temperature, trimmed at 30 C, with cacrel_logic counting
    one window and converting it against the corner's own 30 C calibration."""
    found, condition, f_ring, excess = top_start()
    calibration = corner_calibration(found.frequency)
    run = counted_window("top", condition, f_ring, excess, counted_step(f_ring), calibration)
    curve = master.read_master_curve(spice.ROOT / "data" / "master_curve.json")
    python = convert.convert(run["n_count"], run["d_count"], calibration.n_count, calibration.d_count, curve.values,
                             run["d_count"] == 0)
    reading = convert.code_temperature(run["code"])
    say("trim_range", found.range)
    say("trim_code", found.code)
    say("f_trim_mhz", found.frequency / 1e6)
    say("kick_mv", 1e3 * run["kick_v"])
    say("growth", run["growth"])
    say("n_count", run["n_count"])
    say("d_count", run["d_count"])
    say("f_sim_mhz", run["f_sim"] / 1e6)
    say("f_count_mhz", run["f_count"] / 1e6)
    say("count_error_pct", run["error_pct"])
    say("n30", calibration.n_count)
    say("d30", calibration.d_count)
    say("n30_read", run["n30_read"])
    say("d30_read", run["d30_read"])
    say("valid", int(run["valid"]))
    if "t_valid" in run:
        say("conversion_cycles", (run["t_valid"] - run["t_done"]) * design.F_REF)
    say("code", run["code"])
    say("code_python", python.code)
    say("code_c", reading)
    say("code_error_c", abs(reading - condition.temp))
    failures = top_failures(run, calibration, python, condition.vdd)
    if failures:
        raise measure.MeasurementError("; ".join(failures))


def bench_top_step():
    """The top bench's counted run against the former one, 2 ns steps with the reference through
    a 1 kOhm, 10 fF pin, from the same start: N, D and the counting error of both, the largest
    shift of the window's probe edges between the two, how many of them moved to another reference
    cycle, and how far the window's first and last edges, which set N and D, lie from a reference
    edge."""
    found, condition, f_ring, excess = top_start()
    calibration = corner_calibration(found.frequency)
    runs = {"fine": counted_window("fine", condition, f_ring, excess, FINE_STEP, calibration, reference_pin=True),
            "step": counted_window("step", condition, f_ring, excess, counted_step(f_ring), calibration)}
    if runs["fine"]["t_start"] != runs["step"]["t_start"]:
        raise spice.SimulationError("the two counted runs opened their windows at different times")
    say("trim_range", found.range)
    say("trim_code", found.code)
    say("step_ns", 1e9 * counted_step(f_ring))
    for name, run in runs.items():
        say(f"n_count_{name}", run["n_count"])
        say(f"d_count_{name}", run["d_count"])
        say(f"f_sim_{name}_mhz", run["f_sim"] / 1e6)
        say(f"count_error_{name}_pct", run["error_pct"])
    fine = runs["fine"]
    samples = whole.reference_edges(fine["t_start"], fine["t_done"])
    say("edge_shift_ns", 1e9 * measure.edge_shift(fine["edges"], runs["step"]["edges"]))
    say("end_margin_ns", 1e9 * measure.sampling_margin(fine["edges"][[0, -1]], samples))
    say("edges_moved_cycle", measure.cycle_changes(fine["edges"], runs["step"]["edges"], samples))


SUPPLIES = (1.08, 1.20, 1.32)
SUPPLY_TEMPERATURES = (-20.0, 30.0, 85.0)
PHASES = 8


def coded_temperature(f_probe, calibration, curve, phase, window=None):
    """Temperature of the code that a reading window at f_probe gives; window, when given, is
    that window already counted."""
    window = window or measure.counter_window(f_probe, phase, design.F_REF, design.DMAX)
    result = convert.convert(window.n_count, window.d_count, calibration.n_count, calibration.d_count,
                             curve.values, window.few_edges)
    if not result.valid:
        raise measure.MeasurementError(f"no valid code at {f_probe:.4g} Hz: {result.reason}")
    return convert.code_temperature(result.code)


def calibration_windows(f_trim, offset, phases=PHASES):
    """The eight calibration windows at f_trim, their first edges spread evenly over a probe
    period from offset, as free-running start pulses give."""
    return [measure.counter_window(f_trim, (offset + Fraction(k, convert.CALIBRATION_WINDOWS)) % 1,
                                   design.F_REF, design.DMAX) for k in range(convert.CALIBRATION_WINDOWS)]


def worst_error(frequencies, f_trim, curve, phases=PHASES):
    """Largest coded-temperature error over {(temp, vdd): frequency}, with the calibration summed
    over eight windows at f_trim, the worst of the phases of the reading window and of the
    calibration's offsets. Returns (signed error, (temp, vdd))."""
    if not frequencies:
        raise measure.MeasurementError("no frequencies to judge")
    worst = (0.0, None)
    offsets = [Fraction(k, phases) for k in range(phases)]
    # the reading windows do not depend on the calibration's offset, so each is counted once
    windows = {(f_probe, phase): measure.counter_window(f_probe, phase, design.F_REF, design.DMAX)
               for f_probe in set(frequencies.values()) for phase in offsets}
    for offset in offsets:
        calibration = corner_calibration(f_trim, offset / convert.CALIBRATION_WINDOWS)
        for (temp, vdd), f_probe in frequencies.items():
            for phase in offsets:
                error = coded_temperature(f_probe, calibration, curve, phase, windows[(f_probe, phase)]) - temp
                if worst[1] is None or abs(error) > abs(worst[0]):
                    worst = (error, (temp, vdd))
    return worst


def block_sweep(sensor, setting, points, trimmed):
    """Block readings at each (temperature, supply) with the pins at one setting, the trim
    reading standing for its own point. The sink starts at the trim reading's current scaled by
    the expected frequency, since the ring's current follows its frequency."""
    vdd = spice.corner()["vdd"]
    guesses = {block.Condition(temp, supply, setting): guess_frequency(temp)
               for temp, supply in dict.fromkeys(points) if (temp, supply) != (design.T_TRIM, vdd)}
    sinks = {condition: trimmed.current * f_guess / design.F_TARGET for condition, f_guess in guesses.items()}
    readings = sensor.read(guesses, sinks)
    readings[block.Condition(design.T_TRIM, vdd, setting)] = trimmed
    return {(condition.temp, condition.vdd): reading for condition, reading in readings.items()}


def temperature_reading(frequencies, point, reference, curve):
    """The temperature that the ratio of the frequency at point to the one at reference gives on
    the master curve's line."""
    return convert.exact_temperature(frequencies[point] / frequencies[reference], curve.ratios)


# whole-circuit rings of the accuracy bench's check: its corner's supply at -20, 30 and 85 C,
# and both supply ends at 85 C
CHECK_TEMPERATURES = (-20.0, 30.0, 85.0)
CHECK_HOT = 85.0


def accuracy_check(sensor, setting, readings):
    """The block readings against the whole circuit's rings at the check points: the largest
    difference of the reading in C, and the difference of the 85 C supply sensitivity in C/V."""
    vdd = spice.corner()["vdd"]
    curve = master.read_master_curve(spice.ROOT / "data" / "master_curve.json")
    points = list(dict.fromkeys([*((temp, vdd) for temp in CHECK_TEMPERATURES),
                                 (CHECK_HOT, SUPPLIES[0]), (CHECK_HOT, SUPPLIES[-1])]))
    whole_f = {}
    for temp, supply in points:
        reading = readings[(temp, supply)]
        name = f"whole_{temp:+.0f}C_{supply * 1000:.0f}mV".replace("+", "p").replace("-", "m")
        run = check_ring(name, sensor, block.Condition(temp, supply, setting), reading)
        whole_f[(temp, supply)] = run["f"]
        say(f"{name}_f_mhz", run["f"] / 1e6)
        say(f"{name}_vprobe_v", run["vprobe_v"])
        say(f"block_{name[6:]}_f_mhz", reading.frequency / 1e6)
        say(f"block_{name[6:]}_vprobe_v", reading.vprobe)
    block_f = {point: readings[point].frequency for point in points}
    return block_vs_whole(block_f, whole_f, (design.T_TRIM, vdd), curve)


def block_vs_whole(block_f, whole_f, reference, curve, low=(CHECK_HOT, SUPPLIES[0]), high=(CHECK_HOT, SUPPLIES[-1])):
    """Largest difference of the reading (C) between two sets of {(temp, vdd): frequency}, each
    normalized at its own reference point, and the difference of their supply sensitivity from
    low to high (C/V)."""
    if set(block_f) != set(whole_f) or not {reference, low, high} <= set(block_f):
        raise measure.MeasurementError("the block and whole-circuit frequencies are not at the same points")
    differences = [temperature_reading(block_f, point, reference, curve) - temperature_reading(whole_f, point, reference, curve)
                   for point in block_f if point != reference]
    span = high[1] - low[1]
    per_volt = [(temperature_reading(f, high, reference, curve) - temperature_reading(f, low, reference, curve)) / span
                for f in (block_f, whole_f)]
    return max(abs(d) for d in differences), abs(per_volt[0] - per_volt[1])


def bench_accuracy():
    """Error after the 30 C trim and supply sensitivity from block runs, with the whole circuit as
    the check on the nominal die. A mismatch sample draws its two decks from two seeds, so it
    has no whole-circuit twin and no check."""
    corner = spice.corner()
    vdd = corner["vdd"]
    curve = master.read_master_curve(spice.ROOT / "data" / "master_curve.json")
    sensor, _, found, trim_readings = trim_at_30(vdd, label="accuracy")
    setting = trim.setting_of(found.tap)
    points = [(temp, vdd) for temp in convert.TEMPERATURES]
    points += [(temp, supply) for temp in SUPPLY_TEMPERATURES for supply in SUPPLIES]
    readings = block_sweep(sensor, setting, points, trim_readings[found.tap])
    frequencies = {point: reading.frequency for point, reading in readings.items()}
    f_trim = frequencies[(design.T_TRIM, vdd)]

    worst = worst_error({point: frequencies[point] for point in points}, f_trim, curve)

    # supply sensitivity from frequencies through the curve's local slope, no counting or rounding
    sensitivity = {temp: convert.supply_sensitivity(frequencies[(temp, SUPPLIES[0])], frequencies[(temp, SUPPLIES[-1])],
                                                    SUPPLIES[0], SUPPLIES[-1], f_trim, curve.ratios)
                   for temp in SUPPLY_TEMPERATURES}

    say_seeds(sensor)
    say("trim_range", found.range)
    say("trim_code", found.code)
    say("vprobe_shift_max_uv", 1e6 * max(abs(reading.shift) for reading in readings.values()))
    if not spice.mismatch_sample():
        difference, per_volt = accuracy_check(sensor, setting, readings)
        say("block_vs_whole_c", difference)
        say("block_vs_whole_c_per_v", per_volt)
        if difference > BLOCK_VS_WHOLE_C or per_volt > BLOCK_VS_WHOLE_C_PER_V:
            print(f"error: the block runs differ from the whole circuit by {difference:.3g} C and {per_volt:.3g} C/V, "
                  f"over {BLOCK_VS_WHOLE_C} C or {BLOCK_VS_WHOLE_C_PER_V} C/V, so no accuracy figure is printed",
                  file=sys.stderr)
            return
    for temp in convert.TEMPERATURES:
        ratio = frequencies[(temp, vdd)] / f_trim
        say(f"exact_error_{probe.temp_label(temp)}", convert.exact_temperature(ratio, curve.ratios) - temp)
        say(f"f_{probe.temp_label(temp)}_mhz", frequencies[(temp, vdd)] / 1e6)
    say("error_worst_at_c", worst[1][0])
    say("error_worst_at_v", worst[1][1])
    say("error_signed_c", worst[0])
    say("error_abs_max_c", abs(worst[0]))
    for temp, value in sensitivity.items():
        say(f"sens_{temp:+.0f}C".replace("+", "p").replace("-", "m"), value)
    say("sens_c_per_v", max(sensitivity.values()))


def bench_master():
    """Fit the master curve at typical from block runs and write rtl/master_curve.svh and
    data/master_curve.json.

    The two taps on either side of the target are swept, and ln f at each temperature is
    interpolated between them to the point where the 30 C frequency is exactly the target, so
    the curve carries no trim quantization of its own."""
    corner = spice.corner()
    vdd = corner["vdd"]
    sensor, by_setting, found, readings = trim_at_30(vdd, every_setting=True, label="master")
    levels = trim.tap_levels(by_setting)
    measured = found.measured
    below = max((t for t in measured if measured[t] <= design.F_TARGET), default=None)
    above = min((t for t in measured if measured[t] > design.F_TARGET), default=None)
    if below is None or above is None or above != below + 1:
        raise measure.MeasurementError("the trim search did not measure two adjacent taps around the target")
    temperatures = sorted({*convert.TEMPERATURES, design.T_TRIM})
    points = [(temp, vdd) for temp in temperatures]
    low = block_sweep(sensor, trim.setting_of(below), points, readings[below])
    high = block_sweep(sensor, trim.setting_of(above), points, readings[above])
    weight = math.log(measured[above] / design.F_TARGET) / math.log(measured[above] / measured[below])
    frequencies = [math.exp(weight * math.log(low[(t, vdd)].frequency) + (1 - weight) * math.log(high[(t, vdd)].frequency))
                   for t in temperatures]
    vprobe = weight * levels[below] + (1 - weight) * levels[above]
    # no comma: master.py takes the run name as one line of words
    run = (f"make master: bench master at {corner['name']} {corner['process']} {vdd:.2f} V from block runs "
           f"with taps {below} and {above} interpolated to the target")
    curve = master.fit_master_curve(temperatures, frequencies, run, vprobe)
    master.write_master_curve(curve, spice.ROOT / "rtl" / "master_curve.svh", spice.ROOT / "data" / "master_curve.json")
    say("vprobe_trim_v", vprobe)
    for temp, frequency in zip(temperatures, frequencies):
        say(f"f_{temp:+.0f}C_mhz".replace("+", "p").replace("-", "m"), frequency / 1e6)
    for k, ratio in enumerate(curve.ratios):
        say(f"l{k}", ratio)


def running_loop(name, temp, vdd, setting):
    """Loop gain at a setting with the regulator at the running ring's load: the DC-point run gives
    vprobe, the probe alone there gives the ring's extra running current, and the loop is run
    again with it drawn from vprobe."""
    first = whole.loop_gain(f"{name}_dc", temp, vdd, setting)
    runner = probe.Runner(vdd, spice.circuit_lines(top=False), label=f"{name}_ring")
    excess = probe.ring_excess(runner, temp, first["vprobe_v"], guess_frequency(temp))
    run = whole.loop_gain(name, temp, vdd, setting, excess)
    run["ring_excess_a"] = excess
    return run


def bench_ldo_ac():
    """Loop gain at the light (trimmed code - 3) and heavy (trimmed code + 3) probe loads, inside
    the trimmed range, at the row's temperature."""
    corner = spice.corner()
    _, _, found, _ = trim_at_30(corner["vdd"])
    loads = {"light": (found.range, max(found.code - design.LOAD_CODES, 0)),
             "heavy": (found.range, min(found.code + design.LOAD_CODES, trim.CODES - 1))}
    light, heavy = (running_loop(name, corner["temp"], corner["vdd"], setting) for name, setting in loads.items())
    say("trim_range", found.range)
    say("trim_code", found.code)
    for name, run in (("light", light), ("heavy", heavy)):
        say(f"pm_{name}_deg", run["pm_deg"])
        say(f"ugf_{name}_khz", run["ugf_hz"] / 1e3)
        say(f"dc_gain_{name}_db", run["dc_gain_db"])
        say(f"gate_{name}_v", run["gate_v"])
        say(f"ring_excess_{name}_ua", 1e6 * run["ring_excess_a"])
    say("pm_min_deg", min(light["pm_deg"], heavy["pm_deg"]))
    say("cout_pf", 1e12 * max(light["cout_f"], heavy["cout_f"]))
    say("gate_margin_mv", 1e3 * min(light["gate_margin_v"], heavy["gate_margin_v"]))


def supply_slope(readings, tap):
    """S = d ln f / d vprobe from the readings of the taps on either side of the trimmed one."""
    pair = [t for t in (tap - 1, tap + 1) if t in readings]
    if not pair:
        raise measure.MeasurementError("no measured neighbour of the trimmed tap")
    low, high = readings[min(pair[0], tap)], readings[max(pair[-1], tap)]
    return math.log(high.frequency / low.frequency) / (high.vprobe - low.vprobe)


def bench_ota():
    """OTA gain and feedback factor at the trimmed setting, with the estimate S / (alpha A beta) of
    the regulator's share of the supply sensitivity at -20 and 85 C."""
    corner = spice.corner()
    curve = master.read_master_curve(spice.ROOT / "data" / "master_curve.json")
    _, _, found, readings = trim_at_30(corner["vdd"])
    slope = supply_slope(readings, found.tap)
    run = whole.loop_gain("ota", corner["temp"], corner["vdd"], trim.setting_of(found.tap))
    gain = 10 ** (run["ota_gain_db"] / 20)
    ratios = curve.ratios
    say("ota_gain_db", run["ota_gain_db"])
    say("beta", run["beta_value"])
    say("s_per_v", slope)
    for name, k in (("m20", 0), ("p85", convert.ENTRIES - 2)):
        alpha = math.log(ratios[k + 1] / ratios[k]) / convert.T_STEP
        say(f"sens_est_{name}_c_per_v", slope / (alpha * gain * run["beta_value"]))


def bench_ladder():
    """The regulated fb against vprobe over every tap at 30 C, as the ladder generator takes it:
    fb = vref + offset + slope (vprobe - middle)."""
    corner = spice.corner()
    settings = [trim.setting_of(t) for t in range(trim.TAPS)]
    # fb and gate lie inside the analog top, vprobe and vref are its pins
    values = whole.dc_points("ladder", design.T_TRIM, corner["vdd"], settings, ["vprobe", "xdut.fb", "vref", "xdut.gate"])
    vprobe = np.array([values[s]["vprobe"] for s in settings])
    fb = np.array([values[s]["xdut.fb"] for s in settings])
    middle = (vprobe[0] + vprobe[-1]) / 2
    slope, offset = np.polyfit(vprobe - middle, fb, 1)
    say("fb_slope", slope)
    say("fb_offset_mv", 1e3 * (offset - np.mean([values[s]["vref"] for s in settings])))
    say("vprobe_low_v", vprobe[0])
    say("vprobe_high_v", vprobe[-1])
    say("gate_low_v", values[settings[0]]["xdut.gate"])
    say("gate_high_v", values[settings[-1]]["xdut.gate"])


def startup_settings(found):
    """The trimmed setting and the light and heavy loads of ldo_ac, LOAD_CODES below and above it
    inside the trimmed range."""
    return {"trim": (found.range, found.code),
            "low": (found.range, max(found.code - design.LOAD_CODES, 0)),
            "high": (found.range, min(found.code + design.LOAD_CODES, trim.CODES - 1))}


def startup_finals(sensor, settings):
    """DC vprobe at each setting at the corner's temperature and supply, with the bench sink at
    the running ring's mean current (block readings)."""
    corner = spice.corner()
    conditions = {name: block.Condition(corner["temp"], corner["vdd"], setting) for name, setting in settings.items()}
    readings = sensor.read({condition: guess_frequency(corner["temp"]) for condition in conditions.values()})
    return {name: readings[condition] for name, condition in conditions.items()}


def hold_at(data, final, check):
    return measure.settle_hold(data["time"], data["vprobe"], final, design.SETTLE_HOLD_S, design.SETTLE_BAND,
                               design.SETTLE_FLOOR, at=check)


def settled_run(name, data, final):
    """Settle time of a start-up run that ended at a check: the hold rule must stand at the last
    check the run reached, or the run never settled and gives no figure."""
    times = data["time"]
    reached = [check for check in whole.settle_checks() if check <= times[-1] + 1e-12]
    if not reached:
        raise spice.SimulationError(f"{name} ended at {times[-1]:.6g} s, before its first check")
    hold = hold_at(data, final, min(reached[-1], times[-1]))
    if not hold.held:
        if reached[-1] == design.STARTUP_STOP_S:
            raise measure.MeasurementError(
                f"{name}: vprobe had not held within {100 * design.SETTLE_BAND:g} % of {final:.6g} V by "
                f"{1e6 * design.STARTUP_STOP_S:g} us (peak {hold.peak:.3g} of the band, mean error "
                f"{1e3 * hold.recent:.3g} mV after {1e3 * hold.before:.3g} mV)")
        raise spice.SimulationError(f"{name} stopped at {1e6 * reached[-1]:g} us, where the hold rule fails")
    return measure.settle_time(times, data["vprobe"], design.RAMP_S, design.SETTLE_BAND, final), hold


def bench_startup():
    """Settling of vprobe after a 10 us ramp, at the corner's trimmed range and code and at the
    loads of ldo_ac inside that range. A trimmed die keeps its range, so the ladder's far ends,
    where a fast die's ring would run ten times faster than it ever does, are left out. The final
    value is the DC vprobe with the running ring's current drawn, and each run ends once vprobe
    has held in the band (whole.settle_control)."""
    corner = spice.corner()
    sensor, _, found, _ = trim_at_30(corner["vdd"])
    settings = startup_settings(found)
    finals = startup_finals(sensor, settings)
    say("trim_range", found.range)
    say("trim_code", found.code)

    # The three transients run side by side, each ngspice on one thread. One after the other
    # they were the longest bench run of CI at fast_hot (22 minutes), which ended the whole run.
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(settings)) as pool:
        runs = {name: pool.submit(whole.startup, f"startup_{name}", corner["temp"], corner["vdd"], setting,
                                  finals[name].vprobe)
                for name, setting in settings.items()}
        paths = {name: run.result() for name, run in runs.items()}

    settle = {}
    for name, setting in settings.items():
        final = finals[name].vprobe
        data = measure.read_wrdata(paths[name], ["vprobe"])
        settle[name], hold = settled_run(f"startup_{name}", data, final)
        say(f"code_{name}", setting[1])
        say(f"vprobe_final_{name}_v", final)
        say(f"length_{name}_us", 1e6 * data["time"][-1])
        say(f"hold_peak_{name}", hold.peak)
        say(f"settle_{name}_us", 1e6 * settle[name])
    say("settle_us", 1e6 * max(settle.values()))


def bench_startup_full():
    """The start-up runs of bench_startup to their full length, against the same DC finals: the
    settle time of the whole run, and the check at which the hold rule would have ended it with
    the settle time seen up to there. No row; it keeps the hold rule honest."""
    corner = spice.corner()
    sensor, _, found, _ = trim_at_30(corner["vdd"], label="full")
    settings = startup_settings(found)
    finals = startup_finals(sensor, settings)
    say("trim_range", found.range)
    say("trim_code", found.code)
    unsettled = []
    for name, setting in settings.items():
        final = finals[name].vprobe
        path = whole.startup(f"full_{name}", corner["temp"], corner["vdd"], setting)
        data = measure.read_wrdata(path, ["vprobe"])
        times, values = data["time"], data["vprobe"]
        say(f"code_{name}", setting[1])
        say(f"vprobe_final_{name}_v", final)
        end = times >= times[-1] - design.SETTLE_HOLD_S
        say(f"vprobe_end_{name}_v", float(np.mean(values[end])))
        say(f"settle_full_{name}_us", 1e6 * measure.settle_time(times, values, design.RAMP_S, design.SETTLE_BAND, final))
        stop = next((check for check in whole.settle_checks() if hold_at(data, final, check).held), None)
        if stop is None:
            unsettled.append(name)
            continue
        seen = times <= stop
        say(f"stop_rule_{name}_us", 1e6 * stop)
        say(f"settle_rule_{name}_us",
            1e6 * measure.settle_time(times[seen], values[seen], design.RAMP_S, design.SETTLE_BAND, final))
    if unsettled:
        raise measure.MeasurementError(f"the hold rule never held in the runs {', '.join(unsettled)}")



# Probe model: a grid of probe-alone rings for the fit, the regulator at DC for its gains and
# drift, and block readings off the grid for the check
MODEL_GRID_TEMPERATURES = (-20.0, 0.0, 15.0, 30.0, 45.0, 60.0, 85.0)
MODEL_GRID_LEVELS = 5
# the grid reaches this far past codes 0 and 31 of the trimmed range, where the regulator's drift
# takes vprobe at both temperature ends
MODEL_GRID_MARGIN_V = 5e-3
MODEL_CHECK_TEMPERATURES = (-10.0, 7.5, 22.5, 37.5, 52.5, 72.5)
MODEL_ENDS = (-20.0, 85.0)
# Icarus's frequency from probe_clk's edges against the Python equations: a larger difference
# means the parameter file does not carry the fit
MODEL_AGREEMENT = 1e-6
MODEL_ERROR_STEP_C = 0.5


MODEL_OUTPUTS = ("model/params_*.svh", "data/model_*.json")


def source_commit(outputs=MODEL_OUTPUTS):
    """The commit of the project's tree, marked when files other than the run's own outputs
    differ from it."""
    def git(*arguments):
        done = subprocess.run(["git", "-C", str(spice.ROOT), *arguments], capture_output=True, text=True)
        if done.returncode:
            raise spice.SimulationError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
        return done.stdout.strip()
    commit = git("rev-parse", "--short=12", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".",
                  *(f":(exclude){pattern}" for pattern in outputs))
    return commit + (" with uncommitted changes" if changed else "")


def point_name(condition):
    name = f"{condition.temp:+g}C_{1000 * condition.vdd:.0f}mV_r{condition.setting[0]}c{condition.setting[1]}"
    return name.replace("+", "p").replace("-", "m").replace(".", "p")


# The model bench's probe grid and its regulator runs by range are independent decks, run up to
# MODEL_JOBS side by side, each ngspice on one thread and under a name of its own. One after the
# other they took 10 of the bench's 16 minutes, and the bench at three corners is the last run
# of CI under the planted fault pulldown_half_length. Two at a time keeps those three benches
# within the 8 cores; one deck and four side by side gave the same figures to the last digit.
MODEL_JOBS = 2


def model_gains(sensor, law):
    """vprobe of every setting at 30 C and 1.2 V, a deck a range, the ranges side by side, with
    the sink following the running ring's current. A range whose KLU run fails is run again on
    the default solver, which is slower but held the operating points where KLU fell back to a
    transient one (slow_cold, range 1 code 0). Returns the vprobe by setting and how many ranges
    took the default solver."""
    def one(range_code):
        part = block.Sensor(f"{sensor.label}_range{range_code}")
        loads = {block.Condition(design.T_TRIM, model.VDDA_NOMINAL, (range_code, code)): 0.0 for code in range(trim.CODES)}
        try:
            return part.vprobe(loads, law, fallback=False), 0
        except spice.SimulationError as fault:
            print(f"range {range_code} again on the default solver: {fault}", file=sys.stderr)
            return part.vprobe(loads, law, solver=""), 1

    found, slow = {}, 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(MODEL_JOBS, trim.RANGES)) as pool:
        for values, fallback in pool.map(one, range(trim.RANGES)):
            found.update({condition.setting: value for condition, value in values.items()})
            slow += fallback
    return found, slow


def grid_rings(sensor, label, points):
    """The probe alone at each point of the model grid, in up to MODEL_JOBS decks side by side:
    {point: probe.Ring}."""
    parts = whole.chunks(points, MODEL_JOBS)
    runners = [probe.Runner(sensor.runner.vdd, sensor.runner.cells_lines, label=f"{label}_grid{index + 1}")
               for index in range(len(parts))]
    rings = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(parts)) as pool:
        for found in pool.map(lambda job: job[0].rings(job[1]), zip(runners, parts)):
            rings.update(found)
    return rings


def model_fit(label, run):
    """The block-level trim at 30 C, then the probe alone over the grid, the regulator's gains at
    30 C and 1.2 V with a sink that follows the running ring's current, and its drift at the trimmed
    setting over the grid's temperatures and the three supplies; the model fitted to them.
    Returns the sensor, the trim, the model, the law of the ring's current and the fit's figures."""
    corner = spice.corner()
    vdd = corner["vdd"]
    if spice.mismatch_sample():
        raise spice.SimulationError("the probe model is fitted on the nominal die only")
    print("trim search at 30 C", file=sys.stderr)
    sensor, by_setting, found, trim_readings = trim_at_30(vdd, label=label)
    trimmed = trim.setting_of(found.tap)
    v_trim = trim_readings[found.tap].vprobe
    levels = np.linspace(by_setting[(found.range, 0)] - MODEL_GRID_MARGIN_V,
                         by_setting[(found.range, trim.CODES - 1)] + MODEL_GRID_MARGIN_V, MODEL_GRID_LEVELS)

    print(f"probe grid of {len(MODEL_GRID_TEMPERATURES)} temperatures by {MODEL_GRID_LEVELS} levels", file=sys.stderr)
    grid = {(temp, float(v)): probe.Point(temp, float(v), guess_frequency(temp) * math.exp(design.S_PER_V * (v - v_trim)), vdd)
            for temp in MODEL_GRID_TEMPERATURES for v in levels}
    rings = grid_rings(sensor, label, list(grid.values()))
    stopped = [key for key, point in grid.items() if rings[point].stopped]
    if stopped:
        where = ", ".join(f"{temp:g} C {1e3 * v:.1f} mV" for temp, v in stopped)
        raise probe.RingStopped(f"the ring stopped at grid points {where}")
    temps, vprobes = (np.array(values) for values in zip(*grid))
    frequencies = np.array([rings[point].frequency for point in grid.values()])
    currents = np.array([rings[point].current for point in grid.values()])
    probe_fit, residual = model.fit_probe(temps, vprobes, frequencies, v_trim)
    # the running ring's mean current follows the same law in T and vprobe closely enough for a sink
    current_law, _ = model.fit_probe(temps, vprobes, currents, v_trim)

    print("regulator gains and drift", file=sys.stderr)
    t30 = model.kelvin(design.T_TRIM)
    law = block.SinkLaw(float(current_law.frequency(design.T_TRIM, v_trim)),
                        current_law.s0 + current_law.s1 / t30 + current_law.s2 * t30, v_trim)
    by_setting_nominal, slow_ranges = model_gains(sensor, law)
    drift = [block.Condition(temp, supply, trimmed) for temp in MODEL_GRID_TEMPERATURES for supply in SUPPLIES]
    drift_v = {condition: v_trim for condition in drift}
    # twice, so that the sink follows the vprobe it sets
    for _ in range(2):
        drift_v = sensor.vprobe({c: float(current_law.frequency(c.temp, drift_v[c])) for c in drift})
    regulator, drift_residual = model.fit_regulator(
        design.VREF, by_setting_nominal, [c.temp for c in drift], [c.vdd for c in drift],
        [drift_v[c] for c in drift], trimmed)
    fitted = model.Model(regulator, probe_fit, run)
    figures = {"trim_range": found.range, "trim_code": found.code, "grid_low_v": levels[0], "grid_high_v": levels[-1],
               "gain_ranges_default_solver": slow_ranges,
               "fit_residual_pct": 100 * float(np.max(np.abs(residual))),
               "drift_residual_mv": 1e3 * drift_residual,
               "vprobe_trim_nominal_v": by_setting_nominal[trimmed]}
    figures.update({f"model_{name}": value for name, value in model.parameters(fitted).items()})
    return sensor, found, trim_readings, fitted, current_law, figures


def model_run_name(bench):
    corner = spice.corner()
    return f"bench {bench} at {corner['name']} {corner['process']} {corner['vdd']:.2f} V"


def model_checks(sensor, found, trim_readings, fitted, current_law):
    """Block readings at the check points, the model in Icarus there, and the whole circuit's ring at
    the corner's temperature and supply: the model's relative error at each, as {name: error}, and
    the largest difference of Icarus from the Python equations."""
    corner = spice.corner()
    vdd = corner["vdd"]
    trimmed = trim.setting_of(found.tap)
    points = [block.Condition(temp, vdd, trimmed) for temp in MODEL_CHECK_TEMPERATURES]
    points += [block.Condition(temp, vdd, (found.range, code)) for temp in MODEL_ENDS for code in (0, trim.CODES - 1)]
    points += [block.Condition(temp, supply, trimmed) for temp in MODEL_ENDS for supply in SUPPLIES]
    points = list(dict.fromkeys(points))
    guesses = {c: float(fitted.frequency(c.setting, c.temp, c.vdd)) for c in points}
    sinks = {c: float(current_law.frequency(c.temp, fitted.regulator.vprobe(c.setting, c.temp, c.vdd))) for c in points}
    print(f"block readings at {len(points)} check points", file=sys.stderr)
    readings = sensor.read(guesses, sinks)
    trim_point = block.Condition(design.T_TRIM, vdd, trimmed)
    readings[trim_point] = trim_readings[found.tap]

    whole_point = block.Condition(corner["temp"], vdd, trimmed)
    if whole_point not in readings:
        readings.update(sensor.read({whole_point: guesses.get(whole_point, guess_frequency(corner["temp"]))}))
    print(f"whole circuit at {corner['temp']:g} C", file=sys.stderr)
    whole_run = check_ring("model_whole", sensor, whole_point, readings[whole_point])

    params = spice.work_folder() / "model_params.svh"
    model.write_params(fitted, params)
    conditions = list(readings)
    icarus = model.simulate(params, [model.Point(c.temp, c.vdd, c.setting) for c in conditions], spice.work_folder())
    f_model = {c: icarus[model.Point(c.temp, c.vdd, c.setting)][0] for c in conditions}
    agreement = max(abs(f_model[c] / float(fitted.frequency(c.setting, c.temp, c.vdd)) - 1) for c in conditions)

    errors = {point_name(c): f_model[c] / readings[c].frequency - 1 for c in conditions}
    errors["whole"] = f_model[whole_point] / whole_run["f"] - 1
    say("whole_f_mhz", whole_run["f"] / 1e6)
    say("whole_block_f_mhz", readings[whole_point].frequency / 1e6)
    for c in conditions:
        say(f"vprobe_{point_name(c)}_mv", 1e3 * readings[c].vprobe)
        say(f"model_vprobe_{point_name(c)}_mv", 1e3 * icarus[model.Point(c.temp, c.vdd, c.setting)][1])
    return errors, agreement


def model_error(fitted, vdd, curve):
    """The model trimmed to the setting nearest the target at 30 C, read against the master curve
    every MODEL_ERROR_STEP_C from -20 to 85 C at the three supplies with codes from the arithmetic:
    (setting, signed error, (temp, vdd))."""
    setting = fitted.trimmed_setting(vdd)
    steps = round((convert.TEMPERATURES[-1] - convert.TEMPERATURES[0]) / MODEL_ERROR_STEP_C)
    temps = [convert.TEMPERATURES[0] + MODEL_ERROR_STEP_C * k for k in range(steps + 1)]
    frequencies = {(temp, supply): float(fitted.frequency(setting, temp, supply)) for temp in temps for supply in SUPPLIES}
    error, where = worst_error(frequencies, float(fitted.frequency(setting, design.T_TRIM, vdd)), curve)
    return setting, error, where


def bench_model():
    """The probe model fitted at the corner, simulated in Icarus and compared with the transistors
    off its grid, and its error after trim against the master curve."""
    corner = spice.corner()
    curve = master.read_master_curve(spice.ROOT / "data" / "master_curve.json")
    sensor, found, trim_readings, fitted, current_law, figures = model_fit("model", model_run_name("model"))
    errors, agreement = model_checks(sensor, found, trim_readings, fitted, current_law)
    setting, error, where = model_error(fitted, corner["vdd"], curve)
    for name, value in figures.items():
        say(name, value)
    for name, value in errors.items():
        say(f"error_{name}_pct", 100 * value)
    say("icarus_vs_python_pct", 100 * agreement)
    if agreement > MODEL_AGREEMENT:
        raise model.ModelError(f"Icarus differs from the Python equations by {100 * agreement:.3g} %")
    worst_name, worst_value = model.worst(errors)
    print(f"largest model error at {worst_name}", file=sys.stderr)
    say("f_error_pct", 100 * abs(worst_value))
    say("model_trim_range", setting[0])
    say("model_trim_code", setting[1])
    say("model_error_worst_at_c", where[0])
    say("model_error_worst_at_v", where[1])
    say("model_error_signed_c", error)
    say("model_error_c", abs(error))


def bench_model_params():
    """The probe model fitted at the corner, written to model/params_<corner>.svh and
    data/model_<corner>.json."""
    corner = spice.corner()
    run = f"make model-params: {model_run_name('model_params')} from commit {source_commit()}"
    _, _, _, fitted, _, figures = model_fit("model_params", run)
    model.write_params(fitted, spice.ROOT / "model" / f"params_{corner['name']}.svh",
                       spice.ROOT / "data" / f"model_{corner['name']}.json")
    for name, value in figures.items():
        say(name, value)


def say(name, value):
    print(f"{name} = {value:.6g}")


def main(argv):
    benches = {"trim": bench_trim, "top": bench_top, "top_step": bench_top_step, "accuracy": bench_accuracy,
               "current": bench_current, "master": bench_master, "ldo_ac": bench_ldo_ac, "startup": bench_startup,
               "startup_full": bench_startup_full,
               "ota": bench_ota, "ladder": bench_ladder, "steps": bench_steps, "model": bench_model,
               "model_params": bench_model_params}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m cacrel.benches {'|'.join(benches)}", file=sys.stderr)
        return 2
    try:
        benches[argv[1]]()
    except (spice.SimulationError, measure.MeasurementError) as fault:
        print(f"error: {fault}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
