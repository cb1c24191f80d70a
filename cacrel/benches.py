"""Command benches of the whole analog circuit, run by signoff at one corner or sample.

    python3 -m cacrel.benches top|accuracy|trim|ldo_ac|current|master
"""

import math
from fractions import Fraction
import sys

import numpy as np

from . import convert, design, master, measure, spice, trim, whole

# ring start-up allowance and measured cycles of a probe transient
GROW_CYCLES = 12
MEASURE_CYCLES = 6
# longer runs tried when a transient shows too few edges
ATTEMPTS = 3


def guess_frequency(temp):
    return design.F_TARGET * math.exp(design.ALPHA_PER_K * (temp - design.T_TRIM))


def ring(name, temp, vdd, code, f_guess, cycles=MEASURE_CYCLES):
    """Probe frequency over the last whole cycles of a transient started at the DC point,
    with the supply current averaged over the same cycles."""
    stop = (GROW_CYCLES + cycles) / f_guess
    for attempt in range(ATTEMPTS):
        path = whole.transient(f"{name}_{attempt}", temp, vdd, code, stop, GROW_CYCLES + cycles)
        data = measure.read_wrdata(path, ["probe_clk", "i(vdda)"])
        edges = measure.crossings(data["time"], data["probe_clk"], vdd / 2, "rising")
        if edges.size >= cycles + 3:
            last = edges[-(cycles + 1):]
            return {"f": cycles / (last[-1] - last[0]),
                    "supply_a": -measure.cycle_average(data["time"], data["i(vdda)"], last)}
        stop *= 2.5
    raise spice.SimulationError(f"{name}: the probe gave {edges.size} edges in {stop / 2.5:.3g} s, need {cycles + 3}")


def trim_at_30(vdd):
    """Trim at 30 C: the DC vprobe of every code, a code predicted from it and the supply slope,
    then confirmed with transients. Returns the 32 vprobe values and the search result."""
    vprobe = whole.dc_vprobe("codes", design.T_TRIM, vdd)
    vprobe = [vprobe[code] for code in range(32)]

    def frequency(code):
        return ring(f"trim_code{code}", design.T_TRIM, vdd, code, design.F_TARGET)["f"]
    return vprobe, trim.trim_search(vprobe, design.S_PER_V, frequency, design.F_TARGET)


def bench_trim():
    corner = spice.corner()
    vprobe, found = trim_at_30(corner["vdd"])
    steps = np.diff(vprobe)
    say("step_max_mv", 1e3 * steps.max())
    say("step_min_mv", 1e3 * steps.min())
    say("span_mv", 1e3 * (vprobe[31] - vprobe[0]))
    say("trim_code", found.code)
    say("f_trim_mhz", found.frequency / 1e6)
    say("miss_steps", found.miss_steps)


def bench_current():
    corner = spice.corner()
    _, found = trim_at_30(corner["vdd"])
    run = ring("current", corner["temp"], corner["vdd"], found.code, guess_frequency(corner["temp"]), cycles=10)
    say("trim_code", found.code)
    say("f_probe_mhz", run["f"] / 1e6)
    say("iq_ua", run["supply_a"] * 1e6)


def bench_top():
    corner = spice.corner()
    _, found = trim_at_30(corner["vdd"])
    say("trim_code", found.code)
    say("f_trim_mhz", found.frequency / 1e6)

    window = design.DMAX / design.F_REF
    t_start = GROW_CYCLES / guess_frequency(corner["temp"])
    for attempt in range(ATTEMPTS):
        stop = t_start + window + 1e-6
        counts, path = whole.counted(f"top_{attempt}", corner["temp"], corner["vdd"], found.code, t_start, stop)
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


def trimmed_sweep(points):
    """Trim at 30 C on the corner's supply, then the probe frequency at each (temperature, supply)."""
    corner = spice.corner()
    _, found = trim_at_30(corner["vdd"])
    frequencies = {(design.T_TRIM, corner["vdd"]): found.frequency}
    for temp, vdd in points:
        if (temp, vdd) not in frequencies:
            name = f"ring_{temp:+.0f}C_{vdd * 1000:.0f}mV"
            frequencies[(temp, vdd)] = ring(name, temp, vdd, found.code, guess_frequency(temp))["f"]
    return found, frequencies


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
    found, frequencies = trimmed_sweep(points)
    f_trim = frequencies[(design.T_TRIM, corner["vdd"])]

    worst = worst_error(frequencies, f_trim, curve)

    # supply sensitivity from frequencies through the curve's local slope, no counting or rounding
    sensitivity = {temp: convert.supply_sensitivity(frequencies[(temp, SUPPLIES[0])], frequencies[(temp, SUPPLIES[-1])],
                                                    SUPPLIES[0], SUPPLIES[-1], f_trim, curve.ratios)
                   for temp in SUPPLY_TEMPERATURES}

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


def bench_master():
    """Fit the master curve at typical and write rtl/master_curve.svh and data/master_curve.json."""
    corner = spice.corner()
    temperatures = sorted({*convert.TEMPERATURES, design.T_TRIM})
    found, frequencies = trimmed_sweep([(temp, corner["vdd"]) for temp in temperatures])
    run = f"make master: bench master at {corner['name']} {corner['process']} {corner['vdd']:.2f} V trim code {found.code}"
    curve = master.fit_master_curve(temperatures, [frequencies[(temp, corner["vdd"])] for temp in temperatures], run)
    master.write_master_curve(curve, spice.ROOT / "rtl" / "master_curve.svh", spice.ROOT / "data" / "master_curve.json")
    for temp in temperatures:
        say(f"f_{temp:+.0f}C_mhz".replace("+", "p").replace("-", "m"), frequencies[(temp, corner["vdd"])] / 1e6)
    for k, ratio in enumerate(curve.ratios):
        say(f"l{k}", ratio)


def bench_ldo_ac():
    """Loop gain at the light (trimmed code - 3) and heavy (trimmed code + 3) probe loads."""
    corner = spice.corner()
    _, found = trim_at_30(corner["vdd"])
    light = whole.loop_gain("light", corner["temp"], corner["vdd"], max(found.code - design.LOAD_CODES, 0))
    heavy = whole.loop_gain("heavy", corner["temp"], corner["vdd"], min(found.code + design.LOAD_CODES, 31))
    say("trim_code", found.code)
    for name, run in (("light", light), ("heavy", heavy)):
        say(f"pm_{name}_deg", run["pm_deg"])
        say(f"ugf_{name}_khz", run["ugf_hz"] / 1e3)
        say(f"dc_gain_{name}_db", run["dc_gain_db"])
        say(f"gate_{name}_v", run["gate_v"])
    say("gate_margin_mv", 1e3 * min(light["gate_margin_v"], heavy["gate_margin_v"]))


def say(name, value):
    print(f"{name} = {value:.6g}")


def main(argv):
    benches = {"trim": bench_trim, "top": bench_top, "accuracy": bench_accuracy, "current": bench_current,
               "master": bench_master, "ldo_ac": bench_ldo_ac}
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
