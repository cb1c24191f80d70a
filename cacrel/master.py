"""Master curve fit from typical (T, f) points, and its SystemVerilog and JSON files."""

import json
import math
import re
from pathlib import Path
from dataclasses import dataclass

import numpy as np

from .convert import ENTRIES, FRACTION_BITS, RATIO_MAX, TEMPERATURES, curve_rising

T_TRIM = 30.0


@dataclass(frozen=True)
class MasterCurve:
    run: str
    values: tuple

    @property
    def ratios(self):
        return [value / (1 << FRACTION_BITS) for value in self.values]


def fit_ratios(temperatures, frequencies, degree=3):
    """L[k] as floats: a polynomial in T fitted to ln f, normalized by its value at 30 C."""
    temperatures = np.asarray(temperatures, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if temperatures.ndim != 1 or temperatures.shape != frequencies.shape:
        raise ValueError("temperatures and frequencies must be 1-D arrays of one length")
    if not (np.all(np.isfinite(temperatures)) and np.all(np.isfinite(frequencies))):
        raise ValueError("points must be finite")
    if np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive")
    if len(np.unique(temperatures)) < degree + 1:
        raise ValueError(f"a fit of degree {degree} needs {degree + 1} distinct temperatures")
    # The fit must not extrapolate to the ends of the table
    if temperatures.min() > TEMPERATURES[0] or temperatures.max() < TEMPERATURES[-1]:
        raise ValueError(f"points must cover {TEMPERATURES[0]} to {TEMPERATURES[-1]} C")

    coefficients = np.polyfit(temperatures, np.log(frequencies), degree)
    log_trim = np.polyval(coefficients, T_TRIM)
    return [float(math.exp(np.polyval(coefficients, t) - log_trim)) for t in TEMPERATURES]


def quantize(ratios):
    """Q4.12 entries of a master curve, checked to fit and to rise."""
    values = tuple(int(round(r * (1 << FRACTION_BITS))) for r in ratios)
    if len(values) != ENTRIES:
        raise ValueError(f"a master curve has {ENTRIES} entries")
    if min(values) < 0 or max(values) > RATIO_MAX:
        raise ValueError("a master curve entry does not fit Q4.12")
    if not curve_rising(values):
        raise ValueError("the master curve does not rise")
    return values


def fit_master_curve(temperatures, frequencies, run, degree=3):
    return MasterCurve(run, quantize(fit_ratios(temperatures, frequencies, degree)))


def _check_run(run):
    if not isinstance(run, str) or not re.fullmatch(r"[\w.:/@+-][\w .:/@+-]*", run):
        raise ValueError(f"run name {run!r} must be one printable line")


def write_master_curve(curve, svh_path, json_path):
    _check_run(curve.run)
    quantize(curve.ratios)
    for path in (svh_path, json_path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)

    # Icarus takes no array parameter, so the table is one vector with L[k] at [16k +: 16]
    words = [f"16'h{value:04X}" for value in reversed(curve.values)]
    rows = ",\n".join("    " + ", ".join(words[i:i + 8]) for i in range(0, ENTRIES, 8))
    svh = (
        f"// Master curve of run {curve.run}, Q4.12, L[k] at {TEMPERATURES[0]:g} + {TEMPERATURES[1] - TEMPERATURES[0]:g}k C in bits [16k +: 16]\n"
        f"localparam logic [{16 * ENTRIES - 1}:0] MASTER_CURVE = {{\n{rows}\n}};\n"
    )
    with open(svh_path, "w", encoding="ascii") as handle:
        handle.write(svh)

    record = {
        "run": curve.run,
        "format": "Q4.12",
        "temperatures_c": list(TEMPERATURES),
        "values": list(curve.values),
    }
    with open(json_path, "w", encoding="ascii") as handle:
        json.dump(record, handle, indent=2)
        handle.write("\n")


def read_master_curve(json_path):
    with open(json_path, encoding="ascii") as handle:
        try:
            record = json.load(handle)
        except json.JSONDecodeError as fault:
            raise ValueError(f"{json_path}: not JSON ({fault})") from None
    if not isinstance(record, dict) or set(record) != {"run", "format", "temperatures_c", "values"}:
        raise ValueError(f"{json_path}: not a master curve record")
    if record["format"] != "Q4.12" or record["temperatures_c"] != list(TEMPERATURES):
        raise ValueError(f"{json_path}: unexpected format or temperatures")
    values = record["values"]
    if not (isinstance(values, list) and all(isinstance(v, int) and not isinstance(v, bool) for v in values)):
        raise ValueError(f"{json_path}: values must be integers")
    _check_run(record["run"])
    curve = MasterCurve(record["run"], tuple(values))
    quantize(curve.ratios)
    return curve


def read_points(csv_path):
    """(T, f) points from a CSV file with the header temperature_c,frequency_hz."""
    with open(csv_path, encoding="ascii") as handle:
        rows = [line.strip() for line in handle if line.strip()]
    if not rows or rows[0].replace(" ", "") != "temperature_c,frequency_hz":
        raise ValueError(f"{csv_path}: header must be temperature_c,frequency_hz")
    temperatures, frequencies = [], []
    for row in rows[1:]:
        fields = row.split(",")
        if len(fields) != 2:
            raise ValueError(f"{csv_path}: row {row!r} is not two fields")
        try:
            temperatures.append(float(fields[0]))
            frequencies.append(float(fields[1]))
        except ValueError:
            raise ValueError(f"{csv_path}: row {row!r} is not two numbers") from None
    return temperatures, frequencies


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Fit the master curve from typical (T, f) points.")
    parser.add_argument("points", help="CSV with the header temperature_c,frequency_hz")
    parser.add_argument("--run", required=True, help="name of the run that made the points")
    parser.add_argument("--svh", default="rtl/master_curve.svh")
    parser.add_argument("--json", default="data/master_curve.json")
    arguments = parser.parse_args(argv)

    curve = fit_master_curve(*read_points(arguments.points), arguments.run)
    write_master_curve(curve, arguments.svh, arguments.json)
    for k, ratio in enumerate(curve.ratios):
        print(f"L{k} = {ratio:.6f}")


if __name__ == "__main__":
    main()
