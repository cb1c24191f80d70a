"""Stock OpenROAD flow of the conversion logic, judged by our own sessions on the final layout.

    python3 -m cacrel.flow [--work DIR] [--cores N]
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import design
from .measure import finite_number

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "cacrel_logic.sdc"
TESTBENCH = ROOT / "benches" / "flow_power_tb.sv"
VCD_SCOPE = "flow_power_tb/dut"

PLATFORM = "ihp-sg13g2"
DESIGN = "cacrel_logic"
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
RTL = ("rtl/counter.sv", "rtl/convert.sv", "rtl/cacrel_logic.sv")
ORFS_FOLDERS = ("logs", "objects", "reports", "results")
CORES = 4

# variables of a calling make that must not reach the flow's own make
MAKE_VARIABLES = ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "MAKEOVERRIDES")


class FlowError(RuntimeError):
    pass


# Report parsing

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _one(pattern, text, what):
    """The groups of the one line that matches pattern."""
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} matching lines, need exactly one")
    return found[0]


def _number(text, what):
    return finite_number(text, FlowError, what)


def _done(text, word):
    if not re.search(rf"^{word} done$", text, re.M):
        raise FlowError(f"the {word} session did not finish")


@dataclass(frozen=True)
class Slacks:
    setup: float
    hold: float


def parse_timing(text):
    """Worst setup and hold slack of one timing session (flow/timing.tcl)."""
    _done(text, "timing")
    setup = re.search(r"^check_setup begin$\n(.*?)^check_setup end$", text, re.M | re.S)
    if not setup:
        raise FlowError("timing: no check_setup section")
    if setup.group(1).strip():
        raise FlowError(f"timing: check_setup found problems: {setup.group(1).strip()[:500]}")
    bare = int(_one(r"^unannotated loaded drivers (\d+)$", text, "unannotated drivers"))
    if bare:
        raise FlowError(f"timing: {bare} drivers of loaded nets have no parasitics")
    # OpenSTA prints INF when no path is constrained, which _number refuses
    setup_slack = _number(_one(r"^worst slack max (\S+)$", text, "worst setup slack"), "worst setup slack")
    hold_slack = _number(_one(r"^worst slack min (\S+)$", text, "worst hold slack"), "worst hold slack")
    return Slacks(setup_slack, hold_slack)


def worst_slacks(corners):
    """The smallest setup and hold slack over {corner: Slacks}, each with its corner; the first on a tie."""
    if not corners:
        raise FlowError("no timing corners")
    setup = min(corners.items(), key=lambda item: item[1].setup)
    hold = min(corners.items(), key=lambda item: item[1].hold)
    return (setup[1].setup, setup[0]), (hold[1].hold, hold[0])


def count_drc_markers(text):
    """Markers in a report of the detailed router's checker: each is a 'violation type' line with
    its 'srcs' and 'bbox' lines."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError(f"DRC report: {len(lines)} lines are not whole markers")
    for index in range(0, len(lines), 3):
        kind, sources, box = lines[index:index + 3]
        if not (re.fullmatch(r"violation type: \S.*", kind) and sources.startswith("srcs:")
                and re.fullmatch(rf"bbox = \( ?{NUMBER}, {NUMBER} ?\) - \( ?{NUMBER}, {NUMBER} ?\) on Layer \S+", box)):
            raise FlowError(f"DRC report: unreadable marker {lines[index:index + 3]}")
    return len(lines) // 3


@dataclass(frozen=True)
class Layout:
    drc_markers: int
    antenna_nets: int
    antenna_pins: int
    cells: int
    fill_cells: int
    cell_area_um2: float
    die_um: tuple
    core_um: tuple

    @property
    def violations(self):
        return self.drc_markers + self.antenna_nets


