"""Known answers of the loop-gain measurement on a linear two-pole loop with the same node names."""

import math
import subprocess

import pytest

from cacrel import spice, whole


def circuit(gain, pole1, pole2, gate):
    """fb = 0.44 - gain / ((1 + s/p1)(1 + s/p2)) (fb_open - 0.44), gate = 0.2 + 300 (fb_open - 0.44)."""
    c1 = 1 / (2 * math.pi * 1e6 * pole1)
    c2 = 1 / (2 * math.pi * 1e3 * pole2)
    return [f"vbias bias 0 0.44",
            f"g1 0 n1 fb_open bias {gain / 1e6}", "r1 n1 0 1e6", f"c1 n1 0 {c1}",
            "e2 n2 0 n1 0 -1", "vshift n3 n2 0.44", "r2 n3 fb 1e3", f"c2 fb 0 {c2}",
            f"egate gate_raw 0 fb_open bias 300", f"vgate gate gate_raw {gate}",
            "vprobe probe_src 0 0.55", "rprobe probe_src vprobe 1k", "cprobe vprobe 0 0.3p",
            "vtail ota_tail 0 0.8", "vut ut 0 0.025", *whole.LOOP_BENCH]


def run(tmp_path, lines):
    deck = tmp_path / "loop.sp"
    deck.write_text("\n".join(["known answer for the loop gain", *lines, ".control", *whole.LOOP_CONTROL,
                               ".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    return spice.measures(done.stdout), done.stdout + done.stderr


def expected_margin(gain, pole1, pole2):
    low, high = 1.0, 1e9
    for _ in range(200):
        mid = math.sqrt(low * high)
        magnitude = gain / math.hypot(1, mid / pole1) / math.hypot(1, mid / pole2)
        low, high = (mid, high) if magnitude > 1 else (low, mid)
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2)), low


@pytest.mark.parametrize("pole2", [100e3, 300e3])
def test_two_pole_loop(tmp_path, pole2):
    found, log = run(tmp_path, circuit(1000, 100, pole2, 0.2))
    figures = whole.loop_figures(found)
    margin, crossover = expected_margin(1000, 100, pole2)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3), log
    assert figures["ugf_hz"] == pytest.approx(crossover, rel=0.01), log
    assert figures["dc_gain_db"] == pytest.approx(60.0, abs=0.01), log
    assert figures["ota_gain_db"] == pytest.approx(20 * math.log10(300), abs=0.01), log
    assert figures["beta_value"] == pytest.approx(0.8, rel=1e-6), log
    assert figures["cout_f"] == pytest.approx(0.3e-12, rel=1e-3), log


@pytest.mark.parametrize("gate, margin", [(0.15, 0.03), (0.65, 0.05)])
def test_gate_margin_takes_the_nearer_edge(tmp_path, gate, margin):
    # floor 0.12 V, ceiling 0.8 - 4 * 0.025 = 0.7 V
    found, log = run(tmp_path, circuit(1000, 100, 100e3, gate))
    assert whole.loop_figures(found)["gate_margin_v"] == pytest.approx(margin, abs=1e-6), log


def test_loop_without_gain_fails(tmp_path):
    found, _ = run(tmp_path, circuit(0.5, 100, 100e3, 0.2))
    with pytest.raises(spice.SimulationError):
        whole.loop_figures(found)
