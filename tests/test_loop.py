"""Known answers of the loop-gain measurement on a linear regulator with the same node names:
an amplifier from ota_in to n1, a transconductance from n1 that pulls vprobe down, vprobe fed
from a source through 10 kohm, and fb a 20k/80k divider of vprobe, with the amplifier's input
capacitance on the same node as fb, as the OTA's input pair loads the ladder tap."""

import cmath
import math
import subprocess

import pytest

from cacrel import spice, whole

R_PROBE, R_TOP, R_BOTTOM, G_PASS, C_PROBE = 10e3, 20e3, 80e3, 1e-4, 10e-12
BETA = R_BOTTOM / (R_TOP + R_BOTTOM)
R_OUT = 1 / (1 / R_PROBE + 1 / (R_TOP + R_BOTTOM))


def parts(gain, pole1, pole2, input_share):
    """Element values: the amplifier's gain before the divider, c1 for pole1, and the fb node's
    capacitance for pole2 (with R_TOP || R_BOTTOM), of which input_share sits on the amplifier's
    input."""
    amp = gain / (G_PASS * R_OUT * BETA)
    c1 = 1 / (2 * math.pi * 1e6 * pole1)
    c_fb = 1 / (2 * math.pi * (R_TOP * R_BOTTOM / (R_TOP + R_BOTTOM)) * pole2)
    return amp, c1, c_fb * (1 - input_share), c_fb * input_share


def circuit(gain, pole1, pole2, gate, input_share=0.0):
    """Loop gain gain at DC, with fb at 0.44 V and vprobe at 0.55 V where n1 is 0; gate is
    gate + 300 (ota_in - 0.44), a copy of the amplifier's output that the loop does not see."""
    amp, c1, c_fb, c_in = parts(gain, pole1, pole2, input_share)
    source = 0.55 / (R_OUT / R_PROBE)
    lines = ["vbias bias 0 0.44",
             f"g1 0 n1 ota_in bias {amp / 1e6}", "r1 n1 0 1e6", f"c1 n1 0 {c1}",
             f"gpass vprobe 0 n1 0 {G_PASS}", f"vsource source 0 {source}", f"rprobe source vprobe {R_PROBE}",
             f"cprobe vprobe 0 {C_PROBE}", f"rtop vprobe fb {R_TOP}", f"rbottom fb 0 {R_BOTTOM}",
             f"cfb fb 0 {c_fb}", "egate gate_raw 0 ota_in bias 300", f"vgate gate gate_raw {gate}",
             "vtail ota_tail 0 0.8", "vut ut 0 0.025", *whole.LOOP_BENCH]
    if c_in:
        lines.append(f"cin ota_in 0 {c_in}")
    return lines


def vprobe_admittance(c_node, s):
    """Admittance at vprobe of the probe's resistor and capacitor and the divider, with c_node on fb."""
    return 1 / R_PROBE + s * C_PROBE + 1 / (R_TOP + 1 / (1 / R_BOTTOM + s * c_node))


def loop(gain, pole1, pole2, input_share, frequency, input_seen=True):
    """The loop gain at frequency; with input_seen False, as a break that drives the amplifier's
    input from an ideal source reads it: the input's capacitance off fb."""
    amp, c1, c_fb, c_in = parts(gain, pole1, pole2, input_share)
    s = 2j * math.pi * frequency
    c_node = c_fb + (c_in if input_seen else 0)
    bottom = 1 / (1 / R_BOTTOM + s * c_node)
    return amp / (1 + s * 1e6 * c1) * G_PASS / vprobe_admittance(c_node, s) * bottom / (R_TOP + bottom)


def margin(gain, pole1, pole2, input_share, input_seen=True):
    """Phase margin and crossover of loop(), by bisection on the magnitude."""
    low, high = 1.0, 1e9
    for _ in range(200):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if abs(loop(gain, pole1, pole2, input_share, mid, input_seen)) > 1 else (low, mid)
    return 180 + math.degrees(cmath.phase(loop(gain, pole1, pole2, input_share, low, input_seen))), low


def held_capacitance(pole1, pole2, input_share, frequency):
    """Capacitance at vprobe with the amplifier's input held: the probe capacitor and the
    divider, whose fb node carries its own capacitor but not the amplifier's input."""
    _, _, c_fb, _ = parts(1, pole1, pole2, input_share)
    return vprobe_admittance(c_fb, 2j * math.pi * frequency).imag / (2 * math.pi * frequency)


def run(tmp_path, lines):
    deck = tmp_path / "loop.sp"
    deck.write_text("\n".join(["known answer for the loop gain", *lines, ".control", *whole.LOOP_CONTROL,
                               ".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    return spice.measures(done.stdout), done.stdout + done.stderr


@pytest.mark.parametrize("pole2, input_share", [(100e3, 0.0), (300e3, 0.0), (100e3, 2 / 3)])
def test_loop_gain(tmp_path, pole2, input_share):
    found, log = run(tmp_path, circuit(1000, 100, pole2, 0.2, input_share))
    figures = whole.loop_figures(found)
    pm, crossover = margin(1000, 100, pole2, input_share)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.3), log
    assert figures["ugf_hz"] == pytest.approx(crossover, rel=0.01), log
    assert figures["dc_gain_db"] == pytest.approx(60.0, abs=0.01), log
    assert figures["ota_gain_db"] == pytest.approx(20 * math.log10(300), abs=0.01), log
    assert figures["beta_value"] == pytest.approx(BETA, rel=1e-6), log
    assert figures["vprobe_v"] == pytest.approx(0.55, rel=1e-6), log
    expected_cout = held_capacitance(100, pole2, input_share, figures["ugf_hz"])
    assert figures["cout_f"] == pytest.approx(expected_cout, rel=1e-3), log


def test_input_load_case_tells_the_breaks_apart():
    # the loaded case above: a break that leaves the amplifier's input capacitance off fb reads
    # its margin about 20 deg high, far outside the 0.3 deg the measurement must meet
    seen, _ = margin(1000, 100, 100e3, 2 / 3)
    unseen, _ = margin(1000, 100, 100e3, 2 / 3, input_seen=False)
    assert unseen - seen > 10


@pytest.mark.parametrize("gate, gate_margin", [(0.15, 0.03), (0.65, 0.05)])
def test_gate_margin_takes_the_nearer_edge(tmp_path, gate, gate_margin):
    # floor 0.12 V, ceiling 0.8 - 4 * 0.025 = 0.7 V
    found, log = run(tmp_path, circuit(1000, 100, 100e3, gate))
    assert whole.loop_figures(found)["gate_margin_v"] == pytest.approx(gate_margin, abs=1e-6), log


def test_loop_without_gain_fails(tmp_path):
    found, _ = run(tmp_path, circuit(0.5, 100, 100e3, 0.2))
    with pytest.raises(spice.SimulationError):
        whole.loop_figures(found)
