"""The probe alone on an ideal vprobe, loaded by the shifter: trim at 30 C, then frequency over
temperature, read against the master curve.

    python3 -m cacrel.probe slope|range          command benches, run by signoff at one corner
    python3 -m cacrel.probe study --cells DIR    candidate probes at several corners, by hand
"""

import argparse
import concurrent.futures
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import convert, design, master, measure, spice

# ring start-up allowance and measured cycles of a probe transient. On an ideal vprobe the ring
# grows about forty times a cycle from its kick, and its period is within 1e-4 of its final value
# from the third cycle on (doc/design_notes.rst, "Probe-alone rings cut to eleven cycles").
GROW_CYCLES = 5
MEASURE_CYCLES = 6
ATTEMPTS = 3
# a settled ring: the last periods agree to this fraction; a stopped one swings less than STOPPED_V
PERIOD_SETTLED = 2e-3
STOPPED_V = 2e-3

# the kick pulse ends after 1 ns; its step on ph_a is read here
KICK_READ_S = 1.5e-9

# trim search on ln f, with the local supply slope from a pair of points DELTA_V apart
DELTA_V = 2e-3
TRIM_TOLERANCE = 3e-4
TRIM_ROUNDS = 6
# vprobe below the trim point at which the stage gain is judged: one trim step
GAIN_OFFSET_V = 4e-3

STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OWN_CELLS = ("probe", "shifter", "bias")


class RingStopped(measure.MeasurementError):
    """The ring did not oscillate at a point."""


@dataclass(frozen=True)
class Point:
    temp: float
    vprobe: float
    f_guess: float
    vdd: float = None


@dataclass(frozen=True)
class Ring:
    """What a ring transient showed: its settled frequency (None while it still grows or drifts),
    its late peak-to-peak swing, and whether it died away."""
    frequency: float
    swing: float
    stopped: bool
    current: float = None
    kick: float = None


def ring_frequency(times, values, cycles=MEASURE_CYCLES, supply=None):
    """Frequency over the last whole cycles of a ring waveform, once it has settled.

    Rising crossings of the mid level of the last half of the run are taken over the whole run.
    The ring counts as settled when the mean of its last three periods and of the three before
    agree to PERIOD_SETTLED, and as stopped when its last fifth swings less than STOPPED_V and
    less than half of its first fifth.
    """
    times, values = measure._waveform(times, values)
    span = times[-1] - times[0]
    late = times >= times[0] + span / 2
    first = times <= times[0] + span / 5
    last = times >= times[-1] - span / 5
    swing = float(np.ptp(values[late]))
    if np.ptp(values[last]) < STOPPED_V and np.ptp(values[last]) < np.ptp(values[first]) / 2:
        return Ring(None, float(np.ptp(values[last])), True)
    if swing < STOPPED_V:
        return Ring(None, swing, False)
    edges = measure.crossings(times, values, (values[late].max() + values[late].min()) / 2, "rising")
    if edges.size < max(cycles, 6) + 1:
        return Ring(None, swing, False)
    periods = np.diff(edges)
    recent, before = periods[-3:].mean(), periods[-6:-3].mean()
    if abs(recent / before - 1) > PERIOD_SETTLED:
        return Ring(None, swing, False)
    ends = edges[-(cycles + 1):]
    current = None if supply is None else -measure.cycle_average(times, supply, ends)
    return Ring(cycles / (ends[-1] - ends[0]), swing, False, current, kick_size(times, values))


def kick_size(times, values):
    """Step of the ring node from its DC value (the first sample) once the kick source has risen."""
    return float(abs(np.interp(KICK_READ_S, times, values) - values[0]))


def deck_lines(vdd, cells_lines):
    """The probe on vprobe with the shifter, its bias block and the counter's input buffer as load."""
    return [*cells_lines, f'.include "{STDCELL}"',
            f"vdda vdda 0 {vdd}",
            "ibias vdda ibias 1u", "ribias vdda ibias 1g", "cibias ibias 0 50f",
            "xbias vdda 0 ibias ota_tail cmp_tail gain_tail bias",
            # the OTA tail output needs a load; 1 Mohm keeps its mirror in saturation
            "rota ota_tail 0 1meg",
            "vprobe vprobe 0 0.5",
            "xprobe vprobe 0 ph_a ph_b probe",
            "xshift vdda 0 ph_a ph_b cmp_tail gain_tail probe_clk shifter",
            "xclock clk_b probe_clk vdda 0 sg13g2_inv_1",
            "xw_pha ph_a 0 cparasitic c=2f", "xw_phb ph_b 0 cparasitic c=2f",
            # Start kick: a 1 ns current pulse puts its charge on ph_a and then leaves the node.
            # A coupling capacitor would stay on ph_a and slow the ring by up to 0.9 %.
            f"ikick 0 ph_a pwl(0 0 10p {design.KICK_CHARGE / 1e-9:.4g} 1n {design.KICK_CHARGE / 1e-9:.4g} 1.01n 0)"]


