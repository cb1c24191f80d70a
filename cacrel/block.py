"""The sensor block by block: the regulator (bias, ota, ldo_pass) at DC with a bench sink drawing
the running probe's mean current from vprobe, and the probe alone on that vprobe with the shifter
on the same vdda."""

import sys
from dataclasses import dataclass

import numpy as np

from . import design, measure, probe, spice, trim, whole

# the probe deck's seed in a mismatch sample, drawn apart from the regulator deck's: the kit draws
# each device's deviates in expansion order from one stream, so under one seed the probe's first
# devices would take the bias block's first deviates
PROBE_SEED_OFFSET = 500_000

# a ring's vprobe and the regulator's vprobe at the ring's current agree to this (V): 20 uV moves the
# frequency by about 0.012 %, under 0.01 C at 85 C
VPROBE_TOLERANCE = 20e-6
PASSES = 3

# nodes of the analog top that only the probe and the shifter use
PROBE_NODES = ("ph_a", "ph_b", "probe_clk")
# the shifter's tail outputs of the bias block, loaded as in the probe deck
TAIL_LOADS = ["rcmp_load cmp_tail 0 1meg", "rgain_load gain_tail 0 1meg"]


@dataclass(frozen=True)
class Condition:
    temp: float
    vdd: float
    setting: tuple


@dataclass(frozen=True)
class Reading:
    vprobe: float
    frequency: float
    # the running ring's mean current from vprobe (A)
    current: float
    # vprobe moved when the regulator ran again with this ring's current in its sink (V)
    shift: float


@dataclass(frozen=True)
class SinkLaw:
    """The running ring's mean current as it follows vprobe about a reading, I exp(k (v - v0)),
    for the DC of many settings in one run."""
    current: float
    slope: float
    vprobe: float

    def line(self):
        return f"bsink vprobe 0 i={self.current:.6g}*exp({self.slope:.6g}*(v(vprobe)-{self.vprobe:.6g}))"


def sink_law(readings, tap):
    """SinkLaw through the reading at tap, with its slope from the readings at the taps beside it."""
    pair = [t for t in (tap - 1, tap + 1) if t in readings]
    if not pair:
        raise spice.SimulationError(f"no reading beside tap {tap} for the sink's slope")
    low, high = readings[min(pair[0], tap)], readings[max(pair[-1], tap)]
    slope = np.log(high.current / low.current) / (high.vprobe - low.vprobe)
    return SinkLaw(readings[tap].current, float(slope), readings[tap].vprobe)


def regulator_deck(control, law=None, solver=whole.SOLVER):
    vdd = spice.corner()["vdd"]
    setting = (0, 0)
    lines = [*spice.circuit_lines(top=False), solver,
             *[line for line in whole.stimulus(vdd, setting) if not line.startswith(("xdut", "xload"))],
             *whole.top_lines(loop_cut=False, without=PROBE_NODES), *TAIL_LOADS, "iring vprobe 0 dc 0",
             *([law.line()] if law else []), ".control", "set num_threads=1", *control, ".endc"]
    return "\n".join(lines)


