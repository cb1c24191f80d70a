import re
import subprocess

import pytest

from cacrel import design, flow
from conftest import ROOT

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# Timing

def test_timing_reads_both_worst_slacks():
    slacks = flow.parse_timing(case("flow_timing.log"))
    assert slacks == flow.Slacks(setup=9.549, hold=0.3221)


@pytest.mark.parametrize("old, new", [
    ("worst slack max 9.5490", "worst slack max INF"),
    ("worst slack min 0.3221", "worst slack min -INF"),
    ("worst slack min 0.3221\n", ""),
    ("worst slack max 9.5490\n", "worst slack max 9.5490\nworst slack max 1.0\n"),
    ("worst slack max 9.5490", "worst slack max 9,549"),
    ("check_setup end", "Warning: There are 3 unconstrained endpoints.\ncheck_setup end"),
    ("check_setup begin\n", ""),
    ("unannotated loaded drivers 0", "unannotated loaded drivers 2"),
    ("unannotated loaded drivers 0\n", ""),
    ("timing done\n", ""),
])
def test_timing_refuses_a_damaged_report(old, new):
    text = case("flow_timing.log")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text.replace(old, new))


def test_timing_refuses_an_empty_report():
    with pytest.raises(flow.FlowError):
        flow.parse_timing("")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slacks_pick_the_smaller_in_either_order(order):
    slacks = {"slow": flow.Slacks(setup=1.5, hold=0.4), "fast": flow.Slacks(setup=3.0, hold=0.1)}
    corners = {name: slacks[name] for name in order}
    assert flow.worst_slacks(corners) == ((1.5, "slow"), (0.1, "fast"))
    swapped = {"slow": flow.Slacks(setup=3.0, hold=0.1), "fast": flow.Slacks(setup=1.5, hold=0.4)}
    corners = {name: swapped[name] for name in order}
    assert flow.worst_slacks(corners) == ((1.5, "fast"), (0.1, "slow"))


def test_worst_slacks_keep_a_negative_slack():
    corners = {"slow": flow.Slacks(setup=-0.2, hold=0.3), "fast": flow.Slacks(setup=0.2, hold=-0.3)}
    assert flow.worst_slacks(corners) == ((-0.2, "slow"), (-0.3, "fast"))


def test_worst_slacks_need_a_corner():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({})


# Layout checks

def test_drc_report_counts_its_markers():
    assert flow.count_drc_markers(case("flow_drc_three.rpt")) == 3
    assert flow.count_drc_markers("") == 0


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("\tbbox = (25.8150, 273.2750) - (26.0200, 273.5650) on Layer Metal1\n", ""),
    lambda text: text.replace("srcs:", "sources:", 1),
    lambda text: text.replace("on Layer Metal2", "on Metal2"),
    lambda text: text + "unexpected line\n",
])
def test_drc_report_refuses_a_garbled_marker(damage):
    with pytest.raises(flow.FlowError):
        flow.count_drc_markers(damage(case("flow_drc_three.rpt")))


def test_layout_known_answer():
    checked = flow.parse_layout(case("flow_layout.log"), case("flow_drc_three.rpt"))
    assert (checked.drc_markers, checked.antenna_nets, checked.antenna_pins) == (3, 1, 2)
    assert checked.violations == 4
    assert (checked.cells, checked.fill_cells) == (5360, 30234)
    assert checked.cell_area_um2 == pytest.approx(86096.9)
    assert checked.die_um == (475.405, 475.405)
    assert checked.core_um == (439.680, 438.480)


def test_layout_with_no_violation_counts_zero():
    text = case("flow_layout.log").replace("Found 1 net", "Found 0 net").replace("Found 2 pin", "Found 0 pin")
    checked = flow.parse_layout(text.replace("drc markers 3", "drc markers 0"), "")
    assert checked.violations == 0


@pytest.mark.parametrize("old, new", [
    ("drc markers 3", "drc markers 2"),
    ("drc markers 3\n", ""),
    ("[INFO ANT-0002] Found 1 net violations.\n", ""),
    ("[INFO ANT-0001] Found 2 pin violations.", "[INFO ANT-0001] Found two pin violations."),
    ("cells 5360", "cells 0"),
    ("core box 439.680 438.480", "core box 439.680"),
    ("layout done\n", ""),
])
def test_layout_refuses_a_damaged_report(old, new):
    text = case("flow_layout.log")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.parse_layout(text.replace(old, new), case("flow_drc_three.rpt"))


# Power and energy

def test_power_known_answer():
    assert flow.parse_power(case("flow_power.log")) == pytest.approx(7.941863e-4)


@pytest.mark.parametrize("old, new", [
    ("unannotated     0", "unannotated     12"),
    ("vcd         18347", "vcd         0"),
    ("7.941863e-04 100.0%", "1.588373e-03 100.0%"),
    ("Total                6.743190e-04", "Total                n/a"),
    ("power done\n", ""),
])
def test_power_refuses_a_damaged_report(old, new):
    text = case("flow_power.log")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.parse_power(text.replace(old, new))


CONVERSION = "conversion valid=1 error=0 code=114 n=26 d=236 cycles=297 start_ns=900.0 end_ns=30800.0\n"