def node_name(vector):
    """The node of a voltage vector such as v(gain_tail); other vectors keep their name."""
    return vector[2:-1] if vector.startswith("v(") and vector.endswith(")") else vector


class Runner:
    """Runs probe decks in one folder with one set of cells and models."""

    def __init__(self, vdd, cells_lines, folder=None, label="probe"):
        self.vdd = vdd
        self.cells_lines = cells_lines
        self.folder = folder
        self.label = label
        self.count = 0

    def run(self, body):
        self.count += 1
        name = f"{self.label}_{self.count}"
        if self.folder is None:
            return name, spice.run(name, body)
        return name, spice.run_in(self.folder, name, body)

    def here(self):
        return self.folder if self.folder is not None else spice.work_folder()

    def rings(self, points, keep=()):
        """Ring at each point, in one run; points that have not settled are run again longer.
        A point that has neither settled nor stopped after ATTEMPTS runs raises RingStopped.
        With keep, the waveforms of those nodes are returned too, as {point: data}."""
        results, waves = {}, {}
        pending = list(points)
        stretch = 1.0
        nodes = ["v(ph_a)", "i(vprobe)", *keep]
        for _ in range(ATTEMPTS):
            if not pending:
                break
            control = [f"save {' '.join(nodes)}"]
            files = []
            for index, point in enumerate(pending):
                stop = stretch * (GROW_CYCLES + MEASURE_CYCLES) / point.f_guess
                step = 1 / (point.f_guess * 200 * stretch)
                files.append(f"{self.label}_{self.count + 1}_{index}.txt")
                supply = [f"alter vdda dc={point.vdd:g}"] if point.vdd else [f"alter vdda dc={self.vdd:g}"]
                control += [f"option temp={point.temp:g}", f"alter vprobe dc={point.vprobe:.6f}", *supply,
                            f"tran {step:.4g} {stop:.4g}", f"wrdata {files[-1]} {' '.join(nodes)}", "destroy all"]
            body = "\n".join([*deck_lines(self.vdd, self.cells_lines), ".control", "set num_threads=1",
                              *control, ".endc"])
            self.run(body)
            still = []
            for point, name in zip(pending, files):
                data = measure.read_wrdata(self.here() / name, ["ph_a", "i(vprobe)", *map(node_name, keep)])
                ring = ring_frequency(data["time"], data["ph_a"], supply=data["i(vprobe)"])
                if ring.frequency is None and not ring.stopped:
                    still.append(point)
                else:
                    results[point] = ring
                    waves[point] = data
            pending = still
            stretch *= 3
        if pending:
            where = ", ".join(f"{p.temp:g} C {1e3 * p.vprobe:.1f} mV" for p in pending)
            raise RingStopped(f"the ring did not settle at {where}")
        return (results, waves) if keep else results

    def frequencies(self, points):
        """Settled frequency at each point; a ring that stopped raises RingStopped."""
        rings = self.rings(points)
        stopped = [p for p, ring in rings.items() if ring.stopped]
        if stopped:
            where = ", ".join(f"{p.temp:g} C {1e3 * p.vprobe:.1f} mV" for p in stopped)
            raise RingStopped(f"the ring stopped at {where}")
        return {p: ring.frequency for p, ring in rings.items()}

    def inverter_trip(self, temp):
        """Trip point of a copy of the shifter's first 1.2 V inverter, from a DC sweep."""
        body = "\n".join([*deck_lines(self.vdd, self.cells_lines), "vinverter inverter_in 0 0",
                          "xinverter inverter_in inverter_out vdda 0 shifter_inverter",
                          ".control", "set num_threads=1", f"option temp={temp:g}", f"dc vinverter 0 {self.vdd:g} 1m",
                          "let difference = v(inverter_out) - v(inverter_in)",
                          "meas dc inverter_trip when difference=0", ".endc"])
        _, log = self.run(body)
        found = spice.measures(log)
        if "inverter_trip" not in found:
            raise spice.SimulationError("the inverter sweep gave no trip point")
        return found["inverter_trip"]

    def dc_current(self, temp, vprobe):
        """Current into the probe at vprobe with the ring held at its DC point."""
        body = "\n".join([*deck_lines(self.vdd, self.cells_lines), ".control", "set num_threads=1",
                          f"option temp={temp:g}", f"alter vprobe dc={vprobe:.6f}", "op",
                          "let supply = -i(vprobe)", 'echo "dc_current_value = $&supply"', ".endc"])
        _, log = self.run(body)
        found = spice.measures(log)
        if "dc_current_value" not in found:
            raise spice.SimulationError("the operating point gave no probe current")
        return found["dc_current_value"]

    def stage_gain(self, temp, vprobe):
        """Small-signal gain of the stage from ph_a to ph_b at the ring's DC point."""
        body = "\n".join([*deck_lines(self.vdd, self.cells_lines), "iinject 0 ph_a dc 0 ac 1n",
                          ".control", "set num_threads=1", f"option temp={temp:g}",
                          f"alter vprobe dc={vprobe:.6f}", "ac dec 5 100 1k",
                          "let gain = mag(v(ph_b)/v(ph_a))", "let gain_low = gain[0]",
                          'echo "stage_gain_value = $&gain_low"', ".endc"])
        _, log = self.run(body)
        found = spice.measures(log)
        if "stage_gain_value" not in found:
            raise spice.SimulationError("the stage-gain run printed no gain")
        return found["stage_gain_value"]


