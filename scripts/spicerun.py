"""Running ngspice from a command bench: decks built on signoff's header and netlist, and their printed figures."""

import os
import re
import subprocess
from pathlib import Path

from waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# a printed value or a measure, some with their window after the number, as signoff reads them
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:[\s,].*)?$")
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!|no such vector|undefined")
# ngspice's stop at a time step it cannot solve, which only another step cap can get past
STOPPED = re.compile(r"timestep too small[^\n]*", re.I)


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set: run this through signoff")
    return value


def project_file(relative):
    """A project SPICE file with the project files it includes written in, and $ROOT made absolute."""
    path = ROOT / relative
    if not path.is_file():
        raise MeasureError(f"{relative}: no such project file")
    text = path.read_text().replace("$ROOT", str(ROOT))
    return re.sub(r"(?m)^\.include\s+([^\s$]\S*)\s*$", lambda match: project_file(match[1]), text)


def deck(relative, values=None):
    """A bench deck of the project, with signoff's header and netlist, its project includes written in,
    and the .param values given replaced. Every name given must be set on a .param line of the deck."""
    text = project_file(relative)
    for name in ("header", "netlist"):
        text = text.replace(f"$SIGNOFF_{name.upper()}", environment(name))
    if "$KIT_CELLS" in text:
        text = text.replace("$KIT_CELLS", kit_cells())
    for name, value in (values or {}).items():
        text, count = re.subn(rf"(?im)^(\.param\s+(?:.*\s)?){name}\s*=\s*\S+", lambda match: f"{match[1]}{name}={value}", text)
        if count != 1:
            raise MeasureError(f"{relative}: .param {name} is set on {count} lines, not one")
    return text


def kit_cells():
    """The kit's standard-cell netlists, for the logic's port cells, which signoff's netlist leaves out."""
    path = Path(os.path.expandvars(KIT_CELLS))
    if not path.is_file():
        raise MeasureError(f"{path}: the kit's standard-cell netlists are missing")
    return f".include {path}"


def parse_figures(text):
    """The 'name = number' lines of an ngspice log, failing on any sign of a failed run."""
    if FAILURE.search(text):
        raise MeasureError("ngspice reported a failure: " + FAILURE.search(text)[0])
    figures = {}
    for line in text.splitlines():
        if match := FIGURE.match(line):
            figures[match[1]] = float(match[2])
    return figures


def run(deck_text, name, folder, minutes=40):
    """Write the deck, run ngspice on one thread, and return its figures."""
    return parse_figures(run_log(deck_text, name, folder, minutes))


def run_log(deck_text, name, folder, minutes=40):
    """Write the deck, run ngspice on one thread, and return its log once it shows no failure."""
    log, returncode = execute(deck_text, name, folder, minutes)
    if returncode != 0:
        raise MeasureError(f"ngspice exited with {returncode} on {Path(folder) / name}.sp")
    parse_figures(log)
    return log


def stopped_attempt(log, returncode, where, log_path):
    """The 'Timestep too small' line of an attempt that stopped, None for one that ran to its end, and a
    failure for any other error in its log or a non-zero exit."""
    if stop := STOPPED.search(log):
        return stop
    if failure := FAILURE.search(log):
        raise MeasureError(f"ngspice failed {where} ({failure[0].strip()}), see {log_path}")
    if returncode != 0:
        raise MeasureError(f"ngspice exited with {returncode} {where}, see {log_path}")
    return None


def execute(deck_text, name, folder, minutes=40):
    """Write the deck as NAME.sp, run ngspice on one thread, keep its log as NAME.log, and return the log
    and ngspice's exit code, whatever the log shows."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    return log, done.returncode