def parse_layout(text, drc_report):
    """Checks, cells and boxes of the final layout (flow/layout.tcl) with its DRC report's text."""
    _done(text, "layout")
    markers = int(_one(r"^drc markers (\d+)$", text, "DRC marker count"))
    counted = count_drc_markers(drc_report)
    if counted != markers:
        raise FlowError(f"DRC report holds {counted} markers where the layout holds {markers}")
    nets = int(_one(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, "antenna net violations"))
    pins = int(_one(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$", text, "antenna pin violations"))
    cells = int(_one(r"^cells (\d+)$", text, "cell count"))
    fill = int(_one(r"^fill cells (\d+)$", text, "fill cell count"))
    area = _number(_one(rf"^cell area ({NUMBER})$", text, "cell area"), "cell area")
    die = tuple(_number(value, "die box") for value in _one(rf"^die box ({NUMBER}) ({NUMBER})$", text, "die box"))
    core = tuple(_number(value, "core box") for value in _one(rf"^core box ({NUMBER}) ({NUMBER})$", text, "core box"))
    if cells == 0 or area <= 0 or min(die + core) <= 0:
        raise FlowError("the layout holds no cells")
    return Layout(markers, nets, pins, cells, fill, area, die, core)


def parse_power(text):
    """Total power in W from a power session (flow/power.tcl), with every pin's activity from the VCD."""
    _done(text, "power")
    if int(_one(r"^vcd\s+(\d+)$", text, "annotated activities")) == 0:
        raise FlowError("power: the VCD annotated no activity")
    unannotated = int(_one(r"^unannotated\s+(\d+)$", text, "unannotated activities"))
    if unannotated:
        raise FlowError(f"power: {unannotated} pins have no activity from the VCD")
    row = _one(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%$", text, "power total")
    internal, switching, leakage, total = (_number(value, "power total") for value in row)
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"power: total {total} is not the sum of its parts")
    return total


@dataclass(frozen=True)
class Conversion:
    code: int
    n_count: int
    d_count: int
    cycles: int
    start_ns: float
    end_ns: float

    @property
    def duration_s(self):
        return (self.end_ns - self.start_ns) * 1e-9


def parse_conversion(text):
    """The gate-level run's one conversion (benches/flow_power_tb.sv); it must end valid."""
    fields = _one(r"^conversion valid=(\d) error=(\d) code=(\d+) n=(\d+) d=(\d+) cycles=(\d+) "
                  rf"start_ns=({NUMBER}) end_ns=({NUMBER})$", text, "conversion")
    valid, error, code, n_count, d_count, cycles = (int(value) for value in fields[:6])
    start, end = (_number(value, "conversion time") for value in fields[6:])
    if valid != 1 or error != 0:
        raise FlowError(f"the conversion ended with valid={valid} error={error}")
    if end <= start:
        raise FlowError(f"the conversion ends at {end} ns, before its start at {start} ns")
    return Conversion(code, n_count, d_count, cycles, start, end)


def energy_nj(power_w, conversion):
    return power_w * conversion.duration_s * 1e9


# Tools

def _environment(**variables):
    environment = {name: value for name, value in os.environ.items() if name not in MAKE_VARIABLES}
    environment["TMPDIR"] = "/tmp"
    environment.update({name: str(value) for name, value in variables.items()})
    return environment


def _tail(path, lines=30):
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return ""


def kit_folder(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"{name} is not set to a folder")
    return Path(value)


def run_orfs(work, cores):
    """The stock flow from RTL to the final layout, with every output under work."""
    flow_home = kit_folder("FLOW_HOME")
    for folder in ORFS_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    log = work / "orfs.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    with log.open("w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=_environment())
    if result.returncode != 0:
        raise FlowError(f"the stock flow exited with {result.returncode}; end of {log}:\n{_tail(log)}")
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.v", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the stock flow left no {name}")
    return results


def openroad(script, log, threads=1, **variables):
    command = ["openroad", "-no_init", "-threads", str(threads), "-exit", str(script)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=_environment(**variables))
    except OSError as fault:
        raise FlowError(f"openroad: {fault}") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0 or re.search(r"^\[ERROR", text, re.M):
        raise FlowError(f"{script.name} failed (exit {result.returncode}); end of {log}:\n{_tail(log)}")
    return text


def library(corner):
    path = kit_folder("FLOW_HOME") / "platforms" / PLATFORM / "lib" / LIBRARIES[corner]
    if not path.is_file():
        raise FlowError(f"no library {path}")
    return path


def timing(results, folder, corner):
    text = openroad(FLOW / "timing.tcl", folder / f"timing_{corner}.log", FLOW_LIB=library(corner),
                    FLOW_ODB=results / "6_final.odb", FLOW_SPEF=results / "6_final.spef", FLOW_SDC=SDC)
    return parse_timing(text)


def layout(results, folder, cores):
    report = folder / "drc.rpt"
    report.unlink(missing_ok=True)
    text = openroad(FLOW / "layout.tcl", folder / "layout.log", threads=cores,
                    FLOW_ODB=results / "6_final.odb", FLOW_OUT=folder)
    if not report.is_file():
        raise FlowError("the DRC check wrote no report")
    return parse_layout(text, report.read_text())


