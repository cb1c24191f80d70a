"""Real-number probe model: its equations, its least-squares fit from block runs, its parameter
files (model/params_<corner>.svh for Icarus, data/model_<corner>.json) and its runs in Icarus."""

import json
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design, measure, trim

KELVIN = 273.15
T30_K = KELVIN + design.T_TRIM
VDDA_NOMINAL = 1.2
SETTINGS = trim.RANGES * trim.CODES

GENERATOR = "cacrel/model.py (make model-params)"
PROBE_NAMES = ("a", "b", "c", "d", "s0", "s1", "s2", "kappa", "v0")
REGULATOR_NAMES = ("vref", "lambda", "lambda2", "rho")


class ModelError(measure.MeasurementError):
    """A parameter file, a fit or an Icarus run that cannot be used."""


def setting_index(setting):
    """Index of a (range, code) setting in the ladder's gain table, {range, code} as the pins give it."""
    range_code, code = setting
    trim.tap_of(range_code, code)
    return trim.CODES * range_code + code


def kelvin(temp_c):
    return np.asarray(temp_c, dtype=float) + KELVIN


@dataclass(frozen=True)
class Probe:
    a: float
    b: float
    c: float
    d: float
    s0: float
    s1: float
    s2: float
    kappa: float
    v0: float

    def log_frequency(self, temp_c, vprobe):
        t = kelvin(temp_c)
        dv = np.asarray(vprobe, dtype=float) - self.v0
        return (self.a - self.b / t + self.c * np.log(t) + self.d * t
                + (self.s0 + self.s1 / t + self.s2 * t) * dv + self.kappa * dv * dv)

    def frequency(self, temp_c, vprobe):
        return np.exp(self.log_frequency(temp_c, vprobe))


@dataclass(frozen=True)
class Regulator:
    vref: float
    # vprobe over vref at every setting, 30 C and 1.2 V, indexed by setting_index
    gains: tuple
    lambda_per_k: float
    lambda2_per_k2: float
    rho_per_v: float

    def vprobe(self, setting, temp_c, vdda):
        gain = self.gains[setting_index(setting)]
        warmer = kelvin(temp_c) - T30_K
        return self.vref * gain * (1 + self.lambda_per_k * warmer + self.lambda2_per_k2 * warmer * warmer
                                   + self.rho_per_v * (np.asarray(vdda, dtype=float) - VDDA_NOMINAL))


@dataclass(frozen=True)
class Model:
    regulator: Regulator
    probe: Probe
    # the run that made the parameters, one line
    run: str

    def frequency(self, setting, temp_c, vdda):
        return self.probe.frequency(temp_c, self.regulator.vprobe(setting, temp_c, vdda))

    def trimmed_setting(self, vdda, f_target=design.F_TARGET):
        """The setting whose 30 C frequency lies nearest the target in ln f; the lower setting on a tie."""
        return nearest_setting({s: float(self.frequency(s, design.T_TRIM, vdda)) for s in trim.all_settings()},
                               f_target)


def nearest_setting(frequencies, f_target):
    """The setting of {setting: frequency} nearest f_target in ln f; the lowest setting on a tie."""
    if not frequencies:
        raise ModelError("no settings to pick from")
    return min(sorted(frequencies), key=lambda setting: abs(math.log(frequencies[setting] / f_target)))


# Fits

def _checked_points(temps, vprobes, frequencies):
    temps, vprobes, frequencies = (np.asarray(x, dtype=float) for x in (temps, vprobes, frequencies))
    if not (temps.ndim == 1 and temps.shape == vprobes.shape == frequencies.shape):
        raise ModelError("the fit points must be three 1-D arrays of one length")
    if not all(np.all(np.isfinite(x)) for x in (temps, vprobes, frequencies)):
        raise ModelError("a fit point is not finite")
    if np.any(frequencies <= 0):
        raise ModelError("a fit point has a frequency that is not positive")
    return temps, vprobes, frequencies