def guess(f30, temp):
    return f30 * math.exp(design.ALPHA_PER_K * (temp - design.T_TRIM))


def search_trim(runner, v_start, f_target=design.F_TARGET, s_guess=design.S_PER_V):
    """vprobe that sets the ring to f_target at 30 C, by Newton steps on ln f with the local
    slope from a pair of points. Returns (vprobe, S at the trim point)."""
    v = v_start
    f_guess = f_target
    for _ in range(TRIM_ROUNDS):
        pair = [Point(design.T_TRIM, v, f_guess), Point(design.T_TRIM, v + DELTA_V, f_guess)]
        found = runner.frequencies(pair)
        low, high = found[pair[0]], found[pair[1]]
        slope = math.log(high / low) / DELTA_V
        if not slope > 0:
            raise measure.MeasurementError(f"the ring slows as vprobe rises near {v:.4f} V")
        miss = math.log(f_target / low)
        if abs(miss) < TRIM_TOLERANCE:
            return v + miss / slope, slope
        # limit a step to 60 mV, where ln f is far from linear
        step = max(-0.06, min(0.06, miss / slope))
        v += step
        f_guess = low * math.exp(slope * step)
    raise measure.MeasurementError(f"the trim search did not reach {f_target:g} Hz in {TRIM_ROUNDS} rounds")


def reading(ratio, ratios):
    return convert.exact_temperature(ratio, ratios)


def trimmed_errors(f_by_temp, f30, ratios):
    """Error of the exact reading at each temperature, against the curve."""
    return {temp: reading(f / f30, ratios) - temp for temp, f in f_by_temp.items()}


def worst(errors):
    """(temperature, error) of the largest error in magnitude; the first one on a tie."""
    if not errors:
        raise measure.MeasurementError("no errors to judge")
    return measure.largest(errors.items(), lambda item: abs(item[1]))


def slope_points(v_trim, f30):
    return {(temp, sign): Point(temp, v_trim + sign * DELTA_V, guess(f30, temp))
            for temp in (design.T_TRIM, convert.TEMPERATURES[-1]) for sign in (-1, 1)}


def slope_change(found, ratios):
    """Change of the 85 C reading per mV of vprobe about the trim point, in C/mV, from the
    frequencies at the slope points keyed (temperature, sign)."""
    hot = convert.TEMPERATURES[-1]
    read = {sign: reading(found[(hot, sign)] / found[(design.T_TRIM, sign)], ratios) for sign in (-1, 1)}
    return (read[1] - read[-1]) / (2e3 * DELTA_V)


