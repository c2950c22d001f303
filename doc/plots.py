#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py  datasheet curves, generated from the runs named below
# ------------------------------------------------------------------------------

import csv
import functools
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import time
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
BUILD   = ROOT / "build" / "datasheet"
FIGURES = ROOT / "doc" / "figures"
LYP     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

CONFIG = "signoff/peaksense.toml"
SWEEP  = "runs/model_sweep.csv"
DRIFT  = ["drift",  "--corner", "tt"]
SETTLE = ["settle", "--corner", "tt"]
LOOP   = ["loop",   "--corner", "tt", "--at", "amp=0.4", "--at", "wide=0"]

NETLIST = "extracted macro"

SWEEP_COLUMNS     = ["corner", "amp_mv", "source", "error_pct"]
SWEEP_MODES       = ["normal", "wide"]
SWEEP_CORNERS     = ["tt", "slow", "fast"]
SWEEP_PIN_SPREAD  = 0.05
ONE_DB            = (-10.9, 12.2)
SWEEP_MODEL_SPAN  = (50, 600)
SPEC_SPAN         = (300, 500)
SPEC_ERROR        = 5.0
DRIFT_TEMPS       = [-40.0, 27.0, 85.0]
SETTLE_SHOWN      = 2.5e-6
MAX_PNG_BYTES     = 150_000

# caption font in points, its inset and its gap below the plot in inches
CAPTION_SIZE      = 6.5
CAPTION_INSET     = 0.08
CAPTION_GAP       = 0.06

# layers drawn in the layout plots, with their legend names
LAYERS = [
    ((64, 18), "deep nwell"),
    ((64, 20), "nwell"),
    ((65, 20), "diff"),
    ((65, 44), "tap"),
    ((66, 20), "poly"),
    ((67, 20), "li1"),
    ((68, 20), "met1"),
    ((69, 20), "met2"),
    ((70, 20), "met3"),
    ((89, 44), "capm (MIM)"),
    ((71, 20), "met4"),
]
RENDER_WIDTH = 1600
LEAVES       = ["rectifier", "ota", "bias", "followers"]
MACRO        = "peaksense"


# ------------------------------------------------------------------------------
# layout rendering, under the KLayout interpreter
# ------------------------------------------------------------------------------

def render_gds(cell, gds, out):
    import klayout.lay as lay

    view = lay.LayoutView()
    for key, value in [("background-color", "#ffffff"), ("grid-visible", "false"),
                       ("text-visible", "false"), ("cell-box-visible", "false")]:
        view.set_config(key, value)
    view.load_layout(gds, True)
    view.max_hier()
    view.load_layer_props(str(LYP))

    layout = view.cellview(0).layout()
    top = layout.top_cell()
    if top is None or top.name != cell:
        raise SystemExit(f"{gds}: top cell is not {cell}")

    wanted = dict(LAYERS)
    legend = []
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        key = (props.source_layer, props.source_datatype)
        index = layout.find_layer(*key)
        drawn = index is not None and not top.begin_shapes_rec(index).at_end()
        props.visible = key in wanted and drawn
        if props.visible:
            legend.append([wanted[key], "#%06x" % (props.fill_color & 0xFFFFFF)])
        node.next()
    if not legend:
        raise SystemExit(f"{gds}: none of the plotted layers holds a shape")

    box = top.dbbox()
    height = round(RENDER_WIDTH * box.height() / box.width())
    view.save_image_with_options(out, RENDER_WIDTH, height, 2, 1, 0, box, False)
    order = [name for _, name in LAYERS]
    legend.sort(key=lambda entry: order.index(entry[0]))
    record = {"cell": top.name, "box": [box.left, box.bottom, box.right, box.top], "legend": legend}
    Path(out).with_suffix(".json").write_text(json.dumps(record))


# The KLayout interpreter has no matplotlib, so it renders and stops here.
if __name__ == "__main__" and sys.argv[1:2] == ["--render-gds"]:
    if len(sys.argv) != 5:
        raise SystemExit("usage: plots.py --render-gds CELL GDS OUT")
    render_gds(*sys.argv[2:5])
    sys.exit(0)

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

sys.path.insert(0, str(ROOT))
from model.spice import revision  # noqa: E402
from model.sweep import POINTS_MV as SWEEP_TRANSISTORS  # noqa: E402

