"""Full-linearity record: the conversion logic and the probe model in Icarus every 0.5 C.

    python3 -m cacrel.linearity [--out data/linearity.csv] [--work build/linearity]
"""

import argparse
import csv
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import benches, convert, design, logic, master, measure, spice

GENERATOR = "cacrel/linearity.py (make linearity)"
COMMAND = "python3 -m cacrel.linearity"
CSV_PATH = Path("data") / "linearity.csv"
OUTPUTS = ("data/linearity.csv", "doc/linearity.png")
COLUMNS = ("corner", "vdda_v", "temp_c", "frequency_hz", "n", "d", "code", "python_code", "reading_c", "error_c",
           "exact_error_c")
NO_CODE = "none"


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    vdda: float
    temp: float
    frequency: float
    n_count: int
    d_count: int
    code: int
    python_code: int
    exact_error: float

    @property
    def reading(self):
        return convert.code_temperature(self.code)

    @property
    def error(self):
        return self.reading - self.temp

    @property
    def agrees(self):
        return self.python_code == self.code


def points_of(result, ratios):
    """The record's points from the grid windows of one parameter set. The exact error reads the
    model's own frequency ratio to the trim point on the curve's line, with no counting or rounding."""
    if result.chosen is None:
        raise RecordError(f"{result.name}: no trim setting chosen")
    f_trim = result.chosen[1]
    points = []
    for window in result.grid:
        line = window.line
        python_code = window.expected.code if window.expected.valid else None
        exact = convert.exact_temperature(line["frequency_hz"] / f_trim, ratios) - line["temp_c"]
        points.append(Point(result.name, line["vdda_v"], line["temp_c"], line["frequency_hz"], line["n"], line["d"],
                            line["code"], python_code, exact))
    return points


# Record file

def write_record(path, points, notes):
    """Comment lines (each note), the column line, then one line a point."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        for note in notes:
            stream.write(f"# {note}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for p in points:
            writer.writerow([p.corner, f"{p.vdda:.3f}", f"{p.temp:.3f}", f"{p.frequency:.9e}", p.n_count, p.d_count,
                             p.code, NO_CODE if p.python_code is None else p.python_code, f"{p.reading:.4f}",
                             f"{p.error:+.4f}", f"{p.exact_error:+.6f}"])


def _number(text, where):
    return measure.finite_number(text, RecordError, where)


def _integer(text, where):
    if not text.lstrip("-").isdigit():
        raise RecordError(f"{where}: {text!r} is not an integer")
    return int(text)


def read_record(path):
    """(points, notes) of a record file. A missing file, a missing or wrong column line, a
    garbled field, a reading that does not match its code or a point given twice raises
    RecordError."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record {path}")
    notes, points, seen = [], [], set()
    columns = None
    for number, text in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        if text.startswith("#"):
            if columns is not None:
                raise RecordError(f"{where}: a comment line after the column line")
            notes.append(text[1:].strip())
            continue
        fields = next(csv.reader([text]))
        if columns is None:
            if tuple(fields) != COLUMNS:
                raise RecordError(f"{where}: column line {text!r}, expected {','.join(COLUMNS)}")
            columns = fields
            continue
        if len(fields) != len(COLUMNS):
            raise RecordError(f"{where}: {len(fields)} fields, need {len(COLUMNS)}")
        value = dict(zip(COLUMNS, fields))
        if value["corner"] not in logic.PARAMETER_SETS:
            raise RecordError(f"{where}: unknown corner {value['corner']!r}")
        python_code = None if value["python_code"] == NO_CODE else _integer(value["python_code"], where)
        point = Point(value["corner"], _number(value["vdda_v"], where), _number(value["temp_c"], where),
                      _number(value["frequency_hz"], where), _integer(value["n"], where), _integer(value["d"], where),
                      _integer(value["code"], where), python_code, _number(value["exact_error_c"], where))
        if not 0 <= point.code <= convert.CODE_MAX:
            raise RecordError(f"{where}: code {point.code} is not 8 bits")
        if abs(_number(value["reading_c"], where) - point.reading) > 1e-3 or \
                abs(_number(value["error_c"], where) - point.error) > 1e-3:
            raise RecordError(f"{where}: reading or error does not follow code {point.code} at {point.temp:g} C")
        key = (point.corner, round(point.vdda, 3), round(point.temp, 3))
        if key in seen:
            raise RecordError(f"{where}: {point.corner} at {point.temp:g} C, {point.vdda:g} V given twice")
        seen.add(key)
        points.append(point)
    if columns is None:
        raise RecordError(f"{path}: no column line")
    if not points:
        raise RecordError(f"{path}: no points")
    return points, notes


