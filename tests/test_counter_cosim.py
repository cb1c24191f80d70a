import shutil
import subprocess

import pytest

from cacrel import spice, whole


@pytest.fixture
def capital_folder(tmp_path, monkeypatch):
    """A run folder inside a clone whose path has capitals, holding a copy of the built image."""
    clone = tmp_path / "Clone With Capitals"
    (clone / "build").mkdir(parents=True)
    shutil.copy(spice.ROOT / "build" / "counter.vvp", clone / "build" / "counter.vvp")
    monkeypatch.setattr(spice, "ROOT", clone)
    folder = clone / "build" / "Run_Folder"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


def test_image_is_linked_under_a_lower_case_name(capital_folder):
    name = whole.counter_image()
    assert name == name.lower()
    assert (capital_folder / name).resolve() == (spice.ROOT / "build" / "counter.vvp").resolve()
    assert whole.counter_image() == name


def test_counter_runs_from_a_folder_with_capitals(capital_folder):
    # 1 MHz probe clock from a bench source: a window of 256 reference cycles holds 25 whole cycles
    lines = ["known answer for the counter in d_cosim",
             "vprobe probe_src 0 pulse(0 1.2 0.35u 1n 1n 499n 1u)", "rprobe probe_src probe_clk 1k",
             "cprobe probe_clk 0 10f",
             *whole.counter_lines(1.2, 2e-6),
             ".control", "set num_threads=1", "tran 2n 30u",
             "let n_word = (" + " + ".join(f"{2 ** bit}*v(n{bit})" for bit in range(13)) + ") / 1.2",
             "let d_word = (" + " + ".join(f"{2 ** bit}*v(d{bit})" for bit in range(12)) + ") / 1.2",
             "meas tran n_count find n_word at=29u", "meas tran d_count find d_word at=29u", ".endc", ".end"]
    (capital_folder / "deck.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=capital_folder, capture_output=True, text=True)
    figures = spice.measures(done.stdout)
    assert figures.get("n_count") == 25, done.stdout + done.stderr
    assert figures.get("d_count") == 250, done.stdout + done.stderr


def test_missing_image_fails(capital_folder, monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "ROOT", tmp_path / "Nowhere")
    with pytest.raises(spice.SimulationError):
        whole.counter_image()
