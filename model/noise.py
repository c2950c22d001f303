# ------------------------------------------------------------------------------
# noise.py  output noise estimate from .noise
# ------------------------------------------------------------------------------
"""ngspice has no periodic noise analysis, and the rectifier switches, so this
is an estimate: the small-signal noise of OUTP - OUTN with the loop at its
DC-equivalent operating point, M1's gate held where its source sits as the
tone leaves it."""
import math
import re
from pathlib import Path

from . import spice
from .blocks import LOOP

# Noise band of the datasheet. The upper edge lies past the output's roll-off,
# and below the lower edge flicker noise reads as slow offset drift, given as
# its own density.
BAND_LOW = 1e3
BAND_HIGH = 100e6
SPOTS = (1e3, 1e6, 1e8)
POINTS = 20

# The top level's instance of each cell
INSTANCES = {"bias": "xbias", "rectifier": "xrect", "ota": "xota", "followers": "xfol"}

NOISE = LOOP + """\
.control
set num_threads=1
op
noise v(outp,outn) vin dec @POINTS@ @LOW@ @HIGH@ 1
@SPOTS@
setplot noise2
print all
.endc
.end
"""

_TOTAL = re.compile(r"^(onoise_total\S*) = (\S+)\s*$")
_POLY = re.compile(r"^(x\S+)\s.*\ssky130_fd_pr__res_\w*po\w*", re.IGNORECASE)


def poly_resistors(netlist_text):
    """Every poly resistor between two nets, as its instance path in the
    detector, lower case."""
    paths = []
    cell = None
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1].lower()
            continue
        if keyword == ".ends":
            cell = None
            continue
        match = _POLY.match(line)
        # a shorted dummy carries no current and makes exactly no noise
        if match and cell in INSTANCES and words[1].lower() != words[2].lower():
            paths.append(f"{INSTANCES[cell]}.{match.group(1).lower()}")
    return paths


def totals(log):
    """Integrated noise of each generator, in V rms, by its vector name."""
    values = {}
    for line in log.splitlines():
        match = _TOTAL.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise spice.FigureError(f"{match.group(1)}: unreadable value") from None
    if "onoise_total" not in values:
        raise spice.FigureError("onoise_total: not printed")
    return values


def silent_resistors(paths, values):
    """The poly resistors that make no noise at all in the band."""
    silent = []
    for path in paths:
        prefix = f"onoise_total_r.{path}."
        own = [value for name, value in values.items() if name.startswith(prefix)]
        if not own or not sum(own) > 0:
            silent.append(path)
    return silent


def estimate(corner, gate):
    """Density at the spot frequencies and the band's total, with the check
    that every poly resistor of the detector makes noise."""
    # spot frequencies fall on the sweep's grid of 20 points a decade
    lines = ["setplot noise1"]
    for index, frequency in enumerate(SPOTS):
        point = round(POINTS * math.log10(frequency / BAND_LOW))
        lines.append(f"let spot_{index} = onoise_spectrum[{point}]")
        lines.append(f"let spot_frequency_{index} = frequency[{point}]")
        lines.append(f"print spot_{index} spot_frequency_{index}")
    spots = "\n".join(lines)
    log = corner.run("noise", "output noise", NOISE, gate=gate, root=spice.ROOT,
                     low=f"{BAND_LOW:g}", high=f"{BAND_HIGH:g}", points=POINTS,
                     spots=spots)

    paths = poly_resistors(Path(corner.netlist).read_text())
    if not paths:
        raise spice.FigureError("no poly resistor found in the netlist")
    values = totals(log)
    silent = silent_resistors(paths, values)
    if silent:
        raise spice.FigureError("poly resistors make no noise: " + ", ".join(silent))

    densities = []
    for index, frequency in enumerate(SPOTS):
        found = spice.figure(log, f"spot_frequency_{index}")
        if abs(found / frequency - 1) > 1e-6:
            raise spice.FigureError(f"spot {frequency:g} Hz fell on {found:g} Hz")
        densities.append(spice.figure(log, f"spot_{index}"))
    return {
        "noise_total_uv": 1e6 * values["onoise_total"],
        "noise_density_nv": [1e9 * value for value in densities],
        "noise_resistors": len(paths),
    }