def probe_columns(temps, vprobes, v0):
    t = kelvin(temps)
    dv = np.asarray(vprobes, dtype=float) - v0
    return np.column_stack([np.ones_like(t), -1 / t, np.log(t), t, dv, dv / t, dv * t, dv * dv])


def fit_probe(temps, vprobes, frequencies, v0):
    """Least squares of ln f over the probe's equation with v0 given, every point weighed alike.
    Returns the Probe and the relative residual f_fit / f - 1 at each point."""
    temps, vprobes, frequencies = _checked_points(temps, vprobes, frequencies)
    columns = probe_columns(temps, vprobes, v0)
    if len(np.unique(temps)) < 5 or len(np.unique(vprobes)) < 3 or len(temps) <= columns.shape[1]:
        raise ModelError(f"the fit needs 5 temperatures, 3 levels of vprobe and more than {columns.shape[1]} "
                         f"points, not {len(np.unique(temps))}, {len(np.unique(vprobes))} and {len(temps)}")
    # the columns 1, 1/T, ln T and T are close to one another over 253 to 358 K, so they are
    # scaled to unit length before the solve
    scale = np.linalg.norm(columns, axis=0)
    solution, _, rank, _ = np.linalg.lstsq(columns / scale, np.log(frequencies), rcond=None)
    if rank < columns.shape[1]:
        raise ModelError(f"the fit points fix only {rank} of the probe's {columns.shape[1]} parameters")
    a, b, c, d, s0, s1, s2, kappa = (float(x) for x in solution / scale)
    probe = Probe(a, b, c, d, s0, s1, s2, kappa, float(v0))
    residual = np.exp(probe.log_frequency(temps, vprobes) - np.log(frequencies)) - 1
    return probe, residual


def fit_drift(temps, supplies, vprobes, vprobe_nominal):
    """lambda, lambda2 and rho from vprobe at one setting over temperature and supply, against its
    value at 30 C and 1.2 V: vprobe / vprobe_nominal - 1 = lambda (T - T30) + lambda2 (T - T30)^2
    + rho (vdda - 1.2). Returns (lambda, lambda2, rho, largest residual in V)."""
    temps, supplies, vprobes = (np.asarray(x, dtype=float) for x in (temps, supplies, vprobes))
    if not (temps.ndim == 1 and temps.shape == supplies.shape == vprobes.shape):
        raise ModelError("the drift points must be three 1-D arrays of one length")
    if not (np.all(np.isfinite(vprobes)) and math.isfinite(vprobe_nominal) and vprobe_nominal > 0):
        raise ModelError("a drift point is not finite")
    if len(np.unique(temps)) < 3 or len(np.unique(supplies)) < 2:
        raise ModelError("the drift fit needs three temperatures and two supplies")
    warmer = kelvin(temps) - T30_K
    columns = np.column_stack([warmer, warmer * warmer, supplies - VDDA_NOMINAL])
    solution, _, _, _ = np.linalg.lstsq(columns, vprobes / vprobe_nominal - 1, rcond=None)
    residual = vprobe_nominal * (1 + columns @ solution) - vprobes
    return (*(float(x) for x in solution), float(np.max(np.abs(residual))))


def fit_regulator(vref, vprobe_by_setting, temps, supplies, vprobes, setting):
    """Gains of every setting from its vprobe at 30 C and 1.2 V, and lambda, lambda2 and rho from
    vprobe at one setting over temperature and supply. Returns the Regulator and the drift fit's largest
    residual in V."""
    missing = [s for s in trim.all_settings() if s not in vprobe_by_setting]
    if missing:
        raise ModelError(f"no vprobe at {len(missing)} settings, such as {missing[0]}")
    gains = tuple(float(vprobe_by_setting[s]) / vref for s in trim.all_settings())
    if not all(math.isfinite(g) and g > 0 for g in gains):
        raise ModelError("a ladder gain is not a positive number")
    lambda_per_k, lambda2_per_k2, rho_per_v, residual = fit_drift(temps, supplies, vprobes, vprobe_by_setting[setting])
    return Regulator(float(vref), gains, lambda_per_k, lambda2_per_k2, rho_per_v), residual