COLORS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}
plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})


# ------------------------------------------------------------------------------
# signoff sim and hand reruns
# ------------------------------------------------------------------------------

class Run:
    def __init__(self, bench, options):
        self.bench = bench
        self.out = BUILD / bench
        self.command = ["signoff", "sim", CONFIG, bench, *options,
                        "--out", shown(self.out)]
        self.figures = {}
        self.where = ""
        self.state = ""

    def named(self):
        """The command as a reader would type it, and the checkout it ran on."""
        return " ".join(self.command[:-2]) + f" at {self.state}"

    def start(self):
        print("run  " + " ".join(self.command), flush=True)
        self.state = checkout()
        began = time.monotonic()
        result = subprocess.run(self.command, cwd=ROOT, capture_output=True, text=True)
        self.seconds = time.monotonic() - began
        (BUILD / f"{self.bench}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            sys.stdout.write(result.stdout + result.stderr)
            raise RuntimeError(f"signoff sim {self.bench} ended with status {result.returncode}")

        # the bench's line reads "BENCH WHERE: name=value, ..."
        lines = [line for line in result.stdout.splitlines() if line.startswith(self.bench + " ")]
        if len(lines) != 1:
            raise RuntimeError(f"signoff sim {self.bench}: expected one figure line, found {len(lines)}")
        print("     " + lines[0])
        where, _, figures = lines[0][len(self.bench) + 1:].partition(": ")
        self.where = where
        for item in figures.split(", "):
            name, _, value = item.partition("=")
            if ".." not in value:
                self.figures[name] = float(value)

        # every caption names the netlist, so the run must have used it
        if "Configured netlists;" not in result.stdout or "Schematic of" in result.stdout:
            raise RuntimeError(f"signoff sim {self.bench}: netlist is not the " + NETLIST)

        folders = sorted((self.out / "spec" / self.bench).iterdir())
        if len(folders) != 1:
            raise RuntimeError(f"{self.out}: expected one run folder, found {len(folders)}")
        self.folder = folders[0]
        print(f"     {self.seconds:.0f} s, run folder {shown(self.folder)}")

    def figure(self, name):
        if name not in self.figures:
            raise RuntimeError(f"signoff sim {self.bench} printed no {name}")
        return self.figures[name]

    def rerun(self, name, lines, after, vectors, check):
        """Rerun the generated deck with wrdata of vectors; return the columns and the log."""
        spiceinit = self.out / "spice" / ".spiceinit"
        if not spiceinit.is_file():
            raise RuntimeError(f"no {spiceinit}")
        deck = (self.folder / "run.sp").read_text().splitlines()

        # the copy lives outside the run folder, so its cell include is made absolute
        deck = [f".include {self.folder / 'cells.spice'}" if line.strip() == ".include cells.spice"
                else line for line in deck]

        data = BUILD / f"{name}.txt"
        data.unlink(missing_ok=True)
        added = ["set wr_singlescale", "set wr_vecnames", *lines,
                 f"wrdata {data} {' '.join(vectors)}"]
        at = after(deck)
        deck[at + 1:at + 1] = added
        copy = BUILD / f"{name}.sp"
        copy.write_text("\n".join(deck) + "\n")

        print(f"     ngspice -b {shown(copy)}, SPICE_USERINIT_DIR={shown(spiceinit.parent)}",
              flush=True)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit.parent))
        began = time.monotonic()
        result = subprocess.run(["ngspice", "-b", str(copy)], cwd=self.folder, env=environment,
                                capture_output=True, text=True)
        print(f"     {time.monotonic() - began:.0f} s", flush=True)
        log = result.stdout + result.stderr
        (BUILD / f"{name}.log").write_text(log)
        if result.returncode != 0 or re.search(r"^\s*error\b", log, re.IGNORECASE | re.MULTILINE):
            raise RuntimeError(f"ngspice {copy} failed, status {result.returncode}; "
                               f"see {shown(BUILD)}/{name}.log")

        # the rerun must print the figures that signoff printed
        printed = dict(re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE))
        for figure in check:
            if figure not in printed:
                raise RuntimeError(f"rerun {copy} printed no {figure}")
            if not math.isclose(float(printed[figure]), self.figure(figure), rel_tol=1e-3):
                raise RuntimeError(f"rerun {copy}: {figure} = {printed[figure]}, "
                                   f"signoff printed {self.figure(figure)}")

        if not data.is_file():
            raise RuntimeError(f"rerun {copy} wrote no {data}")
        with data.open() as handle:
            header = handle.readline().split()
        if header[1:] != vectors:
            raise RuntimeError(f"{data}: columns {header}, expected scale and {vectors}")
        table = np.loadtxt(data, skiprows=1, ndmin=2)
        if table.shape[0] < 10 or not np.all(np.isfinite(table)):
            raise RuntimeError(f"{data}: {table.shape[0]} rows, or values that are not finite")
        return table.T, log


