"""Draw the datasheet's plots from data/datasheet_figures.json and data/linearity.csv.

Generator of doc/datasheet_error.png, doc/datasheet_normalization.png,
doc/datasheet_frequency.png (from --figures) and doc/linearity.png (from --linearity).

    python3 scripts/datasheet_plots.py --figures data/datasheet_figures.json --out doc
    python3 scripts/datasheet_plots.py --linearity data/linearity.csv --out doc
"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from cacrel import linearity  # noqa: E402

BUDGET_C = 2.5
CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SUPPLY_STYLES = {1.08: ":", 1.2: "-", 1.32: "--"}
# small pictures: about 700 by 330 pixels
SIZE = (7.0, 3.3)
DPI = 100
FONT = 8


class PlotError(ValueError):
    pass


def figure(title):
    plt.rcParams.update({"font.size": FONT})
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=FONT)
    axes.grid(True, linewidth=0.3)
    return fig, axes


def save(fig, png):
    fig.tight_layout()
    fig.savefig(png, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    return png


def budget(axes):
    for sign in (-1, 1):
        axes.axhline(sign * BUDGET_C, color="black", linewidth=0.8, linestyle="-.")


# Datasheet figures

def read_figures(path):
    """The record of scripts/datasheet_figures.py, checked for every corner and curve."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no {path}")
    try:
        record = json.loads(path.read_text())
        labels, temps = record["labels"], record["temperatures_c"]
        for corner in CORNERS:
            entry = record["corners"][corner]
            for label in labels:
                for bench, name in (("accuracy", f"exact_error_{label}"), ("accuracy", f"f_{label}_mhz"),
                                    ("probe_slope", f"trimmed_error_{label}")):
                    float(entry[bench][name])
        record["run"].strip()
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as fault:
        raise PlotError(f"{path}: not a complete datasheet record ({fault!r})") from None
    if len(labels) != len(temps):
        raise PlotError(f"{path}: {len(labels)} labels for {len(temps)} temperatures")
    return record


def corner_name(record, corner):
    entry = record["corners"][corner]
    return f"{corner} ({entry['process']}, {entry['vdd']:.2f} V)"


def curve(record, corner, bench, pattern):
    values = record["corners"][corner][bench]
    return [values[pattern.format(label)] for label in record["labels"]]


def plot_error(record, png):
    fig, axes = figure(f"Error after 30 °C trim, block level, extracted: {record['run']}")
    for corner in CORNERS:
        axes.plot(record["temperatures_c"], curve(record, corner, "accuracy", "exact_error_{}"), marker="o",
                  markersize=3, color=COLOURS[corner], label=corner_name(record, corner))
    budget(axes)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("exact reading error (°C)")
    axes.legend(fontsize=FONT - 1)
    return save(fig, png)


def plot_normalization(record, png):
    fig, axes = figure(f"Supply trim against normalization alone, probe alone, extracted: {record['run']}")
    temps = record["temperatures_c"]
    for corner in CORNERS:
        colour = COLOURS[corner]
        axes.plot(temps, curve(record, corner, "probe_slope", "trimmed_error_{}"), color=colour, marker="o",
                  markersize=3, label=f"{corner}, supply trim")
        absent = record["corners"][corner].get("absent", {}).get("normalized_error")
        if absent:
            axes.plot([], [], color=colour, linestyle="--", label=f"{corner}, normalization alone: none, {absent}")
        else:
            axes.plot(temps, curve(record, corner, "probe_slope", "normalized_error_{}"), color=colour,
                      linestyle="--", marker="x", markersize=3, label=f"{corner}, normalization alone")
    budget(axes)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("exact reading error (°C)")
    axes.legend(fontsize=FONT - 2)
    return save(fig, png)


def plot_frequency(record, png):
    fig, axes = figure(f"Probe frequency after 30 °C trim, block level, extracted: {record['run']}")
    for corner in CORNERS:
        axes.plot(record["temperatures_c"], curve(record, corner, "accuracy", "f_{}_mhz"), marker="o", markersize=3,
                  color=COLOURS[corner], label=corner_name(record, corner))
    axes.set_yscale("log")
    axes.yaxis.set_minor_locator(matplotlib.ticker.LogLocator(subs=(2.0, 5.0)))
    for axis in (axes.yaxis.set_major_formatter, axes.yaxis.set_minor_formatter):
        axis(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("probe frequency (MHz)")
    axes.legend(fontsize=FONT - 1)
    return save(fig, png)


# Full linearity

def run_of(notes):
    """The command and commit line of a linearity record."""
    for note in notes:
        if note.startswith("command: "):
            return note[len("command: "):]
    raise PlotError("the linearity record names no command")


def plot_linearity(points, notes, png):
    """Code error of the RTL against temperature, one panel a corner with a line a supply, and
    the exact reading's error at 1.20 V for comparison."""
    plt.rcParams.update({"font.size": FONT})
    fig, panels = plt.subplots(1, len(CORNERS), figsize=(SIZE[0], SIZE[1] + 0.3), dpi=DPI, sharey=True)
    failures = [note for note in notes if note.startswith("failure: ")]
    title = f"Full linearity, probe model with the RTL logic\n{run_of(notes)}"
    if failures:
        title += f"\n{len(failures)} failures, listed in the record"
    fig.suptitle(title, fontsize=FONT)
    for axes, corner in zip(panels, CORNERS):
        mine = [p for p in points if p.corner == corner]
        for supply, style in SUPPLY_STYLES.items():
            line = sorted((p for p in mine if abs(p.vdda - supply) < 1e-6), key=lambda p: p.temp)
            if line:
                axes.plot([p.temp for p in line], [p.error for p in line], linestyle=style, linewidth=0.9,
                          color=COLOURS[corner], label=f"code, {supply:.2f} V")
        nominal = sorted((p for p in mine if abs(p.vdda - 1.2) < 1e-6), key=lambda p: p.temp)
        if nominal:
            axes.plot([p.temp for p in nominal], [p.exact_error for p in nominal], color="black", linewidth=0.7,
                      label="exact, 1.20 V")
        else:
            axes.text(0.5, 0.5, "no points", transform=axes.transAxes, ha="center")
        budget(axes)
        axes.set_title(corner, fontsize=FONT)
        axes.set_xlabel("temperature (°C)")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("reading error (°C)")
    panels[0].legend(fontsize=FONT - 2, loc="lower left")
    return save(fig, png)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--figures", type=Path, help="data/datasheet_figures.json")
    parser.add_argument("--linearity", type=Path, help="data/linearity.csv")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args(argv)
    if not arguments.figures and not arguments.linearity:
        parser.error("give --figures, --linearity or both")

    written = []
    try:
        if arguments.figures:
            record = read_figures(arguments.figures)
            written += [plot_error(record, arguments.out / "datasheet_error.png"),
                        plot_normalization(record, arguments.out / "datasheet_normalization.png"),
                        plot_frequency(record, arguments.out / "datasheet_frequency.png")]
        if arguments.linearity:
            points, notes = linearity.read_record(arguments.linearity)
            written.append(plot_linearity(points, notes, arguments.out / "linearity.png"))
    except (PlotError, linearity.RecordError) as fault:
        print(f"error: {fault}", file=sys.stderr)
        return 1
    for png in written:
        print(f"wrote {png} ({png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
