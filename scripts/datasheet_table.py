"""Write the datasheet's table of electrical characteristics from a signoff run's values.

Generator of doc/datasheet_characteristics.rst, which doc/datasheet.rst includes.

    python3 scripts/datasheet_table.py build/signoff/cacrel/spec/values.csv "clean-clone CI of abc1234" \
        doc/datasheet_characteristics.rst

values.csv is the per-corner table that `signoff run` leaves (row, where, value, unit, netlist).
Minimum and maximum are taken over the corners and conditions of a row, typical at the typical
corner; mismatch samples are left out except in the rows that are about them.
"""

import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cacrel.measure import finite_number  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
COLUMNS = ("row", "where", "value", "unit", "netlist")


@dataclass(frozen=True)
class Line:
    row: str
    parameter: str
    conditions: str
    source: str
    worst: str = "max"
    samples: bool = False


LINES = (
    Line("error", "Temperature error after the 30 C trim",
         "-20 to 85 C, 1.08 to 1.32 V, code read against temperature, trimmed at the corner's own supply",
         "block level, extracted"),
    Line("error_mismatch", "Temperature error with mismatch", "typical, 10 fixed-seed samples",
         "block level, extracted", samples=True),
    Line("supply_sensitivity", "Supply sensitivity", "1.08 to 1.32 V at -20, 30 and 85 C", "block level, extracted"),
    Line("supply_current", "Supply current, ibias included", "typical, 25 C, probe running", "whole circuit, extracted"),
    Line("startup", "Start-up to 1 % of final vprobe", "10 us ramp of vdda and ibias", "whole circuit, extracted"),
    Line("startup_hot", "Start-up to 1 % of final vprobe, hot", "10 us ramp, 85 C, typical and slow_cold",
         "whole circuit, extracted"),
    Line("startup_cold", "Start-up to 1 % of final vprobe, cold", "10 us ramp, -20 C, typical and fast_hot",
         "whole circuit, extracted"),
    Line("function_typical", "Counted probe frequency after trim", "typical, 30 C", "whole circuit, extracted"),
    Line("function_corners", "Counted against simulated frequency", "one window, dmax = 256", "whole circuit, extracted"),
    Line("trim_step", "Trim step", "30 C, every range", "block level, extracted"),
    Line("trim_span", "Trim span of a range", "30 C, code 0 to 31", "block level, extracted", worst="min"),
    Line("trim_target", "Trimmed frequency from the target", "30 C, 10 samples at each corner",
         "block level, extracted", samples=True),
    Line("ldo_pm_light", "Regulator phase margin, light load", "-20 and 85 C, trimmed code - 3",
         "whole circuit, extracted", worst="min"),
    Line("ldo_pm_heavy", "Regulator phase margin, heavy load", "-20 and 85 C, trimmed code + 3",
         "whole circuit, extracted", worst="min"),
    Line("ldo_pm_high_supply", "Regulator phase margin at high supply", "slow_cold at 1.32 V, -20 C",
         "whole circuit, extracted", worst="min"),
    Line("probe_cout", "Capacitance at vprobe", "-20 and 85 C", "whole circuit, extracted"),
    Line("ota_gain", "OTA DC gain", "30 C trim point", "whole circuit, extracted", worst="min"),
    Line("top_code_error", "Code read against temperature in the whole circuit", "the corner's temperature, logic in d_cosim",
         "whole circuit, extracted, RTL"),
    Line("model", "Probe model against transistors", "off the fit grid", "model against block level, extracted"),
    Line("model_error", "Model error after trim", "every 0.5 C, 1.08, 1.20 and 1.32 V", "model"),
)


class ValuesError(ValueError):
    pass


def number(text):
    return finite_number(text, ValuesError)


def read_values(path):
    """{row: [(where, value, unit)]} from values.csv; a missing file or a garbled line fails."""
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise ValuesError(f"{path}: the header is not {','.join(COLUMNS)}")
        values = {}
        for number_line, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise ValuesError(f"{path}:{number_line}: {len(fields)} fields, expected {len(COLUMNS)}")
            row, where, value, unit, _ = fields
            if not value:
                continue
            values.setdefault(row, []).append((where, number(value), unit))
    if not values:
        raise ValuesError(f"{path}: no values")
    return values


def corner_of(where):
    corner = where.split()[0] if where else ""
    if corner not in CORNERS:
        raise ValuesError(f"{where!r} names no known corner")
    return corner


def summary(entries, samples, worst="max"):
    """(least, typical, greatest, unit) of a row's entries. Typical is the typical corner's worst
    (its largest for worst = "max", its smallest for "min"), None when that corner has no entry."""
    kept = [(where, value) for where, value, _ in entries if corner_of(where) and (samples or " sample " not in where)]
    if not kept:
        raise ValuesError("no entries outside the mismatch samples")
    units = {unit for _, _, unit in entries}
    if len(units) != 1:
        raise ValuesError(f"mixed units {sorted(units)}")
    if worst not in ("max", "min"):
        raise ValuesError(f"worst is {worst!r}, not max or min")
    typical = [value for where, value in kept if corner_of(where) == "typical" and " sample " not in where]
    values = [value for _, value in kept]
    pick = max if worst == "max" else min
    return min(values), (pick(typical) if typical else None), max(values), units.pop()


def figure(value):
    if value is None:
        return ""
    return f"{value:.4g}" if abs(value) < 10000 else f"{value:.0f}"


def table(values, run, lines=LINES):
    """The rst text of the characteristics table; a row missing from values fails."""
    header = ("Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Taken from")
    body = []
    for line in lines:
        if line.row not in values:
            raise ValuesError(f"no values of row {line.row}")
        least, typical, greatest, unit = summary(values[line.row], line.samples, line.worst)
        body.append((line.parameter, line.conditions, figure(least), figure(typical), figure(greatest), unit or "-",
                     line.source))
    widths = [max(len(text) for text in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)

    def render(cells):
        return "  ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()

    return "\n".join([f".. generated by scripts/datasheet_table.py from the {run}; do not edit", "",
                      rule, render(header), rule, *map(render, body), rule, ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values")
    parser.add_argument("run", help="the run that made the values, as the table names it")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        text = table(read_values(args.values), args.run)
    except (OSError, ValuesError) as failure:
        print(f"datasheet_table: {failure}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