def line_after(pattern):
    def find(deck):
        hits = [index for index, line in enumerate(deck) if re.match(pattern, line.strip())]
        if len(hits) != 1:
            raise RuntimeError(f"expected one line matching {pattern!r} in the deck, found {len(hits)}")
        return hits[0]
    return find


def last_line_before_end(deck):
    hits = [index for index, line in enumerate(deck) if line.strip().lower() == ".endc"]
    if not hits:
        raise RuntimeError("deck has no .endc")
    return hits[-1] - 1


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text[-1].lower() in scale:
        return float(text[:-1]) * scale[text[-1].lower()]
    return float(text)


def conditions(where):
    """'tt amp=0.4 freq=2400000000.0' as 'tt, 400 mV, 2.4 GHz'."""
    corner, *pairs = where.split()
    words = [corner]
    for pair in pairs:
        name, _, value = pair.partition("=")
        if name == "amp":
            words.append(f"{float(value) * 1000:g} mV")
        elif name == "freq":
            hertz = float(value)
            words.append(f"{hertz / 1e9:g} GHz" if hertz >= 1e9 else f"{hertz / 1e6:g} MHz")
        else:
            words.append(pair)
    return ", ".join(words)


# ------------------------------------------------------------------------------
# figure output
# ------------------------------------------------------------------------------

def shown(path):
    return os.path.relpath(path, ROOT)


# The checkout is read once, before the first figure is written, because a
# rewritten figure would otherwise mark every later one as uncommitted.
@functools.cache
def checkout():
    return revision()


def inside(figure, artist):
    box = artist.get_window_extent(figure.canvas.get_renderer())
    edge = figure.bbox
    return edge.x0 <= box.x0 and box.x1 <= edge.x1 and edge.y0 <= box.y0 and box.y1 <= edge.y1


def grow(figure, extra):
    """Add extra inches below the plot, leaving every axes where it was on the page."""
    width, height = figure.get_size_inches()
    boxes = [(axes, axes.get_position(original=True)) for axes in figure.axes]
    figure.set_size_inches(width, height + extra, forward=False)
    scale = height / (height + extra)
    for axes, box in boxes:
        axes.set_position([box.x0, box.y0 * scale + (1 - scale), box.width, box.height * scale],
                          which="both")


def caption(figure, text):
    """Set text under the plot, wrapped to the figure's width, and return it."""
    if not text.strip():
        raise ValueError("empty caption")
    inset = CAPTION_INSET * figure.dpi
    room = figure.bbox.width - 2 * inset
    label = figure.text(0, 0, text, fontsize=CAPTION_SIZE, color="0.3", ha="left", va="bottom")

    # a first guess from the text's width on one line, narrowed until it fits
    renderer = figure.canvas.get_renderer()
    columns = max(1, int(len(text) * room / label.get_window_extent(renderer).width))
    while True:
        label.set_text(textwrap.fill(text, columns))
        if label.get_window_extent(renderer).width <= room or columns == 1:
            break
        columns -= 1

    # make room below the lowest tick label, axis label or legend
    top = inset + label.get_window_extent(renderer).height + CAPTION_GAP * figure.dpi
    lowest = min(axes.get_tightbbox(renderer).y0 for axes in figure.axes) if figure.axes else top
    if lowest < top:
        grow(figure, (top - lowest) / figure.dpi)
    label.set_position((inset / figure.bbox.width, inset / figure.bbox.height))

    if not inside(figure, label):
        raise RuntimeError(f"caption does not fit a {figure.get_size_inches()[0]:g} inch figure: {text}")
    return label