def simulate_conversion(folder, name, sources, options=()):
    """One conversion of the logic in Icarus, dumped to folder/NAME.vcd."""
    for source in sources:
        if not Path(source).is_file():
            raise FlowError(f"no {source}")
    image, vcd = folder / f"{name}.vvp", folder / f"{name}.vcd"
    compiled = subprocess.run(["iverilog", "-g2012", *options, "-o", str(image), str(TESTBENCH)]
                              + [str(source) for source in sources], capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise FlowError(f"{name}: iverilog failed: {compiled.stderr.strip()[-2000:]}")
    run = subprocess.run(["vvp", "-n", str(image), f"+probe_hz={design.F_TARGET:.6f}", f"+vcd={vcd}"],
                         capture_output=True, text=True)
    (folder / f"{name}_run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FlowError(f"{name}: vvp exited with {run.returncode}: {run.stderr.strip()[-2000:]}")
    return parse_conversion(run.stdout), vcd


def rtl_conversion(folder):
    return simulate_conversion(folder, "conversion_rtl", [ROOT / source for source in RTL],
                               options=("-I", str(ROOT / "rtl")))


def netlist_conversion(results, folder):
    """The final netlist with the kit's cell models; it must convert exactly as the RTL does."""
    models = kit_folder("PDK_ROOT") / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "verilog"
    sources = [results / "6_final.v"] + [models / name for name in CELL_MODELS]
    conversion, vcd = simulate_conversion(folder, "conversion_netlist", sources)
    expected, _ = rtl_conversion(folder)
    if conversion != expected:
        raise FlowError(f"the final netlist converts as {conversion}, the RTL as {expected}")
    return conversion, vcd


def power(results, folder, vcd):
    text = openroad(FLOW / "power.tcl", folder / "power.log", FLOW_LIB=library("typical"),
                    FLOW_ODB=results / "6_final.odb", FLOW_SPEF=results / "6_final.spef", FLOW_SDC=SDC,
                    FLOW_VCD=vcd, FLOW_VCD_SCOPE=VCD_SCOPE)
    return parse_power(text)


# Bench

def say(name, value):
    print(f"{name} = {value:.6g}")


def measure(work, cores):
    began = time.monotonic()
    results = run_orfs(work, cores)
    folder = work / "measure"
    folder.mkdir(exist_ok=True)
    corners = {corner: timing(results, folder, corner) for corner in ("slow", "fast")}
    checked = layout(results, folder, cores)
    conversion, vcd = netlist_conversion(results, folder)
    total_w = power(results, folder, vcd)
    return corners, checked, conversion, total_w, (time.monotonic() - began) / 60


def report(corners, checked, conversion, total_w, minutes):
    (setup, setup_corner), (hold, hold_corner) = worst_slacks(corners)
    print(f"worst setup slack at {setup_corner}, worst hold slack at {hold_corner}", file=sys.stderr)
    say("setup_slack_ns", setup)
    say("hold_slack_ns", hold)
    for corner, slacks in corners.items():
        say(f"setup_slack_{corner}_ns", slacks.setup)
        say(f"hold_slack_{corner}_ns", slacks.hold)
    say("violations", checked.violations)
    say("drc_markers", checked.drc_markers)
    say("antenna_nets", checked.antenna_nets)
    say("antenna_pins", checked.antenna_pins)
    # standard cells without fill; the platform has no tap cells
    say("cells", checked.cells)
    say("fill_cells", checked.fill_cells)
    say("area_um2", checked.cell_area_um2)
    say("die_width_um", checked.die_um[0])
    say("die_height_um", checked.die_um[1])
    say("core_width_um", checked.core_um[0])
    say("core_height_um", checked.core_um[1])
    say("utilization_pct", 100 * checked.cell_area_um2 / (checked.core_um[0] * checked.core_um[1]))
    say("power_uw", total_w * 1e6)
    say("conversion_us", conversion.duration_s * 1e6)
    say("conversion_code", conversion.code)
    print("energy: report_power at the typical library, with the switching activity of a gate-level run of "
          "the conversion", file=sys.stderr)
    say("energy_nj", energy_nj(total_w, conversion))
    say("flow_minutes", minutes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cacrel.flow", description=__doc__.splitlines()[0])
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--cores", type=int, default=CORES)
    args = parser.parse_args(argv)
    work = args.work or os.environ.get("SIGNOFF_DIR")
    if not work:
        print("error: give --work or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        figures = measure(work, args.cores)
    except (FlowError, OSError) as fault:
        print(f"error: {fault}", file=sys.stderr)
        return 1
    report(*figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
