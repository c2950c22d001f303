# ------------------------------------------------------------------------------
# figures.py  ngspice logs and the datasheet plots, for tests
# ------------------------------------------------------------------------------
"""Figures that a deck prints as 'name = number', one to a line."""

import importlib.util
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.spice import FigureError, figure, figures  # noqa: E402


def run_case(deck):
    """ngspice's log of one deck in tests/cases, run from the project's root."""
    result = subprocess.run(
        ["ngspice", "-b", str(Path("tests/cases") / deck)],
        cwd=ROOT, capture_output=True, text=True, timeout=600,
    )
    return result.stdout + result.stderr


def load_plots():
    """doc/plots.py as a module, for its caption and sweep reader."""
    spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
