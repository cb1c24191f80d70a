"""Logic bench: the conversion logic and the probe model in Icarus, judged against the conversion arithmetic.

    python3 -m cacrel.logic
"""

import re
import subprocess
import sys
from dataclasses import dataclass, field

from . import convert, design, master, measure, spice
from .model import nearest_setting

PARAMETER_SETS = ("typical", "slow_cold", "fast_hot")
SOURCES = ("rtl/counter.sv", "rtl/convert.sv", "rtl/cacrel_logic.sv", "model/probe_model.sv", "benches/logic_tb.sv")
ERROR_BUDGET_C = 2.5

# the testbench's runs, and the cases that each must print in this order
RUNS = {
    "main": ("trim", "conversion_after_reset", "reset_values", "empty_window", "calibration", "sweep",
             "dmax_smallest", "dmax_largest", "equal_entries", "ratio_below_table", "ratio_above_table",
             "curve_write_read", "calibration_write_read", "unused_addresses", "calibration_after_reset",
             "reset_in_window", "calibration_skips_empty", "calibration_extra_windows", "calibration_overflow"),
    "stopped": ("empty_window_after_reset",),
}
RESET_PHASES = {"conversion_after_reset": "running", "empty_window_after_reset": "stopped"}

# the full-linearity record (make linearity): trim and calibration at 30 C, then the fine grid
LINEARITY_RUNS = {"linearity": ("trim", "calibration", "linearity")}

SWEEP_TEMPERATURES = tuple(-20.0 + 5.0 * k for k in range(22))
LINEARITY_TEMPERATURES = tuple(-20.0 + 0.5 * k for k in range(211))
SWEEP_SUPPLIES = (1.08, 1.20, 1.32)
# cases that sweep the model over a grid, whose codes are judged against the model's temperature
GRIDS = {"sweep": SWEEP_TEMPERATURES, "linearity": LINEARITY_TEMPERATURES}
TRIM_SETTINGS = 128

REGISTERS = 32
N30_ADDRESS = 16
D30_ADDRESS = 17
N30_BITS = 13
D30_BITS = 12
DMAX_LARGEST = 4095
OUTPUTS = (("reg_rdata", 16), ("n_count", 13), ("d_count", 12), ("code", 8), ("valid", 1), ("error", 1))
OUTPUT_BITS = sum(width for _, width in OUTPUTS)

# a window must show two edges when it holds at least this many probe periods
SURE_PERIODS = 4


class LineError(ValueError):
    pass


# Line grammar: the kind, then name=value fields in this order

def _integer(text):
    if not re.fullmatch(r"-?\d+", text):
        raise LineError(f"{text!r} is not an integer")
    return int(text)


def _number(text):
    return measure.finite_number(text, LineError)


def _word(text):
    if not re.fullmatch(r"[a-z][a-z_]*", text):
        raise LineError(f"{text!r} is not a name")
    return text


def _bits(text):
    if not re.fullmatch(rf"[01xzXZ]{{{OUTPUT_BITS}}}", text):
        raise LineError(f"{text!r} is not {OUTPUT_BITS} output bits")
    return text


GRAMMAR = {
    "case": (("name", _word),),
    "trim": (("setting", _integer), ("frequency_hz", _number)),
    "trim_chosen": (("setting", _integer), ("frequency_hz", _number)),
    "reset": (),
    "calibrate": (("level", _integer),),
    "write": (("addr", _integer), ("data", _integer)),
    "read": (("addr", _integer), ("data", _integer)),
    "window": (("mode", _word), ("probe", _integer), ("temp_c", _number), ("vdda_v", _number),
               ("frequency_hz", _number), ("dmax", _integer), ("n", _integer), ("d", _integer), ("code", _integer),
               ("valid_cycles", _integer), ("error_cycles", _integer), ("unknown_cycles", _integer),
               ("latency", _integer)),
    "quiet": (("n", _integer), ("d", _integer), ("code", _integer), ("valid_cycles", _integer),
              ("error_cycles", _integer), ("unknown_cycles", _integer)),
    "sample": (("phase", _word), ("bits", _bits)),
    "done": (),
}

# ranges of the fields that hold hardware words
WIDTHS = {"addr": 5, "data": 16, "dmax": 12, "n": 13, "d": 12, "code": 8, "setting": 7}


@dataclass(frozen=True)
class Line:
    kind: str
    values: dict

    def __getitem__(self, name):
        return self.values[name]