class Sensor:
    """Block-level runs of one corner or mismatch sample, in the bench's work folder."""

    def __init__(self, label="block"):
        self.label = label
        self.count = 0
        self.seeds = None
        header = None
        if spice.mismatch_sample():
            regulator_seed = spice.header_seed(spice.environment_file("SIGNOFF_HEADER").read_text())
            probe_seed = regulator_seed + PROBE_SEED_OFFSET
            header = spice.reseeded_header(f"{label}_probe_header.spice", probe_seed)
            self.seeds = (regulator_seed, probe_seed)
        self.runner = probe.Runner(spice.corner()["vdd"], spice.circuit_lines(top=False, header=header),
                                   label=f"{label}_probe")

    def vprobe(self, loads, law=None, solver=whole.SOLVER, fallback=True):
        """vprobe of the regulator at each condition with the sink at its current, in one run:
        {Condition: sink (A)} -> {Condition: V}. A SinkLaw draws its current on top. solver is
        the deck's solver option line, KLU unless given. With fallback, a KLU run in which an
        operating point fell back to a transient one runs again on the default solver (name_default);
        in the clean-clone CI of 07a8345 KLU left one point of a mismatch sample 39 mV low that
        way, and the default solver gave the other points to the printed digit."""
        control = []
        for index, (condition, sink) in enumerate(loads.items()):
            control += [f"option temp={condition.temp:g}", f"alter vdda dc={condition.vdd:g}",
                        *[f"alter v{pin} dc={level * condition.vdd:g}"
                          for pin, level in whole.setting_levels(condition.setting).items()],
                        f"alter iring dc={sink:.6g}", "op", f'echo "vprobe_{index} = $&v(vprobe)"']
        self.count += 1
        name = f"{self.label}_dc_{self.count}"
        log = spice.run(name, regulator_deck(control, law, solver))
        try:
            spice.operating_points_converged(log, name)
        except spice.SimulationError as fault:
            if not (fallback and solver):
                raise
            print(f"{fault}; run again on the default solver", file=sys.stderr)
            name = f"{name}_default"
            log = spice.run(name, regulator_deck(control, law, ""))
            spice.operating_points_converged(log, name)
        found = spice.measures(log)
        try:
            return {condition: found[f"vprobe_{index}"] for index, condition in enumerate(loads)}
        except KeyError as missing:
            raise spice.SimulationError(f"{name}: no DC value for {missing}") from None

    def rings(self, points):
        """The probe alone at each {Condition: (vprobe, f_guess)}: {Condition: probe.Ring}."""
        keyed = {condition: probe.Point(condition.temp, vprobe, f_guess, condition.vdd)
                 for condition, (vprobe, f_guess) in points.items()}
        rings = self.runner.rings(list(keyed.values()))
        found = {condition: rings[point] for condition, point in keyed.items()}
        stopped = [condition for condition, ring in found.items() if ring.stopped]
        if stopped:
            where = ", ".join(f"{c.temp:g} C {c.vdd:g} V {c.setting}" for c in stopped)
            raise probe.RingStopped(f"the ring stopped at {where}")
        return found

    def read(self, guesses, sinks=None):
        """Reading at each {Condition: f_guess}, with the sink first at sinks[condition] (or 0).
        The regulator is then run again with the ring's current in the sink, and the ring again
        where vprobe moved by more than VPROBE_TOLERANCE, for at most PASSES rings."""
        sinks = sinks or {}
        vprobe = self.vprobe({condition: sinks.get(condition, 0.0) for condition in guesses})
        rings = self.rings({condition: (vprobe[condition], guesses[condition]) for condition in guesses})
        readings, pending = {}, dict(rings)
        for count in range(1, PASSES + 1):
            moved = self.vprobe({condition: ring.current for condition, ring in pending.items()})
            again = {}
            for condition, ring in pending.items():
                shift = moved[condition] - vprobe[condition]
                if abs(shift) <= VPROBE_TOLERANCE:
                    readings[condition] = Reading(vprobe[condition], ring.frequency, ring.current, shift)
                else:
                    again[condition] = (moved[condition], ring.frequency)
            if not again:
                return readings
            if count == PASSES:
                break
            vprobe.update({condition: value for condition, (value, _) in again.items()})
            pending = self.rings(again)
        where = ", ".join(f"{c.temp:g} C {c.vdd:g} V {c.setting}" for c in again)
        raise spice.SimulationError(f"vprobe still moved by more than {1e6 * VPROBE_TOLERANCE:g} uV "
                                    f"after {PASSES} rings at {where}")

    def snapshot(self, condition, vprobe, f_guess):
        """Node voltages of the probe and the shifter at the end of a probe-alone ring at vprobe,
        named as in the whole circuit's decks."""
        self.runner.vdd = condition.vdd
        stop = (probe.GROW_CYCLES + probe.MEASURE_CYCLES) / f_guess
        step = 1 / (f_guess * 200)
        file = f"{self.label}_snapshot_{self.runner.count + 1}.txt"
        # no data is kept before the last few steps; the largest step is given, since ngspice
        # would take a fiftieth of the kept span
        control = ["save all", f"option temp={condition.temp:g}", f"alter vprobe dc={vprobe:.6f}",
                   f"alter vdda dc={condition.vdd:g}", f"tran {step:.4g} {stop:.4g} {stop - 4 * step:.4g} {step:.4g}",
                   "set wr_vecnames", f"wrdata {file} all"]
        self.runner.run("\n".join([*probe.deck_lines(condition.vdd, self.runner.cells_lines), ".control",
                                   "set num_threads=1", *control, ".endc"]))
        data = measure.read_wrdata(self.runner.here() / file)
        found = {whole_node(name): float(values[-1]) for name, values in data.items() if whole_node(name)}
        if not any(node.startswith("xdut.xprobe.") for node in found):
            raise spice.SimulationError(f"{file}: no probe node in the snapshot")
        return found

    def dc_current(self, condition, vprobe):
        """Current of the probe held at its DC point at vprobe, in the probe deck."""
        self.runner.vdd = condition.vdd
        return self.runner.dc_current(condition.temp, vprobe)


