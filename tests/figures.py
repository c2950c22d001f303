# ------------------------------------------------------------------------------
# figures.py  read printed figures from an ngspice log
# ------------------------------------------------------------------------------
"""Figures that a deck prints as 'name = number', one to a line."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


class FigureError(Exception):
    pass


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


def run_case(deck):
    """ngspice's log of one deck in tests/cases, run from the project's root."""
    result = subprocess.run(
        ["ngspice", "-b", str(Path("tests/cases") / deck)],
        cwd=ROOT, capture_output=True, text=True, timeout=600,
    )
    return result.stdout + result.stderr