def parse_line(text):
    tokens = text.split()
    if not tokens or tokens[0] not in GRAMMAR:
        raise LineError(f"unknown line {text!r}")
    fields = GRAMMAR[tokens[0]]
    if len(tokens) != len(fields) + 1:
        raise LineError(f"{tokens[0]} line with {len(tokens) - 1} fields, need {len(fields)}: {text!r}")
    values = {}
    for token, (name, kind) in zip(tokens[1:], fields):
        key, equals, value = token.partition("=")
        if key != name or not equals:
            raise LineError(f"field {token!r} where {name}= belongs: {text!r}")
        values[name] = kind(value)
        if name in WIDTHS and not 0 <= values[name] < 1 << WIDTHS[name]:
            raise LineError(f"{name}={values[name]} does not fit {WIDTHS[name]} bits: {text!r}")
    for name in ("probe", "level"):
        if name in values and values[name] not in (0, 1):
            raise LineError(f"{name} must be 0 or 1: {text!r}")
    if tokens[0] == "window" and values["mode"] not in ("normal", "calibrate"):
        raise LineError(f"unknown window mode: {text!r}")
    return Line(tokens[0], values)


def unknown_outputs(bits):
    """Number of outputs in a sample that hold an X or Z bit."""
    count, position = 0, 0
    for _, width in OUTPUTS:
        if re.search(r"[xzXZ]", bits[position:position + width]):
            count += 1
        position += width
    return count


def worst_error(errors):
    """The (error, point) entry of largest magnitude; the first one on a tie."""
    errors = list(errors)
    if not errors:
        raise ValueError("no errors to pick from")
    return measure.largest(errors, lambda entry: abs(entry[0]))


@dataclass
class CaseRecord:
    name: str
    windows: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    writes: list = field(default_factory=list)
    resets: int = 0
    trims: dict = field(default_factory=dict)
    chosen: tuple = None
    samples: dict = field(default_factory=dict)
    writes_since_reset: int = 0
    quiets: list = field(default_factory=list)
    stored: list = field(default_factory=list)
    overflows: int = 0
    ignored: int = 0


@dataclass
class Window:
    line: Line
    expected: convert.Conversion
    curve: tuple
    after_reset: bool
    writes_since_reset: int


