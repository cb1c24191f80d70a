"""Command benches of the whole analog circuit, run by signoff at one corner or sample.

    python3 -m cacrel.benches top|accuracy|trim|ldo_ac|current|master|startup|ota|ladder|steps
"""

import concurrent.futures
import functools
import math
import re
import sys
from fractions import Fraction

import numpy as np

from . import convert, design, master, measure, probe, spice, trim, whole

# ring start-up allowance and measured cycles of a probe transient. Started at its DC point with
# the regulator at the running ring's load, the ring's period still drifts with the regulator's
# slow settling; cycles 10 to 13 lie within 0.15 % of cycles 12 to 17 in all 272 ring runs of
# a whole accuracy run (doc/design_notes.rst, "Ring transients cut to fourteen cycles")
GROW_CYCLES = 10
MEASURE_CYCLES = 4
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


def ring(name, temp, vdd, setting, f_guess, cycles=MEASURE_CYCLES):
    """Probe frequency over the last whole cycles of a transient started at the DC point with the
    regulator at the running ring's load, with the supply current averaged over the same cycles."""
    excess = running_excess(name, temp, vdd, setting, f_guess)
    stop = (GROW_CYCLES + cycles) / f_guess
    for attempt in range(ATTEMPTS):
        path = whole.transient(f"{name}_{attempt}", temp, vdd, setting, stop, GROW_CYCLES + cycles,
                               nodes=("probe_clk", "i(vdda)", "vprobe"), excess=excess)
        data = measure.read_wrdata(path, ["probe_clk", "i(vdda)", "vprobe"])
        edges = measure.crossings(data["time"], data["probe_clk"], vdd / 2, "rising")
        if edges.size >= cycles + 3:
            last = edges[-(cycles + 1):]
            inside = (data["time"] >= last[0]) & (data["time"] <= last[-1])
            return {"f": cycles / (last[-1] - last[0]),
                    "supply_a": -measure.cycle_average(data["time"], data["i(vdda)"], last),
                    "ripple_v": float(np.ptp(data["vprobe"][inside]))}
        stop *= 2.5
    raise spice.SimulationError(f"{name}: the probe gave {edges.size} edges in {stop / 2.5:.3g} s, need {cycles + 3}")


def running_excess(name, temp, vdd, setting, f_guess):
    """The running ring's current above its DC-point current, from the probe alone at the whole
    circuit's DC-point vprobe."""
    vprobe = whole.dc_vprobe(f"{name}_dc", temp, vdd, [setting])[setting]
    runner = probe.Runner(vdd, spice.circuit_lines(top=False), label=f"{name}_alone")
    return probe.ring_excess(runner, temp, vprobe, f_guess)


# taps whose DC vprobe is simulated when the steps themselves are not needed; the others are
# interpolated, which is good to a fraction of a millivolt on the graded ladder
SPARSE_TAPS = (*range(0, trim.TAPS - 1, 8), trim.TAPS - 1)


def trim_at_30(vdd, every_setting=False):
    """Trim at 30 C: the DC vprobe of every range and code (or of SPARSE_TAPS, interpolated), a
    tap predicted from it and the supply slope, then confirmed with transients. Returns the DC
    vprobe by setting and the search result."""
    if every_setting:
        by_setting = whole.dc_vprobe("settings", design.T_TRIM, vdd)
    else:
        sparse = whole.dc_vprobe("taps", design.T_TRIM, vdd, [trim.setting_of(t) for t in SPARSE_TAPS])
        known = [sparse[trim.setting_of(t)] for t in SPARSE_TAPS]
        by_setting = {setting: float(np.interp(trim.tap_of(*setting), SPARSE_TAPS, known))
                      for setting in trim.all_settings()}
        by_setting.update(sparse)
    levels = trim.tap_levels(by_setting)
    start = design.VPROBE_START[spice.corner()["process"]]
    anchor = min(range(trim.TAPS), key=lambda t: abs(levels[t] - start))

    def frequency(tap):
        return ring(f"trim_tap{tap}", design.T_TRIM, vdd, trim.setting_of(tap), design.F_TARGET)["f"]
    return by_setting, trim.trim_search(levels, design.S_PER_V, frequency, design.F_TARGET, anchor=anchor)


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