def save(figure, name, source):
    path = FIGURES / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise RuntimeError(f"{path} is {size} bytes, over {MAX_PNG_BYTES}")
    print(f"made {shown(path)} ({size / 1000:.0f} kB) from {source}", flush=True)


# ------------------------------------------------------------------------------
# detection error against amplitude
# ------------------------------------------------------------------------------

def read_sweep(path):
    """Curves of the sweep as {(mode, corner, source): (amps, errors)}."""
    if not path.is_file():
        raise FileNotFoundError(f"no {path}")
    with path.open(newline="") as handle:
        # the generator's note heads the file
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        names = reader.fieldnames or []
        if sorted(names) not in (sorted(SWEEP_COLUMNS), sorted(SWEEP_COLUMNS + ["mode"])):
            raise RuntimeError(f"{path}: header {names}")
        rows = list(reader)

    curves = {}
    for number, row in enumerate(rows, start=2):
        mode = row.get("mode") or "normal"
        if mode not in SWEEP_MODES:
            raise RuntimeError(f"{path}:{number}: mode {mode!r}")
        if row["source"] not in ("model", "transistors", "model_at_pin"):
            raise RuntimeError(f"{path}:{number}: source {row['source']!r}")
        try:
            amp, error = float(row["amp_mv"]), float(row["error_pct"])
        except (TypeError, ValueError):
            raise RuntimeError(f"{path}:{number}: unreadable value") from None
        if not (math.isfinite(amp) and math.isfinite(error)):
            raise RuntimeError(f"{path}:{number}: value that is not finite")
        curves.setdefault((mode, row["corner"], row["source"]), []).append((amp, error))

    modes = [mode for mode in SWEEP_MODES if any(key[0] == mode for key in curves)]
    if "normal" not in modes:
        raise RuntimeError(f"{path}: no rows in the normal mode")
    for mode in modes:
        for corner in SWEEP_CORNERS:
            model = curves.get((mode, corner, "model"), [])
            amps = sorted(amp for amp, _ in model)
            if len(amps) < 10 or amps[0] > SWEEP_MODEL_SPAN[0] or amps[-1] < SWEEP_MODEL_SPAN[1]:
                raise RuntimeError(f"{path}: {mode} model rows at {corner} do not span "
                                   f"{SWEEP_MODEL_SPAN[0]} to {SWEEP_MODEL_SPAN[1]} mV")

            # transistor points sit at the pin's amplitude, a little off the row's
            points = sorted(amp for amp, _ in curves.get((mode, corner, "transistors"), []))
            near = len(points) == len(SWEEP_TRANSISTORS) and all(
                abs(amp / row - 1) <= SWEEP_PIN_SPREAD for amp, row in zip(points, SWEEP_TRANSISTORS))
            if not near:
                raise RuntimeError(f"{path}: {mode} transistor rows at {corner} are at {points}, "
                                   f"expected near {SWEEP_TRANSISTORS}")

    others = sorted({corner for _, corner, _ in curves} - set(SWEEP_CORNERS))
    if others:
        print(f"     {path.name}: corners {', '.join(others)} not plotted")
    return {key: np.array(sorted(values)).T for key, values in curves.items()}


def sweep_note(path):
    """The command and checkout that the generator's note names."""
    with path.open() as handle:
        first = handle.readline()
    found = re.match(r"# generated by (.+?) at (commit \w+(?:, with uncommitted changes)?);", first)
    if not found:
        raise RuntimeError(f"{path}: first line names no generator and commit: {first.strip()!r}")
    return found.group(1), found.group(2)


def sweep_record(path):
    relative = shown(path)
    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", relative], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", relative], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    if not commit:
        return f"{relative}, not committed"
    if changed:
        return f"{relative}, changed since commit {commit}"
    return f"{relative} at commit {commit}"


MODE_STYLE = {
    "normal": {"ls": "-",  "marker": "o"},
    "wide":   {"ls": "--", "marker": "s"},
}