def sweep(runner, v_trim, f_target=design.F_TARGET, v_typical=None):
    """Rings at the trim point over the master curve's temperatures and at the slope points and,
    with v_typical, frequencies at the typical trim point (normalization alone)."""
    temps = [design.T_TRIM, *convert.TEMPERATURES]
    trimmed = {temp: Point(temp, v_trim, guess(f_target, temp)) for temp in temps}
    slopes = slope_points(v_trim, f_target)
    rings = runner.rings([*trimmed.values(), *slopes.values()])
    result = {"rings": {temp: rings[p] for temp, p in trimmed.items()},
              "slope_rings": {key: rings[p] for key, p in slopes.items()}}
    if v_typical is not None:
        f_typ30 = runner.frequencies([Point(design.T_TRIM, v_typical, f_target)])
        f_typ30 = next(iter(f_typ30.values()))
        normal = {temp: Point(temp, v_typical, guess(f_typ30, temp)) for temp in temps}
        rings = runner.rings(list(normal.values()))
        result["normalized"] = {temp: rings[p] for temp, p in normal.items()}
    return result


def characterize(runner, v_start, f_target=design.F_TARGET, v_typical=None, stages=None):
    """Trim, sweep and stage gain of one probe at one corner."""
    v_trim, s_trim = search_trim(runner, v_start, f_target)
    result = sweep(runner, v_trim, f_target, v_typical)
    result["v_trim"] = v_trim
    result["s_per_v"] = s_trim
    hot = convert.TEMPERATURES[-1]
    result["stage_gain"] = runner.stage_gain(hot, v_trim - GAIN_OFFSET_V)
    if stages:
        result["gain_over_need"] = result["stage_gain"] * math.cos(math.pi / stages)
    return result


def stopped_at(rings):
    return sorted(key for key, ring in rings.items() if ring.stopped)


def errors_of(rings, ratios):
    """Exact-reading error at each temperature of a sweep, normalized at 30 C; a stopped ring
    raises RingStopped."""
    stopped = stopped_at(rings)
    if stopped:
        raise RingStopped(f"the ring stopped at {', '.join(f'{t:g}' for t in stopped)} C")
    f30 = rings[design.T_TRIM].frequency
    return trimmed_errors({t: r.frequency for t, r in rings.items() if t != design.T_TRIM}, f30, ratios)


def judged(result, ratios):
    """Figures of a characterized probe against a curve."""
    rings = result["rings"]
    errors = errors_of(rings, ratios)
    where, error = worst(errors)
    slope_rings = result["slope_rings"]
    if stopped_at(slope_rings):
        raise RingStopped("the ring stopped at a slope point")
    found = {key: ring.frequency for key, ring in slope_rings.items()}
    first, last = convert.TEMPERATURES[0], convert.TEMPERATURES[-1]
    figures = {"v_trim_v": result["v_trim"], "s_per_v": result["s_per_v"],
               "error_abs_max_c": abs(error), "error_signed_c": error, "error_worst_at_c": where,
               "error_m20_c": errors[first], "error_p85_c": errors[last],
               "slope_c_per_mv": abs(slope_change(found, ratios)),
               "f_m20_khz": rings[first].frequency / 1e3, "f_p85_khz": rings[last].frequency / 1e3,
               "swing_min_mv": 1e3 * min(ring.swing for ring in rings.values()),
               "stage_gain": result["stage_gain"]}
    if "gain_over_need" in result:
        figures["gain_over_need"] = result["gain_over_need"]

    # the curves behind the worst figures, for the datasheet
    for temp in convert.TEMPERATURES:
        figures[f"trimmed_error_{temp_label(temp)}"] = errors[temp]
        figures[f"f_{temp_label(temp)}_khz"] = rings[temp].frequency / 1e3
    if "normalized" in result:
        try:
            normalized = errors_of(result["normalized"], ratios)
        except RingStopped as stopped:
            print(f"normalization alone: {stopped}", file=sys.stderr)
        else:
            figures["normalized_error_abs_max_c"] = abs(worst(normalized)[1])
            for temp in convert.TEMPERATURES:
                figures[f"normalized_error_{temp_label(temp)}"] = normalized[temp]
    return figures


def temp_label(temp):
    """A temperature as a figure name's part: m20C, p1C, p85C."""
    return f"{temp:+.0f}C".replace("+", "p").replace("-", "m")


# signoff command benches

def cells_lines():
    return spice.circuit_lines(top=False)


def bench_slope():
    corner = spice.corner()
    curve = master.read_master_curve(spice.ROOT / "data" / "master_curve.json")
    runner = Runner(corner["vdd"], cells_lines())
    result = characterize(runner, design.VPROBE_START[corner["process"]], v_typical=curve.vprobe_trim_v,
                          stages=design.PROBE_STAGES)
    for name, value in judged(result, curve.ratios).items():
        say(name, value)


