# ------------------------------------------------------------------------------
# bench.py  command bench: supply pins a power grid cannot reach
# ------------------------------------------------------------------------------
"""Reads the macro's LEF into OpenROAD as an integrator would, builds a power
grid over it and counts the supply pins that the grid cannot reach."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).with_name("power_grid.tcl")
LEF = "build/layout/peaksense.lef"
CELL = "peaksense"
INSTANCE = "detector"
NETS = ("VPWR", "VGND")
POWER_PORT = "vdd"
GROUND_PORT = "vss"

# largest macro that power_grid.tcl's floorplan holds at its placement, in um
ROOM = (240.0, 190.0)

TOP = """\
module integrate_top ();
  {cell} {instance} ();
endmodule
"""


class IntegrationError(Exception):
    pass


# ------------------------------------------------------------------------------
# supply ports from the netlist
# ------------------------------------------------------------------------------

def supply_ports(text, cell):
    """The power and ground ports of cell's .subckt line, found by name."""
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    for statement in statements:
        words = statement.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != cell.lower():
            continue
        ports = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            ports.append(word)
        power = [port for port in ports if port.lower() == POWER_PORT]
        ground = [port for port in ports if port.lower() == GROUND_PORT]
        if len(power) != 1 or len(ground) != 1:
            raise IntegrationError(
                f".subckt {cell} has no single {POWER_PORT} and {GROUND_PORT} port: {' '.join(ports)}")
        return power[0], ground[0]
    raise IntegrationError(f"no .subckt {cell} line in the netlist")


# ------------------------------------------------------------------------------
# macro abstract
# ------------------------------------------------------------------------------

def _numbers(words, count, where):
    try:
        values = [float(word) for word in words[:count]]
    except ValueError:
        values = []
    if len(values) != count:
        raise IntegrationError(f"{where}: unreadable numbers")
    return values


def macro_abstract(text, cell):
    """The macro's SIZE and the rectangles of each of its pins."""
    size = None
    pins = {}
    pin = None
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ; ").split()
        if not words:
            continue
        where = f"LEF line {number}"
        if not inside:
            inside = words[:2] == ["MACRO", cell]
            continue
        if words == ["END", cell]:
            break

        if pin is None:
            if words[0] == "SIZE":
                if len(words) < 4 or words[2] != "BY":
                    raise IntegrationError(f"{where}: unreadable SIZE")
                size = tuple(_numbers([words[1], words[3]], 2, where))
            elif words[0] == "PIN":
                pin = words[1]
                pins[pin] = []
            continue

        if words == ["END", pin]:
            pin = None
        elif words[0] == "RECT":
            corners = words[3:] if words[1] == "MASK" else words[1:]
            pins[pin].append(tuple(_numbers(corners, 4, where)))
        elif words[0] in ("POLYGON", "VIA"):
            raise IntegrationError(f"{where}: {words[0]} in pin {pin} is not read")
    else:
        raise IntegrationError(f"no complete MACRO {cell} in the LEF")

    if size is None:
        raise IntegrationError(f"MACRO {cell} has no SIZE")
    return size, pins


def pin_lengths(path, cell, names):
    """Each named pin's rectangles summed along their longer sides, in um,
    and the macro's size."""
    path = Path(path)
    if not path.is_file():
        raise IntegrationError(f"no LEF at {path}")
    size, pins = macro_abstract(path.read_text(), cell)
    lengths = {}
    for name in names:
        if not pins.get(name):
            raise IntegrationError(f"{path}: pin {name} has no rectangle")
        lengths[name] = sum(max(abs(x2 - x1), abs(y2 - y1)) for x1, y1, x2, y2 in pins[name])
    return lengths, size


# ------------------------------------------------------------------------------
# OpenROAD log
# ------------------------------------------------------------------------------
# Every line that opens with a bracket must be a coded message. Every PDN and
# PSM code must be one listed here, and the counted ones must read in full,
# because a new message from either tool may concern the macro's supplies.

