"""Collect the datasheet's curves from a finished signoff run of signoff/cacrel.toml.

Generator of data/datasheet_figures.json.

    python3 scripts/datasheet_figures.py build/signoff/cacrel "clean-clone CI of 8ff1a3f" \
        [--out data/datasheet_figures.json]
"""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from cacrel import convert  # noqa: E402
from cacrel.measure import finite_number  # noqa: E402
from cacrel.probe import temp_label  # noqa: E402

GENERATOR = "scripts/datasheet_figures.py"
CORNERS = ("typical", "slow_cold", "fast_hot")
LABELS = tuple(temp_label(temp) for temp in convert.TEMPERATURES)
LIMITS = ROOT / "signoff" / "cacrel.limits.toml"

# figures of each bench, by pattern over the master curve's temperatures
ACCURACY = ("exact_error_{}", "f_{}_mhz")
PROBE_SLOPE = ("trimmed_error_{}", "f_{}_khz")
NORMALIZED = "normalized_error_{}"
NORMALIZED_WORST = "normalized_error_abs_max_c"
# the probe_slope bench's line when a ring of normalization alone stopped
NORMALIZED_REASON = re.compile(r"^normalization alone: (.+)$")

FIGURE_LINE = re.compile(r"^(\S+) = (.*)$")
FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class FigureError(ValueError):
    pass


def read_log(path):
    """{name: value} of the figure lines of a command log, and its other lines. A line of one
    token, " = " and anything but one finite number, or a name printed twice with two values,
    raises FigureError."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"no log {path}")
    figures, others = {}, []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        match = FIGURE_LINE.match(text)
        if not match:
            others.append(text)
            continue
        name, value = match.groups()
        if not FIGURE_NAME.fullmatch(name):
            raise FigureError(f"{path}:{number}: {name!r} is not a figure name")
        number_value = finite_number(value, FigureError, f"{path}:{number}: {name}")
        if name in figures and figures[name] != number_value:
            raise FigureError(f"{path}:{number}: {name} printed twice, {figures[name]} and {number_value}")
        figures[name] = number_value
    return figures, others


def take(figures, patterns, log):
    """The named figures at every temperature; a missing one raises FigureError."""
    names = [pattern.format(label) for pattern in patterns for label in LABELS]
    missing = [name for name in names if name not in figures]
    if missing:
        raise FigureError(f"{log}: no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def normalized(figures, others, log):
    """(figures, reason): normalization alone at every temperature, or none with the bench's
    reason when its ring stopped."""
    printed = [name for name in figures if name.startswith("normalized_error_")]
    if NORMALIZED_WORST in figures:
        return take(figures, (NORMALIZED,), log), None
    reasons = [match.group(1) for match in map(NORMALIZED_REASON.match, others) if match]
    if printed:
        raise FigureError(f"{log}: {', '.join(printed)} without {NORMALIZED_WORST}")
    if not reasons:
        raise FigureError(f"{log}: no {NORMALIZED_WORST} and no reason for its absence")
    return {}, "; ".join(reasons)


def corner_conditions(limits=LIMITS):
    """Process, supply and temperature of the three corners, from the locked limits."""
    with open(limits, "rb") as stream:
        corners = {entry["name"]: entry for entry in tomllib.load(stream).get("corner", [])}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise FigureError(f"{limits}: no corner {', '.join(missing)}")
    return {name: {"process": corners[name]["process"], "vdd": corners[name]["vdd"], "temp": corners[name]["temp"]}
            for name in CORNERS}


def collect(folder, run, limits=LIMITS):
    """The datasheet's record of one finished run: for each corner the accuracy bench's exact
    error and frequency, and the probe_slope bench's trimmed error, frequency and normalization alone."""
    folder = Path(folder)
    report = folder / "report.json"
    if not report.is_file():
        raise FigureError(f"no {report}: the run did not finish")
    try:
        verdict = json.loads(report.read_text())["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as fault:
        raise FigureError(f"{report}: no verdict ({fault})") from None

    conditions = corner_conditions(limits)
    corners = {}
    for corner in CORNERS:
        accuracy_log = folder / "spec" / "accuracy" / corner / "command.log"
        slope_log = folder / "spec" / "probe_slope" / corner / "command.log"
        accuracy, _ = read_log(accuracy_log)
        slope, slope_others = read_log(slope_log)
        normal, reason = normalized(slope, slope_others, slope_log)
        corners[corner] = {**conditions[corner],
                           "accuracy": take(accuracy, ACCURACY, accuracy_log),
                           "probe_slope": {**take(slope, PROBE_SLOPE, slope_log), **normal},
                           "absent": {"normalized_error": reason} if reason else {}}
    return {"generator": GENERATOR, "run": run, "folder": str(folder), "verdict": verdict,
            "temperatures_c": list(convert.TEMPERATURES), "labels": list(LABELS), "corners": corners}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="signoff's build folder holding spec/ and report.json")
    parser.add_argument("run", help="name of the run, as the datasheet cites it")
    parser.add_argument("--out", type=Path, default=ROOT / "data" / "datasheet_figures.json")
    arguments = parser.parse_args(argv)
    if not arguments.run.strip():
        print("error: the run needs a name", file=sys.stderr)
        return 2
    try:
        record = collect(arguments.folder, arguments.run)
    except (FigureError, OSError) as fault:
        print(f"error: {fault}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(json.dumps(record, indent=1) + "\n")
    for corner, entry in record["corners"].items():
        for name, reason in entry["absent"].items():
            print(f"{corner}: {name} absent ({reason})")
    print(f"wrote {arguments.out} from {arguments.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
