# ------------------------------------------------------------------------------
# test_integrate.py  power grid log and macro LEF readers
# ------------------------------------------------------------------------------
import pytest

from figures import ROOT
from integrate.bench import IntegrationError, pin_lengths, read_log, supply_ports

CASES = ROOT / "tests/cases"


def counts(case):
    result = read_log((CASES / case).read_text())
    return len(result["unconnected"]), len(result["blocked"])


# ------------------------------------------------------------------------------
# OpenROAD log
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["integrate_known.log", "integrate_reordered.log"])
def test_counts_in_both_orders(case):
    assert counts(case) == (3, 2)


def test_checks_of_both_nets():
    result = read_log((CASES / "integrate_known.log").read_text())
    assert result["checks"] == {"VPWR": "passed", "VGND": "failed"}


def test_wholly_blocked_pin_counts_once_with_the_rebuilt_grid():
    assert counts("integrate_wholly.log") == (4, 1)


@pytest.mark.parametrize("case", ["integrate_wholly_other.log", "integrate_wholly_unrebuilt.log"])
def test_wholly_blocked_pin_of_another_instance_or_no_rebuild_fails(case):
    with pytest.raises(IntegrationError):
        counts(case)


def test_other_error_fails():
    with pytest.raises(IntegrationError, match="PSM-0025"):
        counts("integrate_error.log")


def test_garbled_line_fails():
    with pytest.raises(IntegrationError, match="unparsed"):
        counts("integrate_garbled.log")


@pytest.mark.parametrize("old, new", [
    ("integrate: done\n", ""),
    ("integrate: check VPWR\n", ""),
    ("[INFO PSM-0040] All shapes on net VPWR are connected.\n", ""),
    ("[INFO PDN-0001] Inserting grid: core", "[INFO PDN-0001 Inserting grid: core"),
    ("[INFO PDN-0001] Inserting grid: core", "[WARNING PDN-0232] Inserting grid: core"),
    ("[INFO PDN-0001] Inserting grid: core", "Error: power_grid.tcl, 40 PDN-0006"),
    ("[WARNING PSM-0038] Unconnected shape on net VGND at (60.000um, 71.730um)",
     "[WARNING PSM-0038] Unconnected shape on net VPWR at (60.000um, 71.730um)"),
])
def test_broken_log_fails(old, new):
    log = (CASES / "integrate_known.log").read_text()
    assert old in log
    with pytest.raises(IntegrationError):
        read_log(log.replace(old, new))


def test_check_failed_without_unconnected_lines_fails():
    log = (CASES / "integrate_known.log").read_text()
    kept = [line for line in log.splitlines(keepends=True) if "PSM-0038" not in line and "PSM-0039" not in line]
    with pytest.raises(IntegrationError, match="PSM-0069"):
        read_log("".join(kept))


# ------------------------------------------------------------------------------
# macro LEF
# ------------------------------------------------------------------------------

def test_pin_lengths():
    lengths, size = pin_lengths(CASES / "integrate_pins.lef", "peaksense", ("vdd", "vss"))
    assert lengths["vdd"] == pytest.approx(190.0, abs=1e-9)
    assert lengths["vss"] == pytest.approx(72.5, abs=1e-9)
    assert size == (150.0, 100.0)


def test_missing_lef_fails():
    with pytest.raises(IntegrationError, match="no LEF"):
        pin_lengths(CASES / "integrate_missing.lef", "peaksense", ("vdd", "vss"))


@pytest.mark.parametrize("cell, names", [("peaksense", ("vdd", "VSS")), ("nocell", ("vdd", "vss"))])
def test_absent_pin_or_macro_fails(cell, names):
    with pytest.raises(IntegrationError):
        pin_lengths(CASES / "integrate_pins.lef", cell, names)


# ------------------------------------------------------------------------------
# supply ports of the netlist
# ------------------------------------------------------------------------------

def test_supply_ports_across_continuation():
    netlist = "* top\n.subckt bias vss vdd\n.ends\n.SUBCKT peaksense en ibias\n+ VDD vss in outp outn\n"
    assert supply_ports(netlist, "peaksense") == ("VDD", "vss")


@pytest.mark.parametrize("netlist", [
    ".subckt peaksense vdd en ibias in outp outn\n",
    ".subckt bias vdd vss en\n",
])
def test_supply_ports_missing_fails(netlist):
    with pytest.raises(IntegrationError):
        supply_ports(netlist, "peaksense")