_CODED = re.compile(r"^\[(INFO|WARNING|ERROR) ([A-Z]+-\d{4})\] (.*)$")
_CODE = re.compile(r"\b(PDN|PSM)-\d{4}\b")
_OWN = re.compile(r"^integrate: (\S+)(?: (\S+))?(?: (.*))?$")
_POINT = r"\(-?\d+(?:\.\d+)?um, -?\d+(?:\.\d+)?um\)"

_BLOCKED = re.compile(
    r"^(\S+) on (\S+) is partially blocked \(\d+(?:\.\d+)?%\) "
    r"by obstructions on (\S+(?:, \S+)*) for (\S+)$")
_WHOLLY = re.compile(
    r"^(\S+) on (\S+) is blocked by obstructions on (\S+(?:, \S+)*) for (\S+)$")
_SHAPE = re.compile(rf"^Unconnected shape on net (\S+) at {_POINT} - {_POINT}, layer: (\S+)\.$")
_INSTANCE = re.compile(rf"^Unconnected instance (\S+) at location {_POINT}\.$")
_CONNECTED = re.compile(r"^All shapes on net (\S+) are connected\.$")
_FAILED = re.compile(r"^Check connectivity failed on (\S+)\.$")

KNOWN = {
    ("INFO", "PDN-0001"),
    ("ERROR", "PDN-0006"),
    ("INFO", "PDN-0101"),
    ("INFO", "PDN-0102"),
    ("WARNING", "PDN-0007"),
    ("WARNING", "PDN-0110"),
    ("WARNING", "PSM-0038"),
    ("WARNING", "PSM-0039"),
    ("INFO", "PSM-0040"),
    ("ERROR", "PSM-0069"),
}


def read_log(log, instance=INSTANCE, nets=NETS):
    """Unconnected and blocked counts of a power_grid.tcl log, with the lines
    counted."""
    unconnected = []
    blocked = []
    checks = {}
    net = None
    section = None
    done = False
    regridded = None

    for line in log.splitlines():
        text = line.rstrip()
        coded = _CODED.match(text)

        if text.startswith("integrate:"):
            own = _OWN.match(text)
            word, state, message = own.groups() if own else (None, None, None)
            if word == "check" and state in nets and state not in checks and net is None:
                net = state
                section = {"unconnected": 0, "failed": False, "connected": False}
            elif word == net and net is not None and state == "passed" and message is None:
                if section["unconnected"] or section["failed"] or not section["connected"]:
                    raise IntegrationError(f"{net} passed without PSM-0040 or with unconnected shapes")
                checks[net] = "passed"
                net = None
            elif word == net and net is not None and state == "failed":
                if message != "PSM-0069" or not section["failed"]:
                    raise IntegrationError(f"check_power_grid on {net} failed: {message}")
                checks[net] = "failed"
                net = None
            elif word == "pdngen" and state == "failed" and net is None and regridded is False:
                if message != "PDN-0006":
                    raise IntegrationError(f"pdngen failed: {message}")
                regridded = True
            elif word == "done" and state is None and net is None:
                done = True
            else:
                raise IntegrationError(f"unparsed line: {text}")
            continue

        if not coded:
            if text.startswith("Error"):
                raise IntegrationError(f"OpenROAD: {text}")
            if text.startswith("[") or _CODE.search(text):
                raise IntegrationError(f"unparsed line: {text}")
            continue

        level, code, message = coded.groups()
        tool = code.split("-")[0]
        if level == "ERROR" and code not in ("PSM-0069", "PDN-0006"):
            raise IntegrationError(f"OpenROAD: {text}")

        # a pin wholly blocked, once, and only the macro's
        if code == "PDN-0006":
            match = _WHOLLY.match(message)
            if not match or match.group(4) != instance or regridded is not None or net is not None:
                raise IntegrationError(f"OpenROAD: {text}")
            regridded = False
            blocked.append(text)
            continue
        if tool in ("PDN", "PSM") and (level, code) not in KNOWN:
            raise IntegrationError(f"unknown {tool} message: {text}")

        if code == "PDN-0007":
            match = _BLOCKED.match(message)
            if not match:
                raise IntegrationError(f"unparsed line: {text}")
            if match.group(4) == instance:
                blocked.append(text)
        elif tool == "PSM":
            if net is None:
                raise IntegrationError(f"power check line outside a check: {text}")
            if code == "PSM-0038":
                match = _SHAPE.match(message)
                if not match or match.group(1) != net:
                    raise IntegrationError(f"unparsed line: {text}")
            elif code == "PSM-0039":
                if not _INSTANCE.match(message):
                    raise IntegrationError(f"unparsed line: {text}")
            elif code == "PSM-0040":
                match = _CONNECTED.match(message)
                if not match or match.group(1) != net:
                    raise IntegrationError(f"unparsed line: {text}")
                section["connected"] = True
                continue
            else:
                match = _FAILED.match(message)
                if not match or match.group(1) != net or not section["unconnected"]:
                    raise IntegrationError(f"OpenROAD: {text}")
                section["failed"] = True
                continue
            section["unconnected"] += 1
            unconnected.append(text)

    if not done or net is not None:
        raise IntegrationError("the OpenROAD script did not finish")
    if regridded is False:
        raise IntegrationError("PDN-0006 with no rebuilt grid")
    missing = [name for name in nets if name not in checks]
    if missing:
        raise IntegrationError(f"no power check on {' '.join(missing)}")
    return {"unconnected": unconnected, "blocked": blocked, "checks": checks}


