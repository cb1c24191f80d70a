import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def synth(root, build, *variables):
    return subprocess.run(["make", "-s", "-C", str(root), "synth", f"BUILD={build}", *variables],
                          capture_output=True, text=True)


def test_logic_synthesizes_without_latches(tmp_path):
    run = synth(ROOT, tmp_path)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    cells = int(re.search(r"^cacrel_logic cells = (\d+)$", run.stdout, re.M)[1])
    print(f"cacrel_logic cells = {cells}")
    stat = (tmp_path / "synth_stat.txt").read_text()
    flops = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\$_S?DFFE?_\w+$", stat, re.M))
    # The master curve alone holds 256 flip-flops
    assert 500 < flops < 800
    assert 1000 < cells < 10000
    assert "LATCH" not in stat.upper()


def test_synthesis_fails_on_a_held_signal(tmp_path):
    copy = tmp_path / "copy"
    copy.mkdir()
    for item in ("rtl", "mk"):
        shutil.copytree(ROOT / item, copy / item)
    shutil.copy(ROOT / "Makefile", copy)
    patch = ROOT / "tests/faults/convert_read_index_hold.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    run = synth(copy, tmp_path / "build")
    assert run.returncode != 0
    assert "cells =" not in run.stdout


def test_synthesis_fails_without_yosys(tmp_path):
    run = synth(ROOT, tmp_path, "YOSYS=nokit-yosys")
    assert run.returncode != 0
    assert "cells =" not in run.stdout