def plot_error_vs_amplitude(path):
    curves = read_sweep(path)
    maker, state = sweep_note(path)
    modes = [mode for mode in SWEEP_MODES if any(key[0] == mode for key in curves)]
    lowest = min(errors.min() for _, errors in curves.values())
    highest = max(errors.max() for _, errors in curves.values())

    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.axhspan(*ONE_DB, color="0.94", lw=0)
    axes.fill_between(SPEC_SPAN, -SPEC_ERROR, SPEC_ERROR, color="0.82", lw=0)
    axes.axhline(0, color="0.5", lw=0.6)
    for mode in modes:
        style = MODE_STYLE[mode]
        for corner in SWEEP_CORNERS:
            color = COLORS[corner]
            amp, error = curves[(mode, corner, "model")]
            axes.plot(amp, error, color=color, lw=1.2, ls=style["ls"])
            amp, error = curves[(mode, corner, "transistors")]
            axes.plot(amp, error, style["marker"], color=color, ms=4, mfc="white", mew=1.2)

    # linear within the specification's band, logarithmic beyond, so that the
    # model's large error at small amplitudes stays on the plot
    axes.set_yscale("symlog", linthresh=15, linscale=1.5)
    top = max(30, 1.5 * highest)
    axes.set_yticks([tick for tick in [-10, -5, 0, 5, 10, 15, 20, 50, 100, 200] if tick < top])
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.set_ylim(min(-13, 1.2 * lowest), top)
    axes.set_xlim(left=0)
    axes.set_xlabel("Amplitude A at the pin (mV)")
    axes.set_ylabel("Detection error (% of A)")
    axes.set_title("Detection error against amplitude")
    axes.grid(True, lw=0.4, alpha=0.5)

    handles = [Line2D([], [], color=COLORS[corner], lw=1.2, label=corner) for corner in SWEEP_CORNERS]
    handles += [Line2D([], [], color="0.3", lw=1.2, label="model"),
                Line2D([], [], color="0.3", marker="o", ls="", ms=4, mfc="white", mew=1.2,
                       label="transistors")]
    if "wide" in modes:
        handles += [Line2D([], [], color="0.3", lw=1.2, ls="--", marker="s", ms=4, mfc="white",
                           mew=1.2, label="wide mode")]
    handles += [Patch(facecolor="0.82", label=f"specification, ±{SPEC_ERROR:g}%"),
                Patch(facecolor="0.94", label="within 1 dB")]
    axes.legend(handles=handles, ncol=2, loc="upper right", frameon=False)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.91, bottom=0.15)

    if modes == ["normal"]:
        shown_modes = "Normal mode only, as the sweep holds no wide-mode rows."
    else:
        shown_modes = "Solid lines and circles: normal mode. Dashed lines and squares: wide mode."
    caption(figure, f"Lines: model. Points: transistors at the pin's amplitude, on the netlists "
                    f"that the sweep's record names. {shown_modes} Error scale linear to ±15%, "
                    f"logarithmic beyond. From {shown(path)}, made by {maker} at {state}.")
    save(figure, "error_vs_amplitude.png", sweep_record(path))



# ------------------------------------------------------------------------------
# drift against temperature
# ------------------------------------------------------------------------------

def plot_drift():
    run = Run(DRIFT[0], DRIFT[1:])
    run.start()

    # each print follows the analysis at its temperature
    log = (run.folder / "run.log").read_text()
    values = {}
    temperature = None
    for line in log.splitlines():
        found = re.match(r"Doing analysis at TEMP = (\S+)", line)
        if found:
            temperature = float(found.group(1))
        found = re.match(r"detected_mv = (\S+)$", line)
        if found:
            if temperature is None or temperature in values:
                raise RuntimeError(f"{run.folder}/run.log: detected_mv with no analysis of its own")
            values[temperature] = float(found.group(1))
    if sorted(values) != DRIFT_TEMPS:
        raise RuntimeError(f"{run.folder}/run.log: detected_mv at {sorted(values)}, expected {DRIFT_TEMPS}")
    temps = np.array(DRIFT_TEMPS)
    detected = np.array([values[temp] for temp in DRIFT_TEMPS])
    spread = detected.max() - detected.min()
    if not math.isclose(spread, run.figure("drift_mv"), rel_tol=1e-3, abs_tol=1e-3):
        raise RuntimeError(f"detected_mv spread {spread:.4f} mV, "
                           f"signoff printed drift_mv {run.figure('drift_mv')}")

    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(temps, detected, "o-", color=COLORS["tt"], ms=5, lw=1.2)
    for temp, value in zip(temps, detected):
        axes.annotate(f"{value:.2f}", (temp, value), textcoords="offset points", xytext=(0, 7),
                      ha="center", fontsize=7)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("OUTP − OUTN less A (mV)")
    axes.set_title(f"Detected value against temperature, drift {spread:.2f} mV")
    axes.set_xticks(temps)
    margin = max(1.0, 0.25 * spread)
    axes.set_ylim(detected.min() - margin, detected.max() + margin)
    axes.grid(True, lw=0.4, alpha=0.5)
    figure.subplots_adjust(left=0.13, right=0.97, top=0.91, bottom=0.15)
    caption(figure, f"Drift bench, {conditions(run.where)}, {NETLIST}. From {run.named()}.")
    save(figure, "drift.png", f"{' '.join(run.command)}, {shown(run.folder)}/run.log")


