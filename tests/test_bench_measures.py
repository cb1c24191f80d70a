"""Known-answer tests of the measurement code in the regulator testbenches.

Each test takes a bench's .control block unchanged and runs it on a small
linear circuit with the same node names, whose answer is known.
"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"



def control_block(bench):
    text = (BENCHES / bench).read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert match, f"{bench} has no control block"
    return match.group(0)


def run(tmp_path, bench, circuit):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"known answer for {bench}\n{circuit}\n{control_block(bench)}\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path)
    figures = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+([-+\d.eE]+)\s*$", result.stdout, re.M):
        figures[name] = float(value)
    return figures, result.stdout + result.stderr


# startup

STARTUP_NODES = "vgate gate 0 0\nvfb fb 0 0\nvdd vdda 0 1.2\n"


def test_settle_after_overshoot(tmp_path):
    # Last exit from the 1% band (0.5445 to 0.5555 V) at 30.1667 us.
    wave = "vp vprobe 0 pwl(0 0 10u 0.3 25u 0.56 30u 0.556 32u 0.55 150u 0.55)\n"
    figures, log = run(tmp_path, "startup.sp", STARTUP_NODES + wave)
    assert figures["settle_us"] == pytest.approx(20.1667, abs=0.06), log


def test_settle_on_slow_rise(tmp_path):
    # Enters the band at 10 us + 30 us * 0.1445 / 0.15 = 38.9 us and stays.
    wave = "vp vprobe 0 pwl(0 0 10u 0.4 40u 0.55 150u 0.55)\n"
    figures, log = run(tmp_path, "startup.sp", STARTUP_NODES + wave)
    assert figures["settle_us"] == pytest.approx(28.9, abs=0.06), log


def test_settle_fails_without_vprobe(tmp_path):
    figures, _ = run(tmp_path, "startup.sp", STARTUP_NODES + "vx other 0 0.55\n")
    assert "settle_us" not in figures


# ldo_loop

def loop_stage(side, gain, pole1, pole2):
    """fb = -gain / ((1 + s/p1)(1 + s/p2)) * fbo, built from linear elements."""
    c1 = 1 / (2 * math.pi * 1e6 * pole1)
    c2 = 1 / (2 * math.pi * 1e3 * pole2)
    return (f"vinj_{side} fbo_{side} 0 dc 0 ac 1\n"
            f"g1_{side} 0 n1_{side} fbo_{side} 0 {gain / 1e6}\n"
            f"r1_{side} n1_{side} 0 1e6\nc1_{side} n1_{side} 0 {c1}\n"
            f"e2_{side} n2_{side} 0 n1_{side} 0 -1\n"
            f"r2_{side} n2_{side} fb_{side} 1e3\nc2_{side} fb_{side} 0 {c2}\n")


def expected_margin(gain, pole1, pole2):
    low, high = 1.0, 1e9
    for _ in range(200):
        mid = math.sqrt(low * high)
        magnitude = gain / math.hypot(1, mid / pole1) / math.hypot(1, mid / pole2)
        low, high = (mid, high) if magnitude > 1 else (low, mid)
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2))


def ac_circuit(gate_light, gate_heavy):
    return (loop_stage("l", 1000, 100, 100e3) + loop_stage("h", 1000, 100, 300e3)
            + f"vtl tail_l 0 0.8\nvth tail_h 0 0.8\nvut ut 0 0.025\n"
            f"vgl gate_l 0 {gate_light}\nvgh gate_h 0 {gate_heavy}\n"
            "vpl vprobe_l 0 0.53\nvph vprobe_h 0 0.56\n")


def test_phase_margin_and_gain(tmp_path):
    figures, log = run(tmp_path, "ldo_loop.sp", ac_circuit(0.3, 0.5))
    assert figures["pm_light_deg"] == pytest.approx(expected_margin(1000, 100, 100e3), abs=0.3), log
    assert figures["pm_heavy_deg"] == pytest.approx(expected_margin(1000, 100, 300e3), abs=0.3), log
    assert figures["pm_light_deg"] < figures["pm_heavy_deg"]
    assert figures["dc_gain_light_db"] == pytest.approx(60.0, abs=0.01), log


@pytest.mark.parametrize("gate_light, gate_heavy, margin", [
    (0.30, 0.62, 80.0),   # heavy near the ceiling (0.8 - 4 * 0.025 = 0.7 V)
    (0.62, 0.30, 80.0),   # same, light and heavy swapped
    (0.15, 0.40, 30.0),   # light near the 0.12 V floor
    (0.40, 0.15, 30.0),
])
def test_gate_margin_takes_worst(tmp_path, gate_light, gate_heavy, margin):
    figures, log = run(tmp_path, "ldo_loop.sp", ac_circuit(gate_light, gate_heavy))
    assert figures["gate_margin_mv"] == pytest.approx(margin, abs=0.01), log


def test_phase_margin_fails_without_loop(tmp_path):
    circuit = ac_circuit(0.3, 0.5).replace("e2_l n2_l 0 n1_l 0 -1", "e2_l n2_l 0 n1_l 0 -1e-6")
    figures, _ = run(tmp_path, "ldo_loop.sp", circuit)
    assert "pm_light_deg" not in figures


# ladder

def ladder_circuit(bump_code):
    code = "+".join(f"{1 << bit}*(v(d{bit})>0.6)" for bit in range(5))
    return ("".join(f"vt{bit} d{bit} 0 0\n" for bit in range(5))
            + f"bprobe vprobe 0 v=0.49+0.0039*({code})+0.0005*(({code})>{bump_code - 0.5})\n"
            + "vrefn vref 0 0.4\nbfb fb 0 v=0.4003+0.002*(v(vprobe)-0.55)\nvgate gate 0 0.45\n")


@pytest.mark.parametrize("bump_code", [1, 20, 31])
def test_ladder_steps_and_span(tmp_path, bump_code):
    figures, log = run(tmp_path, "ladder.sp", ladder_circuit(bump_code))
    assert figures["step_max_mv"] == pytest.approx(4.4, abs=1e-6), log
    assert figures["step_min_mv"] == pytest.approx(3.9, abs=1e-6), log
    assert figures["span_mv"] == pytest.approx(121.4, abs=1e-6), log
    assert figures["vprobe_code0_v"] == pytest.approx(0.49, abs=1e-9), log
    assert figures["fb_slope"] == pytest.approx(0.002, rel=1e-6), log
    # fb at codes 15 and 16 is 0.4003 + 0.002 (vprobe - 0.55), vprobe near 0.5493 + 0.5 mV bump
    vprobe_mid = 0.49 + 0.0039 * 15.5 + 0.0005 * (bump_code <= 15) + 0.00025 * (bump_code == 16)
    assert figures["fb_offset_mv"] == pytest.approx(0.3 + 2 * (vprobe_mid - 0.55), abs=1e-6), log


def test_ladder_fails_when_a_trim_source_is_missing(tmp_path):
    # Codes 16 to 31 repeat 0 to 15, so vprobe is not monotonic.
    circuit = ladder_circuit(20).replace("vt4 d4 0 0\n", "rt4 d4 0 1k\n")
    figures, _ = run(tmp_path, "ladder.sp", circuit)
    assert "step_max_mv" not in figures