def whole_node(name):
    """The whole circuit's node for a probe-deck vector of the probe or the shifter, or None."""
    name = name.lower()
    if name in ("ph_a", "ph_b") or name.startswith(("xprobe.", "xshift.")):
        return f"xdut.{name}"
    return None


# taps whose DC vprobe is simulated when the steps themselves are not needed; the others are
# interpolated, which is good to a fraction of a millivolt on the graded ladder
SPARSE_TAPS = (*range(0, trim.TAPS - 1, 8), trim.TAPS - 1)


def tap_levels(sensor, vdd, law=None, every_setting=False):
    """DC vprobe at 30 C of every tap, from all 128 settings or from SPARSE_TAPS interpolated, with
    no sink or with a SinkLaw. Returns the vprobe by setting and the tap levels."""
    settings = trim.all_settings() if every_setting else [trim.setting_of(t) for t in SPARSE_TAPS]
    found = sensor.vprobe({Condition(design.T_TRIM, vdd, setting): 0.0 for setting in settings}, law)
    by_setting = {condition.setting: value for condition, value in found.items()}
    if not every_setting:
        known = [by_setting[trim.setting_of(t)] for t in SPARSE_TAPS]
        interpolated = {setting: float(np.interp(trim.tap_of(*setting), SPARSE_TAPS, known))
                        for setting in trim.all_settings()}
        by_setting = {**interpolated, **by_setting}
    return by_setting, trim.tap_levels(by_setting)


def trim_at_30(sensor, vdd, every_setting=False):
    """Trim at 30 C: tap levels from SPARSE_TAPS with the sink at the process's guess of the
    running ring's current, a tap predicted from them and the supply slope, then confirmed with
    block readings, each sinking the current of the reading before. With every_setting, the DC
    vprobe of all 128 settings follows, with a sink that follows the running ring's current
    through the trimmed reading and its neighbours. Returns the vprobe by setting, the search
    result and the readings by tap."""
    process = spice.corner()["process"]
    guess = design.I_RING_GUESS[process]
    by_setting, levels = tap_levels(sensor, vdd, SinkLaw(guess, 0.0, 0.0))
    anchor = min(range(trim.TAPS), key=lambda t: abs(levels[t] - design.VPROBE_START[process]))
    readings = {}

    def frequency(tap):
        condition = Condition(design.T_TRIM, vdd, trim.setting_of(tap))
        sink = list(readings.values())[-1].current if readings else guess
        readings[tap] = sensor.read({condition: design.F_TARGET}, {condition: sink})[condition]
        return readings[tap].frequency

    found = trim.trim_search(levels, design.S_PER_V, frequency, design.F_TARGET, anchor=anchor)
    if every_setting:
        by_setting, _ = tap_levels(sensor, vdd, sink_law(readings, found.tap), every_setting=True)
    return by_setting, found, readings