# ------------------------------------------------------------------------------
# settling at a 100 MHz carrier
# ------------------------------------------------------------------------------

def plot_settle():
    run = Run(SETTLE[0], SETTLE[1:])
    run.start()
    (times, difference), log = run.rerun("settle_wave", ["let difference = v(outp) - v(outn)"],
                                        line_after(r"tran\s"), ["difference"], ["rise_ns", "fall_ns"])

    # step times and final values as the bench measured them, rise first
    deck = (run.folder / "run.sp").read_text()
    steps = [spice_number(value) for value in re.findall(r"^let step_time = (\S+)$", deck, re.MULTILINE)]
    finals = [float(value) for value in re.findall(r"^final_value\s+=\s+(\S+)", log, re.MULTILINE)]
    if len(steps) != 2 or len(finals) != 2:
        raise RuntimeError(f"settle rerun: {len(steps)} step times and {len(finals)} final values, "
                           "expected 2 each")
    settles = [run.figure("rise_ns"), run.figure("fall_ns")]

    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(times * 1e6, difference * 1e3, color=COLORS["tt"], lw=0.6)
    for step, final, settle, label, offset in zip(steps, finals, settles, ["rise", "fall"], [-12, 5]):
        settled = (step + settle * 1e-9) * 1e6
        axes.axhspan(final * 990, final * 1010, color="0.8", lw=0)
        axes.axvline(step * 1e6, color="0.5", lw=0.6, ls=":")
        axes.axvline(settled, color="0.3", lw=0.6, ls="--")
        axes.annotate(f"{label} {settle:.0f} ns", (settled, final * 1e3), textcoords="offset points",
                      xytext=(4, offset), fontsize=7)
    axes.set_xlim(0, SETTLE_SHOWN * 1e6)
    axes.set_xlabel("Time (µs)")
    axes.set_ylabel("OUTP − OUTN (mV)")
    axes.set_title("6 dB rise and fall at a 100 MHz carrier")
    axes.grid(True, lw=0.4, alpha=0.5)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.91, bottom=0.15)
    caption(figure, f"Settle bench, {conditions(run.where)} carrier, {NETLIST}. Grey bands: final value "
                    f"±1%. First {SETTLE_SHOWN * 1e6:g} µs of {times[-1] * 1e6:.1f} µs shown. "
                    f"From {run.named()}, waveform from its deck rerun with wrdata.")
    save(figure, "settle.png", f"{' '.join(run.command)}, rerun {shown(BUILD)}/settle_wave.sp")


# ------------------------------------------------------------------------------
# loop gain
# ------------------------------------------------------------------------------