# Summary

@dataclass(frozen=True)
class Worst:
    corner: str
    vdda: float
    error: float
    at: float
    exact_error: float
    exact_at: float
    disagreements: int
    points: int


def summarize(points):
    """The worst code error and the worst exact error of each corner and supply, with where, and
    how many points the RTL and the arithmetic disagree at; in corner, then supply order."""
    groups = {}
    for p in points:
        groups.setdefault((p.corner, round(p.vdda, 3)), []).append(p)
    order = {name: k for k, name in enumerate(logic.PARAMETER_SETS)}
    result = []
    for (corner, vdda), group in sorted(groups.items(), key=lambda item: (order[item[0][0]], item[0][1])):
        worst = measure.largest(group, lambda p: abs(p.error))
        exact = measure.largest(group, lambda p: abs(p.exact_error))
        result.append(Worst(corner, vdda, worst.error, worst.temp, exact.exact_error, exact.temp,
                            sum(not p.agrees for p in group), len(group)))
    return result


def missing_points(points):
    """Grid points of the record that have no line, as (corner, vdda, temp)."""
    have = {(p.corner, round(p.vdda, 3), round(p.temp, 3)) for p in points}
    return [(corner, vdda, temp) for corner in logic.PARAMETER_SETS for vdda in logic.SWEEP_SUPPLIES
            for temp in logic.LINEARITY_TEMPERATURES if (corner, round(vdda, 3), round(temp, 3)) not in have]


def summary_lines(worst):
    lines = [f"{'corner':<10} {'supply':>7}  {'worst code error':<22} {'worst exact error':<22} disagree"]
    for w in worst:
        lines.append(f"{w.corner:<10} {w.vdda:>5.2f} V  {w.error:+6.3f} C at {w.at:6.1f} C    "
                     f"{w.exact_error:+6.3f} C at {w.exact_at:6.1f} C    {w.disagreements}/{w.points}")
    return lines


# Run

def model_run(parameters):
    """The run named in a parameter file's header, or its file name."""
    for text in Path(parameters).read_text().splitlines()[:3]:
        if "parameters of run" in text:
            return text.split("parameters of run", 1)[1].strip()
    return Path(parameters).name


def run_date():
    return subprocess.run(["date"], capture_output=True, text=True, check=True).stdout.strip()


def record(folder, out):
    """Runs every parameter set and writes the record; returns (points, failures)."""
    curve = master.read_master_curve(spice.ROOT / "data" / "master_curve.json")
    calibration = logic.reset_calibration()
    commit = benches.source_commit(OUTPUTS)
    notes = [f"Generated by {GENERATOR}; do not edit.",
             f"command: {COMMAND}, commit {commit}, {run_date()}",
             f"grid: -20 to 85 C every 0.5 C at {', '.join(f'{v:.2f}' for v in logic.SWEEP_SUPPLIES)} V, dmax "
             f"{design.DMAX}; trimmed and calibrated at 30 C, 1.20 V through the logic",
             f"master curve: {curve.run}"]
    points, failures = [], []
    for name in logic.PARAMETER_SETS:
        parameters = logic.parameter_file(name)
        try:
            result = logic.run_set(folder, name, parameters, curve.values, calibration, runs=logic.LINEARITY_RUNS)
            found = points_of(result, curve.ratios)
        except (spice.SimulationError, RecordError) as fault:
            failures.append(f"{name}: {fault}")
            continue
        setting = result.chosen[0]
        notes.append(f"model {name}: {model_run(parameters)}")
        notes.append(f"trim {name}: range {setting >> 5} code {setting & 31} at {result.chosen[1] / 1e6:.6f} MHz")
        failures += [f"{name} {case}: {message}" for _, case, message in result.findings]
        points += found
    missing = missing_points(points)
    if missing:
        failures.append(f"{len(missing)} grid points have no line, the first {missing[0]}")
    notes += [f"failure: {failure}" for failure in failures]
    write_record(out, points, notes)
    return points, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=spice.ROOT / CSV_PATH)
    parser.add_argument("--work", type=Path, default=Path("build") / "linearity")
    arguments = parser.parse_args(argv)

    arguments.out.unlink(missing_ok=True)
    arguments.work.mkdir(parents=True, exist_ok=True)
    try:
        points, failures = record(arguments.work, arguments.out)
    except spice.SimulationError as fault:
        print(f"error: {fault}", file=sys.stderr)
        return 1

    for line in summary_lines(summarize(points)) if points else ["no points"]:
        print(line)
    for failure in failures:
        print(f"failure: {failure}", file=sys.stderr)
    print(f"record: {arguments.out}, {len(points)} points, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