def worst(errors):
    """(key, value) of the largest value in magnitude of {key: value}; the first one on a tie."""
    if not errors:
        raise ModelError("no errors to judge")
    return measure.largest(errors.items(), lambda item: abs(item[1]))


# Parameter files

def _number(value):
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"parameter {value!r} is not finite")
    # repr gives the shortest text that reads back to the same double
    return repr(value)


def _check_run(run):
    if not isinstance(run, str) or not re.fullmatch(r"[\w.:/@+,()-][\w .:/@+,()-]*", run):
        raise ModelError(f"run name {run!r} must be one printable line")


def parameters(model):
    """The named parameters of a model, as the files hold them."""
    regulator, probe = model.regulator, model.probe
    values = {"vref": regulator.vref, "lambda": regulator.lambda_per_k, "lambda2": regulator.lambda2_per_k2,
              "rho": regulator.rho_per_v}
    values.update({name: getattr(probe, name) for name in PROBE_NAMES})
    return values


def svh_text(model):
    _check_run(model.run)
    if len(model.regulator.gains) != SETTINGS:
        raise ModelError(f"the ladder has {SETTINGS} settings, not {len(model.regulator.gains)}")
    lines = [f"// Generated by {GENERATOR}; do not edit.",
             f"// Probe model parameters of run {model.run}"]
    lines += [f"localparam real MODEL_{name.upper()} = {_number(value)};" for name, value in parameters(model).items()]
    lines += ["", "function automatic real model_ladder_gain(input logic [6:0] setting);", "  case (setting)"]
    lines += [f"    7'd{k}: model_ladder_gain = {_number(gain)};" for k, gain in enumerate(model.regulator.gains)]
    # an unknown setting gives vprobe 0
    lines += ["    default: model_ladder_gain = 0.0;", "  endcase", "endfunction", ""]
    return "\n".join(lines)


def write_params(model, svh_path, json_path=None):
    text = svh_text(model)
    record = {"generator": GENERATOR, "run": model.run,
              **{name: float(_number(value)) for name, value in parameters(model).items()},
              "ladder_gain": [float(_number(g)) for g in model.regulator.gains]}
    Path(svh_path).parent.mkdir(parents=True, exist_ok=True)
    Path(svh_path).write_text(text, encoding="ascii")
    if json_path is not None:
        Path(json_path).parent.mkdir(parents=True, exist_ok=True)
        with open(json_path, "w", encoding="ascii") as handle:
            json.dump(record, handle, indent=2)
            handle.write("\n")


