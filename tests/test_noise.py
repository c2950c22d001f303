# ------------------------------------------------------------------------------
# test_noise.py  resistor paths and noise check on the macro
# ------------------------------------------------------------------------------
import re

import pytest

from figures import ROOT, FigureError
from model import noise
from model.blocks import fill

CASES = ROOT / "tests/cases"


def netlist(name):
    return (CASES / name).read_text()


# resistor paths

def test_macro_resistors_under_the_instance():
    paths = noise.resistor_paths(netlist("noise_macro.spice"), "peaksense", "xdut")
    assert paths == ["xdut.x3", "xdut.xrin", "xdut.x12"]


def test_names_are_matched_in_any_case():
    text = netlist("noise_macro.spice")
    assert noise.resistor_paths(text, "PEAKSENSE", "XDUT") == ["xdut.x3", "xdut.xrin", "xdut.x12"]


def test_leaves_keep_their_own_resistors():
    cells = noise.cell_resistors(netlist("noise_macro.spice"))
    assert cells == {"bias": ["x2", "x11"],
                     "peaksense": ["x3", "xrin", "x12"],
                     "followers": ["x0"]}


@pytest.mark.parametrize("case", [
    "noise_no_macro.spice",
    "noise_macro_unresisted.spice",
    "noise_macro_unclosed.spice",
])
def test_netlist_without_macro_resistors_fails(case):
    with pytest.raises(FigureError):
        noise.resistor_paths(netlist(case), "peaksense", "xdut")


@pytest.mark.parametrize("text", [
    "",
    "+ vss sky130_fd_pr__res_high_po_0p35 l=18\n",
    ".subckt peaksense a b\n.subckt bias c d\n.ends\n.ends\n",
    ".subckt peaksense a b\nX1 a b vss sky130_fd_pr__res_high_po_0p35\n.ends\n"
    ".subckt peaksense a b\nX1 a b vss sky130_fd_pr__res_high_po_0p35\n.ends\n",
    ".subckt peaksense a b\nX1 a sky130_fd_pr__res_high_po_0p35 l=18\n.ends\n",
    ".ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(FigureError):
        noise.resistor_paths(text, "peaksense", "xdut")


# noise check on the macro's vectors

def test_every_macro_resistor_makes_noise():
    paths = noise.resistor_paths(netlist("noise_macro.spice"), "peaksense", "xdut")
    values = noise.totals((CASES / "noise_macro.log").read_text())
    assert values["onoise_total"] == pytest.approx(381.826e-6, rel=1e-6)
    assert noise.silent_resistors(paths, values) == []


def test_silent_macro_resistor_is_found():
    values = noise.totals((CASES / "noise_macro.log").read_text())
    paths = ["xdut.x1", "xdut.x12", "xdut.x120", "xdut.x7"]
    # x1 has no vectors of its own, and must not take those of x12 or x120
    assert noise.silent_resistors(paths, values) == ["xdut.x1", "xdut.x120", "xdut.x7"]


# noise deck

def test_deck_instantiates_the_macro():
    deck = fill(noise.NOISE, gate=0.91, root=ROOT, low="1000", high="1e+08",
                points=noise.POINTS, spots="", wide=0)
    instances = re.findall(r"^(x\w+)\s.*\s(\w+)\s*$", deck, re.MULTILINE)
    assert (noise.INSTANCE, noise.CELL) in instances
    assert not {name for name, _ in instances} & {"xbias", "xrect", "xota", "xfol"}
    assert re.search(r"^vin\s+source\s+0\s+dc\s+0\.91\s+ac\s+1\s*$", deck, re.MULTILINE)