def plot_loop_gain():
    run = Run(LOOP[0], LOOP[1:])
    run.start()
    (frequency, magnitude, phase), _ = run.rerun("loop_gain", [], last_line_before_end,
                                                 ["gain_loop_db", "gain_loop_phase"], ["f_unity", "pm_deg"])
    unity, margin = run.figure("f_unity"), run.figure("pm_deg")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 3.2), sharex=True)
    upper.semilogx(frequency, magnitude, color=COLORS["tt"], lw=1.2)
    upper.axhline(0, color="0.5", lw=0.6)
    upper.set_ylabel("Magnitude (dB)")
    upper.set_title(f"Rectifier loop gain, crossover {unity / 1e6:.2f} MHz, phase margin {margin:.1f}°")
    lower.semilogx(frequency, phase, color=COLORS["tt"], lw=1.2)
    lower.axhline(-180, color="0.5", lw=0.6)
    lower.plot([unity], [margin - 180], "o", color="0.2", ms=4)
    lower.set_ylabel("Phase (°)")
    lower.set_xlabel("Frequency (Hz)")
    lower.set_yticks(np.arange(90 * math.floor(phase.min() / 90), 1, 90))
    for axes in (upper, lower):
        axes.axvline(unity, color="0.3", lw=0.6, ls="--")
        axes.grid(True, which="major", lw=0.4, alpha=0.5)
    figure.subplots_adjust(left=0.13, right=0.97, top=0.91, bottom=0.15, hspace=0.12)
    caption(figure, f"Loop bench, {conditions(run.where)}, {NETLIST}. From {run.named()}, "
                    f"curves from its deck rerun with wrdata.")
    save(figure, "loop_gain.png", f"{' '.join(run.command)}, rerun {shown(BUILD)}/loop_gain.sp")


# ------------------------------------------------------------------------------
# layouts
# ------------------------------------------------------------------------------

def plot_layout(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    script = ROOT / "layout" / f"{cell}.tcl"
    if not gds.is_file():
        raise FileNotFoundError(f"no {gds}; make layout builds it")

    # the macro reads its leaves' GDS, so it must be newer than those too
    sources = [script]
    if cell == MACRO:
        sources += [ROOT / "build" / "layout" / f"{leaf}.gds" for leaf in LEAVES]
    for source in sources:
        if gds.stat().st_mtime < source.stat().st_mtime:
            raise RuntimeError(f"{gds} is older than {source}; make layout rebuilds it")
    state = checkout()

    if not LYP.is_file():
        raise FileNotFoundError(f"no {LYP}")
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise RuntimeError("PYTHON_EXE must name the Python that has the klayout module")
    raw = BUILD / f"layout_{cell}.png"
    raw.unlink(missing_ok=True)
    raw.with_suffix(".json").unlink(missing_ok=True)
    subprocess.run([python, __file__, "--render-gds", cell, str(gds), str(raw)], check=True)
    record = json.loads(raw.with_suffix(".json").read_text())
    image = plt.imread(raw)

    left, bottom, right, top = record["box"]
    width, height = right - left, top - bottom
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.imshow(image, extent=(left, right, bottom, top), interpolation="antialiased")
    axes.set_xlabel("x (µm)")
    axes.set_ylabel("y (µm)")
    axes.set_title(f"{cell}, {width:.2f} × {height:.2f} µm, {width * height:.0f} µm²")
    handles = [Patch(facecolor=color, edgecolor=color, label=name) for name, color in record["legend"]]

    # a wide cell keeps the full width and takes its legend below
    if width / height > 2:
        axes.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=5,
                    frameon=False, handlelength=1.2, columnspacing=1.2)
        figure.subplots_adjust(left=0.08, right=0.98, top=0.92, bottom=0.34)
    else:
        axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.02, 1.0), frameon=False,
                    handlelength=1.2)
        figure.subplots_adjust(left=0.08, right=0.8, top=0.92, bottom=0.24)
    caption(figure, f"Drawn {cell}, {shown(gds)} from {shown(script)} by make layout at {state}, "
                    f"in the kit's KLayout layer colors.")
    save(figure, f"layout_{cell}.png", shown(gds))


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------

PLOTS = {
    "error_vs_amplitude": lambda: plot_error_vs_amplitude(ROOT / SWEEP),
    "drift":              plot_drift,
    "settle":             plot_settle,
    "loop_gain":          plot_loop_gain,
    "layout_rectifier":   lambda: plot_layout("rectifier"),
    "layout_ota":         lambda: plot_layout("ota"),
    "layout_bias":        lambda: plot_layout("bias"),
    "layout_followers":   lambda: plot_layout("followers"),
    "layout_peaksense":   lambda: plot_layout("peaksense"),
}


def main(names):
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        raise SystemExit(f"no figure named {', '.join(unknown)}; figures: {', '.join(PLOTS)}")
    checkout()
    BUILD.mkdir(parents=True, exist_ok=True)
    FIGURES.mkdir(parents=True, exist_ok=True)
    for name in names or PLOTS:
        PLOTS[name]()


if __name__ == "__main__":
    main(sys.argv[1:])