def test_conversion_and_energy_known_answer():
    conversion = flow.parse_conversion("VCD info: dumpfile opened\n" + CONVERSION)
    assert conversion == flow.Conversion(code=114, n_count=26, d_count=236, cycles=297, start_ns=900.0,
                                         end_ns=30800.0)
    assert conversion.duration_s == pytest.approx(29.9e-6)
    # 1 mW over 29.9 us
    assert flow.energy_nj(1e-3, conversion) == pytest.approx(29.9)


@pytest.mark.parametrize("text", [
    CONVERSION.replace("valid=1", "valid=0"),
    CONVERSION.replace("error=0", "error=1"),
    CONVERSION.replace("end_ns=30800.0", "end_ns=900.0"),
    CONVERSION + CONVERSION,
    CONVERSION.replace("code=114", "code=x"),
    "",
])
def test_conversion_refuses_a_bad_run(text):
    with pytest.raises(flow.FlowError):
        flow.parse_conversion(text)


def test_power_testbench_converts_on_the_rtl(tmp_path):
    conversion, vcd = flow.rtl_conversion(tmp_path)
    # the trimmed probe at 30 C reads near code 114, with one probe period every 9.09 reference cycles
    assert 105 <= conversion.code <= 123
    assert conversion.d_count / conversion.n_count == pytest.approx(design.F_REF / design.F_TARGET, rel=0.05)
    assert conversion.cycles > 256
    assert vcd.stat().st_size > 0


def test_netlist_must_convert_as_the_rtl(tmp_path, monkeypatch):
    netlist = flow.parse_conversion(CONVERSION)
    rtl = flow.parse_conversion(CONVERSION.replace("code=114", "code=115"))
    monkeypatch.setattr(flow, "simulate_conversion", lambda *args, **options: (netlist, tmp_path / "netlist.vcd"))
    monkeypatch.setattr(flow, "rtl_conversion", lambda folder: (rtl, tmp_path / "rtl.vcd"))
    with pytest.raises(flow.FlowError):
        flow.netlist_conversion(tmp_path, tmp_path)
    monkeypatch.setattr(flow, "rtl_conversion", lambda folder: (netlist, tmp_path / "rtl.vcd"))
    assert flow.netlist_conversion(tmp_path, tmp_path) == (netlist, tmp_path / "netlist.vcd")


def test_netlist_conversion_needs_the_netlist(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.netlist_conversion(tmp_path, tmp_path)


# The bench itself

def test_bench_fails_without_the_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    assert flow.main(["--work", str(tmp_path / "run")]) == 1
    assert not re.search(r"^\w+ = ", capsys.readouterr().out, re.M)


def test_bench_fails_when_the_flow_fails(tmp_path, monkeypatch, capsys):
    empty = tmp_path / "flow_home"
    empty.mkdir()
    monkeypatch.setenv("FLOW_HOME", str(empty))
    assert flow.main(["--work", str(tmp_path / "run")]) == 1
    assert not re.search(r"^\w+ = ", capsys.readouterr().out, re.M)


def test_bench_needs_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) == 1


# Constraints on the synthesized netlist

CROSSING_REPORT = """
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -to [get_pins {window_counter.gray_meta*/D}] -format end -group_path_count 20 -digits 3
report_checks -from [get_ports rst_n] -format end -group_path_count 20 -digits 3
report_checks -path_delay min -to [get_pins {window_counter.gray_meta*/D}] -format end
report_checks -path_delay min -from [get_ports rst_n] -format end
"""


def test_sdc_bounds_the_gray_crossing_and_the_reset(tmp_path):
    flow_home = flow.kit_folder("FLOW_HOME")
    synth = subprocess.run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={flow.CONFIG}", f"WORK_HOME={tmp_path}",
                            "NUM_CORES=1", "synth"], capture_output=True, text=True, env=flow._environment())
    assert synth.returncode == 0, synth.stdout[-2000:] + synth.stderr[-2000:]
    script = tmp_path / "crossing.tcl"
    script.write_text(CROSSING_REPORT)
    results = tmp_path / "results" / flow.PLATFORM / flow.DESIGN / "base"
    text = flow.openroad(script, tmp_path / "crossing.log", FLOW_LIB=flow.library("slow"),
                         FLOW_ODB=results / "1_synth.odb", FLOW_SDC=flow.SDC)
    setup = re.search(r"^check_setup begin$\n(.*?)^check_setup end$", text, re.M | re.S)
    assert setup and not setup.group(1).strip()

    # every Gray bit and every reset synchronizer under its own bound, less the capture flop's setup
    # or recovery time
    gray = re.findall(r"^window_counter\.gray_meta\[\d+\]\S*/D \(\w+\)\s+(\S+)\s+\S+\s+\S+ \(MET\)$", text, re.M)
    assert len(gray) == 13
    assert all(24.0 < float(required) < 25.0 for required in gray)
    # Synthesis merges the two equal ref_clk synchronizers, so four flip-flops are left
    reset = re.findall(r"^(\S*reset_sync\[\d\])\S*/RESET_B \(\w+\)\s+(\S+)\s+\S+\s+\S+ \(MET\)$", text, re.M)
    assert sorted(name for name, _ in reset) == [
        "reset_sync[1]", "window_counter.probe_reset_sync[0]", "window_counter.probe_reset_sync[1]",
        "window_counter.ref_reset_sync[0]"]
    assert all(9.0 < float(required) < 10.0 for _, required in reset)

    # neither has a hold check
    assert text.count("No paths found.") == 2