def bench_trim():
    """The trim search at 30 C with its miss from the target. On the nominal die also the DC vprobe
    of all 128 settings, for the ladder's steps and span and the cover margins; a mismatch sample
    (only trim_target takes samples) searches from SPARSE_TAPS, which saves 111 operating points
    of about 1.5 s each in each of its 30 runs."""
    corner = spice.corner()
    nominal = not spice.mismatch_sample()
    by_setting, found = trim_at_30(corner["vdd"], every_setting=nominal)
    say("trim_range", found.range)
    say("trim_code", found.code)
    say("f_trim_mhz", found.frequency / 1e6)
    say("miss_steps", found.miss_steps)
    say("trim_transients", len(found.measured))
    if not nominal:
        return
    levels = trim.tap_levels(by_setting)
    step_max, step_min, span = ladder_figures(by_setting)
    v_target = trim.target_vprobe(levels, found, design.F_TARGET)
    # the segments' drawn sizes from the schematic: an extracted netlist names its devices X0,
    # X1, ..., and lvs holds the drawn sizes to the schematic's within 1 %
    netlist = (spice.ROOT / "cells" / "ldo_pass.sp").read_text()
    say("step_max_mv", 1e3 * step_max)
    say("step_min_mv", 1e3 * step_min)
    say("span_mv", 1e3 * span)
    say("step_margin_sigma", step_margin_sigma(by_setting, netlist))
    say("v_target_v", v_target)
    say("margin_low_mv", 1e3 * (v_target - design.TRIM_SIGMAS * design.TRIM_SIGMA_V - levels[0]))
    say("margin_high_mv", 1e3 * (levels[-1] - v_target - design.TRIM_SIGMAS * design.TRIM_SIGMA_V))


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
    _, found = trim_at_30(corner["vdd"])
    run = ring("current", corner["temp"], corner["vdd"], trim.setting_of(found.tap), guess_frequency(corner["temp"]),
               cycles=10)
    say("trim_range", found.range)
    say("trim_code", found.code)
    say("f_probe_mhz", run["f"] / 1e6)
    say("ripple_mv", run["ripple_v"] * 1e3)
    say("iq_ua", run["supply_a"] * 1e6)


def bench_top():
    corner = spice.corner()
    _, found = trim_at_30(corner["vdd"])
    say("trim_range", found.range)
    say("trim_code", found.code)
    say("f_trim_mhz", found.frequency / 1e6)

    window = design.DMAX / design.F_REF
    t_start = GROW_CYCLES / guess_frequency(corner["temp"])
    for attempt in range(ATTEMPTS):
        stop = t_start + window + 1e-6
        counts, path = whole.counted(f"top_{attempt}", corner["temp"], corner["vdd"], trim.setting_of(found.tap),
                                     t_start, stop)
        data = measure.read_wrdata(path, ["probe_clk"])
        edges = measure.crossings(data["time"], data["probe_clk"], corner["vdd"] / 2, "rising")
        if np.count_nonzero(edges < t_start) >= 3:
            break
        t_start *= 2.5
    else:
        raise spice.SimulationError(f"the probe had not started {t_start / 2.5:.3g} s after its kick")

    inside = edges[(edges > t_start) & (edges < counts["t_done"])]
    if inside.size < 2 or counts["d_count"] <= 0:
        raise spice.SimulationError(f"the window held {inside.size} probe edges and D = {counts['d_count']:g}")
    f_simulated = (inside.size - 1) / (inside[-1] - inside[0])
    f_counted = counts["n_count"] / counts["d_count"] * design.F_REF
    say("n_count", counts["n_count"])
    say("d_count", counts["d_count"])
    say("f_sim_mhz", f_simulated / 1e6)
    say("f_count_mhz", f_counted / 1e6)
    say("count_error_pct", 100 * abs(f_counted / f_simulated - 1))


SUPPLIES = (1.08, 1.20, 1.32)
SUPPLY_TEMPERATURES = (-20.0, 30.0, 85.0)
PHASES = 8


