"""Runs the ngspice decks of the command benches inside a signoff run."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# lines of an ngspice log that make its results worthless
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|Undefined parameter|Too (few|many) parameters", re.M)


class SimulationError(RuntimeError):
    pass


def environment_file(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise SimulationError(f"{name} is not set to a file: run this bench through signoff")
    return Path(value)


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/hand")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def corner():
    """The corner that signoff asked for: process, supply and temperature."""
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "process": os.environ["SIGNOFF_PROCESS"],
                "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this bench through signoff") from None


def mismatch_sample():
    """True when signoff runs this bench as a mismatch sample: its header takes the kit's
    mismatch libraries (mos_tt_mismatch and the like) instead of the plain corner's."""
    header = environment_file("SIGNOFF_HEADER").read_text()
    return re.search(r"(?im)^\s*\.lib\s+\S+\s+\w+_mismatch\s*$", header) is not None


OWN_CELLS = ("bias", "ota", "ldo_pass", "probe", "shifter")


def circuit_lines(top=True):
    """Models, leaf blocks and the analog top, identical in every deck of a run, so that a
    mismatch sample draws the same devices in each of them. Leaf blocks that signoff's netlist
    does not hold (in a configuration of one drawn block) come from their schematics."""
    netlist = environment_file("SIGNOFF_NETLIST")
    held = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist.read_text())}
    lines = [f'.include "{environment_file("SIGNOFF_HEADER")}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / "cells" / (cell + ".sp")}"' for cell in OWN_CELLS if cell not in held]
    if top:
        lines.append(f'.include "{ROOT / "cells" / "cacrel_analog.sp"}"')
    return lines


def run(name, body):
    """Run one deck in the work folder and return its log. Any ngspice error raises SimulationError."""
    return run_in(work_folder(), name, body)


def run_in(folder, name, body):
    """Run one deck in folder and return its log."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{body}\n.end\n")
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode or (match := FATAL.search(text)):
        reason = match.group(0).strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise SimulationError(f"{deck}: {reason}; see {log}")
    return text


def measures(text):
    """The 'name = number' lines of a log, last value of each, failed measures left out."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*(?:$|at|from|targ)", text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    return found


def write_spiceinit(folder):
    """A .spiceinit with the kit's compiled models, for runs outside signoff."""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
