"""Runs the ngspice decks of the command benches inside a signoff run."""

import os
import re
import subprocess
import sys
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


SEED = re.compile(r"(?im)^(\s*\.options?\s+(?:.*\s)?seed\s*=\s*)(\d+)")


def header_seed(text):
    """The seed of a header's .option line."""
    found = SEED.findall(text)
    if len(found) != 1:
        raise SimulationError(f"the header holds {len(found)} seeds, need one")
    return int(found[0][1])


def reseeded_header(name, seed):
    """A copy of signoff's header in the work folder with another mismatch seed, for a second
    deck of the same sample whose devices must draw apart from the first deck's. Returns its path."""
    text = environment_file("SIGNOFF_HEADER").read_text()
    header_seed(text)
    path = work_folder() / name
    path.write_text(SEED.sub(lambda match: f"{match.group(1)}{seed}", text))
    return path


OWN_CELLS = ("bias", "ota", "ldo_pass", "probe", "shifter")


def circuit_lines(top=True, header=None):
    """Models, leaf blocks and the analog top, identical in every deck of a run, so that a
    mismatch sample draws the same devices in each of them. Leaf blocks that signoff's netlist
    does not hold (in a configuration of one drawn block) come from their schematics. header
    replaces signoff's header, as a probe deck with a seed of its own does."""
    netlist = environment_file("SIGNOFF_NETLIST")
    held = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist.read_text())}
    lines = [f'.include "{header or environment_file("SIGNOFF_HEADER")}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / "cells" / (cell + ".sp")}"' for cell in OWN_CELLS if cell not in held]
    if top:
        lines.append(f'.include "{ROOT / "cells" / "cacrel_analog.sp"}"')
    return lines


def run(name, body, progress=False):
    """Run one deck in the work folder and return its log. Any ngspice error raises SimulationError.
    With progress, the deck's progress lines (see progress_lines) go to stderr as they come."""
    return run_in(work_folder(), name, body, progress)


def run_in(folder, name, body, progress=False):
    """Run one deck in folder and return its log."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{body}\n.end\n")
    log = folder / f"{name}.log"
    if progress:
        # ngspice buffers a piped stdout, so stdbuf makes it pass on each line as it is written
        command = ["stdbuf", "-oL", "ngspice", "-b", deck.name]
        lines = []
        with subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True) as process:
            for line in process.stdout:
                lines.append(line)
                mark = progress_mark(line)
                if mark:
                    print(f"{name}: {1e6 * mark[0]:.1f} of {1e6 * mark[1]:.1f} us", file=sys.stderr, flush=True)
        text, code = "".join(lines), process.returncode
    else:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        text, code = done.stdout + done.stderr, done.returncode
    log.write_text(text)
    if code or (match := FATAL.search(text)):
        reason = match.group(0).strip() if code == 0 else f"exit code {code}"
        raise SimulationError(f"{deck}: {reason}; see {log}")
    return text


PROGRESS = "progress"


def progress_lines(stop, marks):
    """Control lines that pause a transient to stop at marks - 1 evenly spaced times, print how
    far it has run and resume. They follow the tran line; its stop commands come from
    progress_stops."""
    lines = []
    for _ in range(1, marks):
        lines += ["let progress_now = time[length(time) - 1]",
                  f'echo "{PROGRESS} $&progress_now {stop:.6g}"', "resume"]
    return lines


def progress_stops(stop, marks):
    """The stop commands that go before the tran line of progress_lines."""
    return [f"stop when time = {stop * k / marks:.6g}" for k in range(1, marks)]


def progress_mark(line):
    """(time reached, stop) of a progress line, None for any other line. A progress line that
    does not hold two times in order raises SimulationError."""
    words = line.split()
    if not words or words[0] != PROGRESS:
        return None
    try:
        if len(words) != 3:
            raise ValueError
        now, stop = float(words[1]), float(words[2])
    except ValueError:
        raise SimulationError(f"garbled progress line: {line.strip()!r}") from None
    if not 0 <= now <= stop:
        raise SimulationError(f"progress line out of order: {line.strip()!r}")
    return now, stop


def operating_points_converged(text, name):
    """Raise SimulationError when an operating point of a run fell back to a transient one, which
    can leave the circuit at a wrong point without an error."""
    if re.search(r"(?m)^\s*Note: Transient op started", text):
        raise SimulationError(f"{name}: an operating point converged only by ngspice's transient fallback")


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