def measured_window(times, values, cycles=MEASURE_CYCLES):
    """First and last of the rising mid-level crossings that ring_frequency measures over."""
    late = times >= times[0] + (times[-1] - times[0]) / 2
    edges = measure.crossings(times, values, (values[late].max() + values[late].min()) / 2, "rising")
    if edges.size < cycles + 1:
        raise measure.MeasurementError(f"{edges.size} ring edges, need {cycles + 1}")
    return edges[-(cycles + 1)], edges[-1]


def shifter_figures(data, trip, vdd, cycles=MEASURE_CYCLES):
    """Swing of the gain stage past the inverter's trip point, and probe_clk edges per ring cycle,
    over the measured ring cycles."""
    start, stop = measured_window(data["time"], data["ph_a"], cycles)
    inside = (data["time"] >= start) & (data["time"] <= stop)
    high, low = data["gain_tail"][inside].max(), data["gain_tail"][inside].min()
    clock = measure.crossings(data["time"], data["probe_clk"], vdd / 2, "rising")
    clock = clock[(clock >= start) & (clock < stop)]
    return {"margin_high_mv": 1e3 * (high - trip), "margin_low_mv": 1e3 * (trip - low),
            "swing_margin_mv": 1e3 * min(high - trip, trip - low), "clk_per_ring": clock.size / cycles}


def ring_excess(runner, temp, vprobe, f_guess):
    """The running ring's average current at vprobe less its DC-point current."""
    point = Point(temp, vprobe, f_guess)
    ring = runner.rings([point])[point]
    if ring.stopped:
        raise RingStopped(f"the ring stopped at {temp:g} C, {1e3 * vprobe:.1f} mV")
    return ring.current - runner.dc_current(temp, vprobe)


def bench_shifter():
    """The shifter on the probe trimmed at 30 C, at the corner's temperature: the gain stage's swing
    past the first inverter's trip point, and the ring's frequency change from 1.08 to 1.32 V."""
    corner = spice.corner()
    runner = Runner(corner["vdd"], cells_lines())
    v_trim, _ = search_trim(runner, design.VPROBE_START[corner["process"]])
    f_guess = guess(design.F_TARGET, corner["temp"])
    here = Point(corner["temp"], v_trim, f_guess)
    rings, waves = runner.rings([here], keep=("v(gain_tail)", "v(probe_clk)"))
    if rings[here].stopped:
        raise RingStopped("the ring stopped at the corner's temperature")
    trip = runner.inverter_trip(corner["temp"])
    for name, value in shifter_figures(waves[here], trip, corner["vdd"]).items():
        say(name, value)
    say("inverter_trip_mv", 1e3 * trip)
    ends = [Point(corner["temp"], v_trim, f_guess, vdd) for vdd in (1.08, 1.32)]
    found = runner.frequencies(ends)
    say("f_vdda_pct", 100 * (found[ends[1]] / found[ends[0]] - 1))


def bench_range():
    """Frequency at the row's temperature with vprobe at the corner's own 30 C trim point, and the
    ratio of the 85 C and 30 C frequencies."""
    corner = spice.corner()
    runner = Runner(corner["vdd"], cells_lines())
    v_trim, _ = search_trim(runner, design.VPROBE_START[corner["process"]])
    hot = convert.TEMPERATURES[-1]
    temps = sorted({design.T_TRIM, hot, corner["temp"]})
    points = {temp: Point(temp, v_trim, guess(design.F_TARGET, temp)) for temp in temps}
    rings = runner.rings(list(points.values()))
    if stopped_at({temp: rings[p] for temp, p in points.items()}):
        raise RingStopped(f"the ring stopped at {stopped_at({t: rings[p] for t, p in points.items()})} C")
    here = rings[points[corner["temp"]]]
    say("v_trim_v", v_trim)
    say("f_khz", here.frequency / 1e3)
    say("ratio_85_30", rings[points[hot]].frequency / rings[points[design.T_TRIM]].frequency)
    say("kick_mv", 1e3 * here.kick)
    say("growth", here.swing / here.kick)


def say(name, value):
    print(f"{name} = {value:.6g}")


# candidate study by hand, outside signoff