class Judge:
    """Follows one run of the testbench line by line with the logic's visible state: the master
    curve, N30, D30, the code and the calibration in progress."""

    def __init__(self, curve, calibration, cases, f_target=design.F_TARGET):
        self.reset_curve = tuple(curve)
        self.reset_calibration = tuple(calibration)
        self.cases_expected = tuple(cases)
        self.f_target = f_target
        self.findings = []
        self.records = {}
        self.record = None
        self.done = False
        self.unknown = 0
        self.errors = []
        self.latencies = []
        self.calibrate_high = False
        self.reset_state()

    def reset_state(self):
        self.curve = list(self.reset_curve)
        self.n30, self.d30 = self.reset_calibration
        self.code = 0
        self.collecting = False
        self.taken = self.n_sum = self.d_sum = 0

    def fail(self, message, case=None):
        self.findings.append((case or (self.record.name if self.record else "start"), message))

    # Lines

    def feed_text(self, text):
        for number, raw in enumerate(text.splitlines(), 1):
            if not raw.strip():
                continue
            try:
                line = parse_line(raw)
            except LineError as fault:
                self.fail(f"line {number}: {fault}")
                continue
            self.feed(line)

    def feed(self, line):
        if self.done:
            self.fail(f"{line.kind} line after done")
            return
        if line.kind == "case":
            self.begin_case(line["name"])
            return
        if line.kind == "done":
            self.done = True
            return
        if self.record is None:
            self.fail(f"{line.kind} line before the first case")
            return
        getattr(self, f"on_{line.kind}")(line)

    def begin_case(self, name):
        if name not in self.cases_expected:
            self.fail(f"unknown case {name}", case=name)
        elif name in self.records:
            self.fail(f"case {name} printed twice", case=name)
        self.record = self.records.setdefault(name, CaseRecord(name))

    def on_trim(self, line):
        if line["setting"] in self.record.trims:
            self.fail(f"trim setting {line['setting']} printed twice")
        self.record.trims[line["setting"]] = line["frequency_hz"]

    def on_trim_chosen(self, line):
        self.record.chosen = (line["setting"], line["frequency_hz"])

    def on_reset(self, line):
        self.reset_state()
        self.record.resets += 1
        self.record.writes_since_reset = 0

    def on_calibrate(self, line):
        if line["level"] and not self.calibrate_high:
            self.collecting = True
            self.taken = self.n_sum = self.d_sum = 0
        self.calibrate_high = bool(line["level"])

    def on_write(self, line):
        address, data = line["addr"], line["data"]
        if address < convert.ENTRIES:
            self.curve[address] = data
        elif address == N30_ADDRESS:
            self.n30 = data & ((1 << N30_BITS) - 1)
        elif address == D30_ADDRESS:
            self.d30 = data & ((1 << D30_BITS) - 1)
        self.record.writes.append((address, data))
        self.record.writes_since_reset += 1

    def register(self, address):
        if address < convert.ENTRIES:
            return self.curve[address]
        return {N30_ADDRESS: self.n30, D30_ADDRESS: self.d30}.get(address, 0)

    def on_read(self, line):
        address, data = line["addr"], line["data"]
        expected = self.register(address)
        if data != expected:
            self.fail(f"register {address} reads {data}, expected {expected}")
        self.record.reads.append((address, data))

    def on_sample(self, line):
        phase = line["phase"]
        self.record.samples[phase] = self.record.samples.get(phase, 0) + 1
        self.unknown += unknown_outputs(line["bits"])

    def on_quiet(self, line):
        self.record.quiets.append(line)
        if line["valid_cycles"] or line["error_cycles"] or line["unknown_cycles"]:
            self.fail(f"the window cut by reset pulsed valid {line['valid_cycles']} and error "
                      f"{line['error_cycles']} cycles, {line['unknown_cycles']} unknown")
        if (line["n"], line["d"], line["code"]) != (0, 0, self.code):
            self.fail(f"after reset N, D and code read {line['n']}, {line['d']}, {line['code']}, "
                      f"expected 0, 0, {self.code}")

    def calibration_window(self, n_count, d_count, few_edges):
        """Adds a calibration window; True when it completes a calibration whose sums overflow."""
        if not self.collecting:
            if not few_edges and d_count:
                self.record.ignored += 1
            return False
        if few_edges or d_count == 0:
            return False
        self.taken += 1
        self.n_sum += n_count
        self.d_sum += d_count
        if self.taken < convert.CALIBRATION_WINDOWS:
            return False
        self.collecting = False
        if self.n_sum < 1 << N30_BITS and self.d_sum < 1 << D30_BITS:
            self.n30, self.d30 = self.n_sum, self.d_sum
            self.record.stored.append((self.n_sum, self.d_sum))
            return False
        self.record.overflows += 1
        return True

    def on_window(self, line):
        n_count, d_count, span = line["n"], line["d"], max(line["dmax"], 1)
        where = f"window at {line['temp_c']:g} C, {line['vdda_v']:g} V, dmax {line['dmax']}"
        # the counter gives N = D = 0 for a window with fewer than two edges
        few_edges = d_count == 0
        if line["unknown_cycles"]:
            self.fail(f"{where}: valid or error unknown in {line['unknown_cycles']} cycles")

        # counting against the model's frequency
        if not line["probe"] or span < 2:
            if (n_count, d_count) != (0, 0):
                self.fail(f"{where}: N = {n_count}, D = {d_count} from a window that cannot see two edges")
        elif line["frequency_hz"] * span / design.F_REF >= SURE_PERIODS:
            if few_edges:
                self.fail(f"{where}: no two edges at {line['frequency_hz']:.6g} Hz")
            elif abs(n_count - d_count * line["frequency_hz"] / design.F_REF) >= 1:
                self.fail(f"{where}: N = {n_count} in D = {d_count} does not match {line['frequency_hz']:.6g} Hz")

        if line["mode"] == "normal":
            expected = convert.convert(n_count, d_count, self.n30, self.d30, tuple(self.curve), few_edges)
            pulses = (int(expected.valid), int(expected.error))
            want_code = expected.code if expected.valid else self.code
        else:
            overflow = self.calibration_window(n_count, d_count, few_edges)
            expected = None
            pulses = (0, int(few_edges) + int(overflow))
            want_code = self.code

        if (line["valid_cycles"], line["error_cycles"]) != pulses:
            self.fail(f"{where}: valid and error high for {line['valid_cycles']} and {line['error_cycles']} cycles, "
                      f"expected {pulses[0]} and {pulses[1]}"
                      + (f" ({expected.reason})" if expected is not None and expected.reason else ""))
        if line["code"] != want_code:
            self.fail(f"{where}: code {line['code']}, expected {want_code} (N {n_count}, D {d_count}, "
                      f"N30 {self.n30}, D30 {self.d30})")
        # a held code is the one that the logic itself last showed, so that one wrong code is one finding
        if expected is not None and expected.valid:
            self.code = line["code"]
        if sum(pulses) and line["latency"] >= span:
            self.latencies.append(line["latency"] - span)

        self.record.windows.append(Window(line, expected, tuple(self.curve), self.record.resets > 0,
                                          self.record.writes_since_reset))
        if self.record.name in GRIDS and expected is not None and expected.valid:
            error = convert.code_temperature(expected.code) - line["temp_c"]
            self.errors.append((error, (line["temp_c"], line["vdda_v"])))
            if abs(error) > ERROR_BUDGET_C:
                self.fail(f"{where}: code {expected.code} reads {error:+.2f} C from the model, "
                          f"over {ERROR_BUDGET_C} C")

    # Whole run

    def finish(self):
        if not self.done:
            self.fail("no done line: the run stopped early", case="end")
        order = [name for name in self.records if name in self.cases_expected]
        if order != [name for name in self.cases_expected if name in self.records]:
            self.fail(f"cases out of order: {', '.join(order)}", case="end")
        for name in self.cases_expected:
            record = self.records.get(name)
            if record is None:
                self.fail("case missing", case=name)
                continue
            for message in CASE_RULES[name](self, record):
                self.fail(message, case=name)

    def reset_samples_short(self):
        """Phases of the reset test with fewer samples than two a cycle over the first window."""
        short = []
        for name, phase in RESET_PHASES.items():
            if name not in self.cases_expected:
                continue
            record = self.records.get(name)
            windows = record.windows if record else []
            need = 2 * (max(windows[0].line["dmax"], 1) + 1) if windows else None
            if need is None or record.samples.get(phase, 0) < need:
                short.append(phase)
        return short