def sweep(setting, points, known=None, workers=1):
    """Probe frequency at each (temperature, supply) with the pins at one setting. The runs are
    independent, so with workers > 1 that many run side by side, one ngspice thread each."""
    frequencies = dict(known or {})
    todo = [(temp, vdd) for temp, vdd in points if (temp, vdd) not in frequencies]

    def one(point):
        temp, vdd = point
        name = f"ring_r{setting[0]}c{setting[1]}_{temp:+.0f}C_{vdd * 1000:.0f}mV"
        return ring(name, temp, vdd, setting, guess_frequency(temp))["f"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        for point, frequency in zip(todo, pool.map(one, todo)):
            frequencies[point] = frequency
    return frequencies


# ring runs at a time in the accuracy bench's sweep, so that its 22 rings take a third of the wall
# time: one at a time, each accuracy run took 38 to 45 minutes in CI (commit 021b23b)
ACCURACY_WORKERS = 3


def trimmed_sweep(points, workers=1):
    """Trim at 30 C on the corner's supply, then the probe frequency at each (temperature, supply)."""
    corner = spice.corner()
    _, found = trim_at_30(corner["vdd"])
    known = {(design.T_TRIM, corner["vdd"]): found.frequency}
    return found, sweep(trim.setting_of(found.tap), points, known, workers)


def coded_temperature(f_probe, calibration, curve, phase):
    window = measure.counter_window(f_probe, phase, design.F_REF, design.DMAX)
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
    for offset in offsets:
        calibration = convert.sum_calibration(calibration_windows(f_trim, offset / convert.CALIBRATION_WINDOWS))
        if calibration is None:
            raise measure.MeasurementError("the 30 C windows give no calibration")
        for (temp, vdd), f_probe in frequencies.items():
            for phase in offsets:
                error = coded_temperature(f_probe, calibration, curve, phase) - temp
                if worst[1] is None or abs(error) > abs(worst[0]):
                    worst = (error, (temp, vdd))
    return worst


def bench_accuracy():
    corner = spice.corner()
    curve = master.read_master_curve(spice.ROOT / "data" / "master_curve.json")
    points = [(temp, corner["vdd"]) for temp in convert.TEMPERATURES]
    points += [(temp, vdd) for temp in SUPPLY_TEMPERATURES for vdd in SUPPLIES]
    found, frequencies = trimmed_sweep(points, ACCURACY_WORKERS)
    f_trim = frequencies[(design.T_TRIM, corner["vdd"])]

    worst = worst_error(frequencies, f_trim, curve)

    # supply sensitivity from frequencies through the curve's local slope, no counting or rounding
    sensitivity = {temp: convert.supply_sensitivity(frequencies[(temp, SUPPLIES[0])], frequencies[(temp, SUPPLIES[-1])],
                                                    SUPPLIES[0], SUPPLIES[-1], f_trim, curve.ratios)
                   for temp in SUPPLY_TEMPERATURES}

    say("trim_range", found.range)
    say("trim_code", found.code)
    for temp in convert.TEMPERATURES:
        ratio = frequencies[(temp, corner["vdd"])] / f_trim
        say(f"exact_error_{temp:+.0f}C".replace("+", "p").replace("-", "m"), convert.exact_temperature(ratio, curve.ratios) - temp)
    say("error_worst_at_c", worst[1][0])
    say("error_worst_at_v", worst[1][1])
    say("error_signed_c", worst[0])
    say("error_abs_max_c", abs(worst[0]))
    for temp, value in sensitivity.items():
        say(f"sens_{temp:+.0f}C".replace("+", "p").replace("-", "m"), value)
    say("sens_c_per_v", max(sensitivity.values()))


# ring runs at a time in each of the master bench's two tap sweeps (a make target outside CI)
MASTER_WORKERS = 3


def bench_master():
    """Fit the master curve at typical and write rtl/master_curve.svh and data/master_curve.json.

    The two taps on either side of the target are swept, and ln f at each temperature is
    interpolated between them to the point where the 30 C frequency is exactly the target, so
    the curve carries no trim quantization of its own."""
    corner = spice.corner()
    vdd = corner["vdd"]
    by_setting, found = trim_at_30(vdd, every_setting=True)
    levels = trim.tap_levels(by_setting)
    measured = found.measured
    below = max((t for t in measured if measured[t] <= design.F_TARGET), default=None)
    above = min((t for t in measured if measured[t] > design.F_TARGET), default=None)
    if below is None or above is None or above != below + 1:
        raise measure.MeasurementError("the trim search did not measure two adjacent taps around the target")
    temperatures = sorted({*convert.TEMPERATURES, design.T_TRIM})
    points = [(temp, vdd) for temp in temperatures]
    # the two taps' sweeps side by side, MASTER_WORKERS ring runs at a time in each
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        low = pool.submit(sweep, trim.setting_of(below), points, {(design.T_TRIM, vdd): measured[below]},
                          MASTER_WORKERS)
        high = pool.submit(sweep, trim.setting_of(above), points, {(design.T_TRIM, vdd): measured[above]},
                           MASTER_WORKERS)
        low, high = low.result(), high.result()
    weight = math.log(measured[above] / design.F_TARGET) / math.log(measured[above] / measured[below])
    frequencies = [math.exp(weight * math.log(low[(t, vdd)]) + (1 - weight) * math.log(high[(t, vdd)]))
                   for t in temperatures]
    vprobe = weight * levels[below] + (1 - weight) * levels[above]
    # no comma: master.py takes the run name as one line of words
    run = (f"make master: bench master at {corner['name']} {corner['process']} {vdd:.2f} V with taps {below} and {above} "
           f"interpolated to the target")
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
    _, found = trim_at_30(corner["vdd"])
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


def supply_slope(levels, found):
    """S = d ln f / d vprobe from the measured taps on either side of the trimmed one."""
    measured = found.measured
    pair = [t for t in (found.tap - 1, found.tap + 1) if t in measured]
    if not pair:
        raise measure.MeasurementError("no measured neighbour of the trimmed tap")
    low, high = min(pair[0], found.tap), max(pair[-1], found.tap)
    return math.log(measured[high] / measured[low]) / (levels[high] - levels[low])


def bench_ota():
    """OTA gain and feedback factor at the trimmed setting, with the estimate S / (alpha A beta) of
    the regulator's share of the supply sensitivity at -20 and 85 C."""
    corner = spice.corner()
    curve = master.read_master_curve(spice.ROOT / "data" / "master_curve.json")
    by_setting, found = trim_at_30(corner["vdd"])
    slope = supply_slope(trim.tap_levels(by_setting), found)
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


def bench_startup():
    """Settling of vprobe after a 10 us ramp, at the corner's trimmed range and code and at the
    lowest and highest code of that range. A trimmed die keeps its range, so the ladder's far
    ends, where a fast die's ring would run ten times faster than it ever does, are left out."""
    corner = spice.corner()
    _, found = trim_at_30(corner["vdd"])
    settings = {"trim": (found.range, found.code), "low": (found.range, 0), "high": (found.range, trim.CODES - 1)}
    # the three transients are independent, one ngspice thread each, so they run side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(settings)) as pool:
        paths = {name: pool.submit(whole.startup, f"startup_{name}", corner["temp"], corner["vdd"], setting,
                                   design.RAMP_S, design.STARTUP_STOP_S)
                 for name, setting in settings.items()}
        paths = {name: future.result() for name, future in paths.items()}
    settle = {}
    for name, path in paths.items():
        data = measure.read_wrdata(path, ["vprobe"])
        settle[name] = measure.settle_time(data["time"], data["vprobe"], design.RAMP_S)
        say(f"vprobe_{name}_v", data["vprobe"][-1])
        say(f"settle_{name}_us", 1e6 * settle[name])
    say("trim_range", found.range)
    say("trim_code", found.code)
    say("settle_us", 1e6 * max(settle.values()))


def say(name, value):
    print(f"{name} = {value:.6g}")


def main(argv):
    benches = {"trim": bench_trim, "top": bench_top, "accuracy": bench_accuracy, "current": bench_current,
               "master": bench_master, "ldo_ac": bench_ldo_ac, "startup": bench_startup,
               "ota": bench_ota, "ladder": bench_ladder, "steps": bench_steps}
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