CORNERS = {"typical": ("tt", 1.20, "typ"), "slow_cold": ("ss", 1.08, "wcs"), "fast_hot": ("ff", 1.32, "bcs")}


def study_header(process, passives):
    models = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
    return [f".lib {models}/cornerMOSlv.lib mos_{process}", f".lib {models}/cornerMOShv.lib mos_{process}",
            f".lib {models}/cornerRES.lib res_{passives}", f".lib {models}/cornerCAP.lib cap_{passives}",
            ".option reltol=1e-4 method=gear"]


def study_corner(name, cells, folder, f_target, stages, v_start):
    process, vdd, passives = CORNERS[name]
    folder.mkdir(parents=True, exist_ok=True)
    lines = study_header(process, passives)
    for cell in OWN_CELLS:
        path = cells / f"{cell}.sp"
        lines.append(f'.include "{path if path.is_file() else spice.ROOT / "cells" / (cell + ".sp")}"')
    runner = Runner(vdd, lines, folder=folder, label=name)
    start = v_start if v_start is not None else design.VPROBE_START[process]
    return characterize(runner, start, f_target, stages=stages)


def study(arguments):
    cells = Path(arguments.cells).resolve()
    work = Path(arguments.work).resolve()
    spice.write_spiceinit(work)
    os.environ["SPICE_USERINIT_DIR"] = str(work)
    names = arguments.corners.split(",")
    starts = dict(item.split("=") for item in arguments.start.split(",")) if arguments.start else {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        jobs = {name: pool.submit(study_corner, name, cells, work / name, arguments.target, arguments.stages,
                                  float(starts[name]) if name in starts else None) for name in names}
        results = {}
        for name, job in jobs.items():
            try:
                results[name] = job.result()
            except (spice.SimulationError, measure.MeasurementError) as fault:
                print(f"{name}: {fault}")
    if "typical" not in results:
        print("no typical result, so no curve to read against")
        return 1
    typical = results["typical"]["rings"]
    if stopped_at(typical):
        print(f"typical: the ring stopped at {stopped_at(typical)} C, so no curve")
        return 1
    temps = sorted(typical)
    ratios = master.fit_ratios(temps, [typical[t].frequency for t in temps])
    for name, result in results.items():
        rings = result["rings"]
        alive = {t: r for t, r in rings.items() if not r.stopped}
        f30 = rings[design.T_TRIM].frequency
        errors = trimmed_errors({t: r.frequency for t, r in alive.items()}, f30, ratios)
        print(f"{name}: v_trim={result['v_trim']:.4f} S={result['s_per_v']:.3g} gain85={result['stage_gain']:.3g}"
              + (f" gain/need={result['gain_over_need']:.3g}" if "gain_over_need" in result else "")
              + f" stopped={stopped_at(rings)}")
        print(f"{name} errors: " + " ".join(f"{t:g}:{e:+.2f}" for t, e in sorted(errors.items())))
        print(f"{name} swing mV: " + " ".join(f"{t:g}:{1e3 * r.swing:.0f}" for t, r in sorted(rings.items())))
        print(f"{name} current uA: " + " ".join(f"{t:g}:{1e6 * r.current:.3g}" for t, r in sorted(alive.items())))
        try:
            figures = judged(result, ratios)
            print(f"{name}: " + " ".join(f"{key}={value:.4g}" for key, value in figures.items()))
        except RingStopped as stopped:
            print(f"{name}: {stopped}")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m cacrel.probe")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("slope")
    commands.add_parser("range")
    commands.add_parser("shifter")
    study_parser = commands.add_parser("study")
    study_parser.add_argument("--cells", required=True, help="folder with probe.sp (and shifter.sp, bias.sp)")
    study_parser.add_argument("--work", default="build/study", help="run folder")
    study_parser.add_argument("--target", type=float, default=design.F_TARGET, help="trim target at 30 C, Hz")
    study_parser.add_argument("--stages", type=int, default=design.PROBE_STAGES)
    study_parser.add_argument("--corners", default="typical,slow_cold,fast_hot")
    study_parser.add_argument("--start", default="", help="first vprobe guesses, such as typical=0.5,fast_hot=0.4")
    study_parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv[1:])
    try:
        if arguments.command == "slope":
            bench_slope()
        elif arguments.command == "range":
            bench_range()
        elif arguments.command == "shifter":
            bench_shifter()
        else:
            return study(arguments)
    except (spice.SimulationError, measure.MeasurementError) as fault:
        print(f"error: {fault}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