# Case rules: what each case must have shown, beyond the line-by-line checks

def _normal(record):
    return [w for w in record.windows if w.expected is not None]


def _valid(record):
    return [w for w in _normal(record) if w.expected.valid]


def _addresses(pairs):
    return {address for address, _ in pairs}


def rule_trim(judge, record):
    messages = []
    if sorted(record.trims) != list(range(TRIM_SETTINGS)):
        messages.append(f"{len(record.trims)} trim settings printed, need all {TRIM_SETTINGS}")
    if record.chosen is None:
        messages.append("no chosen setting")
    elif record.trims:
        best = nearest_setting(record.trims, judge.f_target)
        if record.chosen[0] != best:
            messages.append(f"setting {record.chosen[0]} chosen, {best} is nearest the target in ln f")
    return messages


def rule_reset_test(phase, want_valid):
    def rule(judge, record):
        messages = []
        if len(record.windows) != 1 or record.windows[0].expected is None:
            return [f"{len(record.windows)} windows after reset, need one conversion"]
        window = record.windows[0]
        if window.expected.valid != want_valid:
            messages.append("the window after reset " + ("gives no code" if want_valid else "gives a code"))
        if record.samples.get(phase, 0) < 2 * (max(window.line["dmax"], 1) + 1):
            messages.append(f"{record.samples.get(phase, 0)} reset-test samples, need two a cycle")
        return messages
    return rule


def rule_reset_values(judge, record):
    if _addresses(record.reads) != set(range(REGISTERS)):
        return ["not every address read"]
    return []


def rule_empty_window(judge, record):
    if not any(not w.line["probe"] and w.expected.error for w in _normal(record)):
        return ["no conversion of a stopped probe"]
    return []


def rule_calibration(judge, record):
    messages = []
    if not record.stored:
        messages.append("no calibration stored")
    if not {N30_ADDRESS, D30_ADDRESS} <= _addresses(record.reads):
        messages.append("N30 and D30 not read back")
    return messages


def rule_grid(temperatures):
    def rule(judge, record):
        messages = []
        points = {(round(w.line["temp_c"], 3), round(w.line["vdda_v"], 3)) for w in _normal(record)}
        for vdda in SWEEP_SUPPLIES:
            for temp in temperatures:
                if (round(temp, 3), round(vdda, 3)) not in points:
                    messages.append(f"no conversion at {temp:g} C, {vdda:g} V")
        invalid = [w for w in _normal(record) if not w.expected.valid]
        if invalid:
            messages.append(f"{len(invalid)} {record.name} windows give no code")
        return messages
    return rule


def rule_dmax_smallest(judge, record):
    shown = {w.line["dmax"] for w in _normal(record)}
    return [f"no window at dmax {dmax}" for dmax in (0, 1) if dmax not in shown]


