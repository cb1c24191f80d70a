"""Command benches of the whole analog circuit, run by signoff at one corner or sample.

    python3 -m cacrel.benches top|accuracy|trim|ldo_ac|current|master
"""

import math
import sys

import numpy as np

from . import convert, design, measure, spice, trim, whole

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
        path, dc = whole.transient(f"{name}_{attempt}", temp, vdd, code, stop, GROW_CYCLES + cycles)
        data = measure.read_wrdata(path, ["probe_clk", "vprobe", "i(vdda)"])
        edges = measure.crossings(data["time"], data["probe_clk"], vdd / 2, "rising")
        if edges.size >= cycles + 3:
            last = edges[-(cycles + 1):]
            return {"f": cycles / (last[-1] - last[0]),
                    "supply_a": -measure.cycle_average(data["time"], data["i(vdda)"], last),
                    "vprobe": measure.cycle_average(data["time"], data["vprobe"], last),
                    "vprobe_dc": dc["vprobe_dc"], "edges": edges.size, "stop": stop}
        stop *= 2.5
    raise spice.SimulationError(f"{name}: the probe gave {edges.size} edges in {stop / 2.5:.3g} s, need {cycles + 3}")


def trim_search(prefix, vdd, vprobe_of_code):
    """Trim at 30 C: predict from the DC vprobe of every code and the supply slope, then confirm."""
    def frequency(code):
        return ring(f"{prefix}_code{code}", design.T_TRIM, vdd, code, design.F_TARGET)["f"]
    return trim.search(vprobe_of_code, design.S_PER_V, design.F_TARGET, frequency)


def bench_trim():
    corner = spice.corner()
    vprobe = whole.dc_vprobe("codes", design.T_TRIM, corner["vdd"])
    steps = np.diff([vprobe[code] for code in range(32)])
    say("step_max_mv", 1e3 * steps.max())
    say("step_min_mv", 1e3 * steps.min())
    say("span_mv", 1e3 * (vprobe[31] - vprobe[0]))
    found = trim_search("trim", corner["vdd"], vprobe)
    say("trim_code", found.code)
    say("f_trim_mhz", found.frequency / 1e6)
    say("miss_steps", found.miss_steps)


def bench_current():
    corner = spice.corner()
    vprobe = whole.dc_vprobe("codes", design.T_TRIM, corner["vdd"])
    found = trim_search("trim", corner["vdd"], vprobe)
    run = ring("current", corner["temp"], corner["vdd"], found.code, guess_frequency(corner["temp"]), cycles=10)
    say("trim_code", found.code)
    say("f_probe_mhz", run["f"] / 1e6)
    say("iq_ua", run["supply_a"] * 1e6)


def bench_top():
    corner = spice.corner()
    vprobe = whole.dc_vprobe("codes", design.T_TRIM, corner["vdd"])
    found = trim_search("trim", corner["vdd"], vprobe)
    say("trim_code", found.code)
    say("f_trim_mhz", found.frequency / 1e6)

    window = design.DMAX / design.F_REF
    t_start = GROW_CYCLES / guess_frequency(corner["temp"])
    for attempt in range(ATTEMPTS):
        stop = t_start + window + 1e-6
        counts, path = whole.counted(f"top_{attempt}", corner["temp"], corner["vdd"], found.code, t_start, stop)
        data = measure.read_wrdata(path, ["probe_clk", "vprobe"])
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


def say(name, value):
    print(f"{name} = {value:.6g}")


def main(argv):
    benches = {"trim": bench_trim, "top": bench_top, "accuracy": bench_accuracy, "current": bench_current}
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