def read_params(json_path):
    """The Model of a data/model_<corner>.json file; anything missing, extra or not a number fails."""
    try:
        with open(json_path, encoding="ascii") as handle:
            record = json.load(handle)
    except FileNotFoundError:
        raise ModelError(f"{json_path}: no such parameter file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as fault:
        raise ModelError(f"{json_path}: not JSON ({fault})") from None
    names = {"generator", "run", *REGULATOR_NAMES, *PROBE_NAMES, "ladder_gain"}
    if not isinstance(record, dict) or set(record) != names:
        raise ModelError(f"{json_path}: not a probe model record")
    if record["generator"] != GENERATOR:
        raise ModelError(f"{json_path}: made by {record['generator']!r}, not {GENERATOR}")
    _check_run(record["run"])

    def number(value):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{json_path}: {value!r} is not a finite number")
        return float(value)

    gains = record["ladder_gain"]
    if not isinstance(gains, list) or len(gains) != SETTINGS:
        raise ModelError(f"{json_path}: the ladder gain needs {SETTINGS} entries")
    gains = tuple(number(g) for g in gains)
    if min(gains) <= 0:
        raise ModelError(f"{json_path}: a ladder gain is not positive")
    regulator = Regulator(number(record["vref"]), gains, *(number(record[name]) for name in REGULATOR_NAMES[1:]))
    probe = Probe(*(number(record[name]) for name in PROBE_NAMES))
    return Model(regulator, probe, record["run"])


# Icarus runs

MODEL_SOURCE = Path(__file__).resolve().parent.parent / "model" / "probe_model.sv"
# probe_clk edges skipped after the inputs change, and rising edges measured
SKIP_EDGES = 2
MEASURE_EDGES = 8


@dataclass(frozen=True)
class Point:
    temp: float
    vdda: float
    setting: tuple


def testbench(points):
    """A testbench that sets the model's inputs to each point in turn and prints the frequency of
    probe_clk over MEASURE_EDGES rising edges, once SKIP_EDGES have passed."""
    lines = ["`timescale 1ns / 1fs", "module model_points;", "  logic enable = 1'b0;",
             "  real temperature_c = 30.0, vdda_v = 1.2;", "  logic [1:0] range_sel = 2'd0;",
             "  logic [4:0] trim = 5'd0;", "  logic probe_clk;", "  real vprobe_v, frequency_hz;",
             "  realtime first, last;", "", "  probe_model dut (.*);", "",
             "  task automatic measure(input integer index);",
             f"    repeat ({SKIP_EDGES}) @(posedge probe_clk);",
             "    first = $realtime;",
             f"    repeat ({MEASURE_EDGES}) @(posedge probe_clk);",
             "    last = $realtime;",
             f'    $display("model_point %0d frequency %.17e vprobe %.17e", index, {MEASURE_EDGES}.0e9 / (last - first), vprobe_v);',
             "  endtask", "", "  initial begin", "    #1 enable = 1'b1;"]
    for index, point in enumerate(points):
        range_code, code = point.setting
        setting_index(point.setting)
        lines += [f"    temperature_c = {float(point.temp)!r}; vdda_v = {float(point.vdda)!r}; "
                  f"range_sel = 2'd{range_code}; trim = 5'd{code};",
                  f"    measure({index});"]
    lines += ['    $display("model_points done");', "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


POINT_LINE = re.compile(r"^model_point (\d+) frequency (\S+) vprobe (\S+)$")


def parse_icarus(text, count):
    """{index: (frequency, vprobe)} of the point lines of an Icarus log, which must hold every
    point once and end with the done line."""
    found = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("model_point "):
            match = POINT_LINE.match(line)
            if not match:
                raise ModelError(f"garbled model point line: {line!r}")
            index = int(match.group(1))
            try:
                values = (float(match.group(2)), float(match.group(3)))
            except ValueError:
                raise ModelError(f"garbled model point line: {line!r}") from None
            if index in found or not all(math.isfinite(v) for v in values) or values[0] <= 0:
                raise ModelError(f"model point {index} repeated or not a positive frequency: {line!r}")
            found[index] = values
        elif line == "model_points done":
            done = True
    if not done or sorted(found) != list(range(count)):
        raise ModelError(f"the Icarus run gave {len(found)} of {count} points{'' if done else ' and did not end'}")
    return found


def simulate(params_svh, points, folder, name="model_points"):
    """The model in Icarus with the parameter file at params_svh, at each Point: {Point: (f, vprobe)}
    with f measured from probe_clk's edges."""
    points = list(points)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / f"{name}.sv"
    bench.write_text(testbench(points))
    image = folder / f"{name}.vvp"
    compile_line = ["iverilog", "-g2012", f'-DPROBE_MODEL_PARAMS="{Path(params_svh).resolve()}"', "-o", str(image),
                    str(MODEL_SOURCE), str(bench)]
    log = folder / f"{name}.log"
    try:
        built = subprocess.run(compile_line, capture_output=True, text=True)
        ran = built if built.returncode else subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    except FileNotFoundError as missing:
        raise ModelError(f"Icarus is not installed: {missing}") from None
    log.write_text(built.stdout + built.stderr + (ran.stdout + ran.stderr if ran is not built else ""))
    if built.returncode:
        raise ModelError(f"iverilog failed on {params_svh}; see {log}")
    if ran.returncode:
        raise ModelError(f"vvp failed with exit code {ran.returncode}; see {log}")
    found = parse_icarus(ran.stdout, len(points))
    return {point: found[index] for index, point in enumerate(points)}