def rule_dmax_largest(judge, record):
    if not any(w.line["dmax"] == DMAX_LARGEST for w in _valid(record)):
        return [f"no code at dmax {DMAX_LARGEST}"]
    return []


def rule_equal_entries(judge, record):
    def equal(curve):
        return any(curve[k + 1] == curve[k] for k in range(convert.ENTRIES - 1))
    if not any(w.expected.error and equal(w.curve) for w in _normal(record)):
        return ["no conversion against equal entries"]
    return []


def rule_ratio_below(judge, record):
    if not any(w.expected.ratio < w.curve[0] for w in _valid(record)):
        return ["no ratio below L[0]"]
    return []


def rule_ratio_above(judge, record):
    beyond = [w for w in _valid(record) if w.expected.ratio > w.curve[-1]]
    messages = []
    if not any(w.expected.code < convert.CODE_MAX for w in beyond):
        messages.append("no code on the extended last segment")
    if not any(w.expected.code == convert.CODE_MAX for w in beyond):
        messages.append("no code saturated at 255")
    if not any(w.expected.ratio == convert.RATIO_MAX for w in beyond):
        messages.append("no ratio saturated at 0xFFFF")
    return messages


def rule_curve_write_read(judge, record):
    messages = []
    curve_addresses = set(range(convert.ENTRIES))
    if not curve_addresses <= _addresses(record.writes) or not curve_addresses <= _addresses(record.reads):
        messages.append("the master curve was not written and read whole")
    if not any(w.curve != judge.reset_curve for w in _valid(record)):
        messages.append("no code from a written master curve")
    return messages


def rule_calibration_write_read(judge, record):
    messages = []
    if not any(address == N30_ADDRESS and data >= 1 << N30_BITS for address, data in record.writes) or \
            not any(address == D30_ADDRESS and data >= 1 << D30_BITS for address, data in record.writes):
        messages.append("N30 and D30 not written with upper bits set")
    if not {N30_ADDRESS, D30_ADDRESS} <= _addresses(record.reads):
        messages.append("N30 and D30 not read back")
    if not _valid(record):
        messages.append("no code from the written calibration")
    return messages


def rule_unused_addresses(judge, record):
    messages = []
    if not any(address >= 18 for address in _addresses(record.writes)):
        messages.append("no write to an unused address")
    if _addresses(record.reads) != set(range(REGISTERS)):
        messages.append("not every address read")
    return messages


def rule_calibration_after_reset(judge, record):
    messages = []
    if not record.resets:
        messages.append("no reset")
    written = {N30_ADDRESS, D30_ADDRESS} <= _addresses(record.writes)
    if not written or not any(w.after_reset and w.writes_since_reset and w.expected.valid for w in _normal(record)):
        messages.append("no code from a calibration written back after reset")
    return messages


def rule_reset_in_window(judge, record):
    messages = []
    if not record.quiets:
        messages.append("no window cut by reset")
    if not any(w.after_reset and w.expected.valid for w in _normal(record)):
        messages.append("no code after the reset")
    return messages


def rule_calibration_skips_empty(judge, record):
    messages = []
    if not any(not w.line["probe"] for w in record.windows if w.expected is None):
        messages.append("no calibration window of a stopped probe")
    if not record.stored:
        messages.append("no calibration stored")
    return messages


def rule_calibration_extra_windows(judge, record):
    messages = []
    if not record.ignored:
        messages.append("no window after the eighth")
    if len(record.stored) < 2:
        messages.append("no second calibration after calibrate rose again")
    return messages


def rule_calibration_overflow(judge, record):
    if not record.overflows:
        return ["no calibration whose sums overflow"]
    return []


CASE_RULES = {
    "trim": rule_trim,
    "conversion_after_reset": rule_reset_test("running", True),
    "empty_window_after_reset": rule_reset_test("stopped", False),
    "reset_values": rule_reset_values,
    "empty_window": rule_empty_window,
    "calibration": rule_calibration,
    "sweep": rule_grid(SWEEP_TEMPERATURES),
    "linearity": rule_grid(LINEARITY_TEMPERATURES),
    "dmax_smallest": rule_dmax_smallest,
    "dmax_largest": rule_dmax_largest,
    "equal_entries": rule_equal_entries,
    "ratio_below_table": rule_ratio_below,
    "ratio_above_table": rule_ratio_above,
    "curve_write_read": rule_curve_write_read,
    "calibration_write_read": rule_calibration_write_read,
    "unused_addresses": rule_unused_addresses,
    "calibration_after_reset": rule_calibration_after_reset,
    "reset_in_window": rule_reset_in_window,
    "calibration_skips_empty": rule_calibration_skips_empty,
    "calibration_extra_windows": rule_calibration_extra_windows,
    "calibration_overflow": rule_calibration_overflow,
}


