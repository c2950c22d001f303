# ------------------------------------------------------------------------------
# spice.py  ngspice runs and their printed figures
# ------------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
_LINE = re.compile(r"^(\w+) = (\S+)\s*$")
_ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)

# ngspice settings of every run, as signoff sets them for its own decks
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class FigureError(Exception):
    pass


class SimulationError(Exception):
    pass


def revision():
    """The checkout a record is made from: its commit, and whether tracked
    files differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    return f"commit {commit}" + (", with uncommitted changes" if dirty else "")


def figures(log, name):
    """Every value printed under name, in order; raises if there is none."""
    values = []
    for line in log.splitlines():
        match = _LINE.match(line)
        if not match or match.group(1) != name:
            continue
        try:
            values.append(float(match.group(2)))
        except ValueError:
            raise FigureError(f"{name}: unreadable value {match.group(2)!r}") from None
    if not values:
        raise FigureError(f"{name}: not printed")
    return values


def figure(log, name):
    """The one value printed under name; raises if there is none or several."""
    values = figures(log, name)
    if len(values) != 1:
        raise FigureError(f"{name}: printed {len(values)} times")
    return values[0]


def run(deck, folder, name):
    """Write deck as NAME.sp in folder, run it in batch, return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    (folder / f"{name}.sp").write_text(deck)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(
        ["ngspice", "-b", f"{name}.sp"],
        cwd=folder, env=environment, capture_output=True, text=True,
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)

    # ngspice ends with 0 after many errors, so the log is read as well
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice ended with status {result.returncode}")
    errors = [line for line in log.splitlines() if _ERROR.match(line)]
    if errors:
        raise SimulationError(f"{name}: {errors[0].strip()}")
    if "Transient op" in log:
        raise SimulationError(f"{name}: the operating point failed")
    return log