# ------------------------------------------------------------------------------
# OpenROAD run
# ------------------------------------------------------------------------------

def integrate(lef, cell, power, ground, folder):
    """Run power_grid.tcl on the LEF in folder and read its log."""
    if "PDK_ROOT" not in os.environ:
        raise IntegrationError("PDK_ROOT is not set")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.v").write_text(TOP.format(cell=cell, instance=INSTANCE))

    environment = dict(os.environ, INTEGRATE_LEF=str(Path(lef).resolve()), INTEGRATE_CELL=cell,
                       INTEGRATE_POWER=power, INTEGRATE_GROUND=ground)
    try:
        result = subprocess.run(["openroad", "-no_init", "-exit", str(SCRIPT)], cwd=folder,
                                env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise IntegrationError("openroad is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / "integrate.log").write_text(log)

    # the checks are caught, so any other status is a failure
    counts = read_log(log)
    if result.returncode != 0:
        raise IntegrationError(f"OpenROAD ended with status {result.returncode}")
    return counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lef", default=LEF, help=f"macro LEF (default {LEF})")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist holding the cell's .subckt line (default $SIGNOFF_NETLIST)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    if not arguments.netlist:
        raise IntegrationError("no netlist: SIGNOFF_NETLIST is not set and --netlist is not given")
    if not arguments.folder:
        raise IntegrationError("no run folder: SIGNOFF_DIR is not set and --folder is not given")

    netlist = Path(arguments.netlist)
    if not netlist.is_file():
        raise IntegrationError(f"no netlist at {netlist}")
    power, ground = supply_ports(netlist.read_text(), arguments.cell)

    lengths, size = pin_lengths(arguments.lef, arguments.cell, (power, ground))
    if size[0] > ROOM[0] or size[1] > ROOM[1]:
        raise IntegrationError(f"the macro is {size[0]:g} by {size[1]:g} um, "
                               f"the floorplan holds {ROOM[0]:g} by {ROOM[1]:g} um")

    counts = integrate(arguments.lef, arguments.cell, power, ground, arguments.folder)
    for line in counts["blocked"] + counts["unconnected"]:
        print(f"integrate: {line}", file=sys.stderr)

    print(f"unconnected = {len(counts['unconnected'])}")
    print(f"blocked_pins = {len(counts['blocked'])}")
    for name, length in lengths.items():
        print(f"{name}_pin_um = {length:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except IntegrationError as error:
        sys.exit(f"integrate: {error}")