# Simulation

def reset_calibration():
    """N30 and D30 reset values: eight windows at the trim target, first edges spread over a period."""
    calibration = master.reset_calibration()
    return calibration.n_count, calibration.d_count


def parameter_file(name):
    return spice.ROOT / "model" / f"params_{name}.svh"


def compile_bench(folder, name, parameters):
    if not parameters.is_file():
        raise spice.SimulationError(f"{name}: no probe model parameters {parameters}")
    for source in SOURCES:
        if not (spice.ROOT / source).is_file():
            raise spice.SimulationError(f"{name}: no {source}")
    image = folder / f"logic_{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-I", str(spice.ROOT / "rtl"),
               f'-DPROBE_MODEL_PARAMS="{parameters}"'] + [str(spice.ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"logic_{name}_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"{name}: iverilog failed: {result.stderr.strip()[:2000]}")
    return image


def simulate(folder, name, image, run):
    result = subprocess.run(["vvp", "-n", str(image), f"+run={run}", f"+f_target={design.F_TARGET:.6f}"],
                            capture_output=True, text=True)
    (folder / f"logic_{name}_{run}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise spice.SimulationError(f"{name} {run}: vvp exited with {result.returncode}: {result.stderr.strip()[:2000]}")
    return result.stdout


@dataclass
class SetResult:
    name: str
    findings: list
    unknown: int
    short_phases: list
    errors: list
    latencies: list
    grid: list = field(default_factory=list)
    chosen: tuple = None


def run_set(folder, name, parameters, curve, calibration, runs=RUNS):
    """Every run of the testbench on one parameter file, judged; grid holds the windows of the
    grid cases and chosen the trim setting and its frequency."""
    image = compile_bench(folder, name, parameters)
    result = SetResult(name, [], 0, [], [], [])
    for run, cases in runs.items():
        judge = Judge(curve, calibration, cases)
        judge.feed_text(simulate(folder, name, image, run))
        judge.finish()
        result.findings += [(run, case, message) for case, message in judge.findings]
        result.unknown += judge.unknown
        result.short_phases += judge.reset_samples_short()
        result.errors += judge.errors
        result.latencies += judge.latencies
        result.grid += [w for case in GRIDS if case in judge.records for w in _normal(judge.records[case])]
        if "trim" in judge.records and judge.records["trim"].chosen:
            result.chosen = judge.records["trim"].chosen
    return result


def say(name, value):
    print(f"{name} = {value:.6g}")


def main():
    folder = spice.work_folder()
    curve = master.read_master_curve(spice.ROOT / "data" / "master_curve.json").values
    failed_runs = []
    results = []
    try:
        calibration = reset_calibration()
    except measure.MeasurementError as fault:
        print(f"error: {fault}", file=sys.stderr)
        return 1
    for name in PARAMETER_SETS:
        try:
            results.append(run_set(folder, name, parameter_file(name), curve, calibration))
        except spice.SimulationError as fault:
            print(f"error: {fault}", file=sys.stderr)
            failed_runs.append(name)

    failures = len(failed_runs)
    failing_cases = [f"{name}/parameters" for name in failed_runs]
    for result in results:
        for run, case, message in result.findings:
            print(f"{result.name} {case}: {message}", file=sys.stderr)
            if f"{result.name}/{case}" not in failing_cases:
                failing_cases.append(f"{result.name}/{case}")
        failures += len(result.findings)
        if result.errors:
            error, (temp, vdda) = worst_error(result.errors)
            say(f"error_abs_max_c_{result.name}", abs(error))
            print(f"{result.name}: worst sweep error {error:+.3f} C at {temp:g} C, {vdda:g} V", file=sys.stderr)
        if result.latencies:
            say(f"latency_cycles_{result.name}", max(result.latencies))
    if failing_cases:
        print(f"failing cases: {', '.join(failing_cases)}", file=sys.stderr)

    say("failures", failures)
    short = [f"{result.name} {phase}" for result in results for phase in result.short_phases]
    if failed_runs or short:
        if short:
            print(f"error: the reset test is short of samples in {', '.join(short)}", file=sys.stderr)
        return 1
    say("unknown_outputs", sum(result.unknown for result in results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
