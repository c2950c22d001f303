# ------------------------------------------------------------------------------
# sweep.py  model from 50 to 600 mV against detect bench points
# ------------------------------------------------------------------------------
"""Run as a command bench (python3 -m model.sweep), it fits the model at each
amplitude of the sweep and prints the model's error. Run with --record from
the project's root, it runs that bench and the model bench at tt, slow and
fast in both range modes through signoff sim, and writes runs/model_sweep.md
and .csv."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import law
from .blocks import Corner, operating_fit
from .spice import ROOT, figure, revision

AMPLITUDES_MV = list(range(50, 601, 25))
POINTS_MV = [50, 75, 100, 120, 150, 200, 300, 400, 450, 500, 600]
CORNERS = ["tt", "slow", "fast"]
MODES = {"normal": 0, "wide": 1}
FREQUENCY = 2.4e9
CONFIG = "runs/model_sweep.toml"
SPEC_MV = (300, 500)
AIM_PCT = 1.0       # model less transistors from 200 to 600 mV, % of A
AIM_MV = 2.0        # the same from 50 to 150 mV


def worst(points):
    """The point of largest error magnitude, the first of equals."""
    if not points:
        raise ValueError("no points")
    return max(points, key=lambda point: abs(point[-1]))


# ------------------------------------------------------------------------------
# command bench
# ------------------------------------------------------------------------------

def bench():
    corner = Corner()
    frequency = float(os.environ["SIGNOFF_FREQ"])
    base = corner.folder
    for amplitude_mv in AMPLITUDES_MV:
        corner.folder = base / f"amp_{amplitude_mv}"
        fits, _ = operating_fit(corner, amplitude_mv / 1000, frequency)
        error = float(law.error_pct(amplitude_mv / 1000, fits))
        print(f"model_error_pct_{amplitude_mv} = {error:.4f}")
        print(f"slope_factor_{amplitude_mv} = {fits.slope_factor:.5f}")
        print(f"gate_slope_{amplitude_mv} = {fits.gate_slope:.5f}")
        print(f"feedthrough_pct_{amplitude_mv} = {100 * fits.feedthrough:.4f}")
    return 0


# ------------------------------------------------------------------------------
# record
# ------------------------------------------------------------------------------

_RUN = re.compile(r"^(\w+)_amp_([0-9.]+)_freq_")
TERMS = ("rectified", "replica", "followers", "bias")
TERM_POINTS_MV = (200, 400, 600)


def simulate(bench_name, corner, amplitudes, mode):
    folder = ROOT / "build" / "model_sweep" / f"{bench_name}_{corner}_{mode}"
    command = ["signoff", "sim", CONFIG, bench_name, "--corner", corner,
               "--at", f"amp={amplitudes}", "--at", f"freq={FREQUENCY:g}",
               "--at", f"wide={MODES[mode]}", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / "build" / "model_sweep").mkdir(parents=True, exist_ok=True)
    (folder.parent / f"{bench_name}_{corner}_{mode}.log").write_text(result.stdout + result.stderr)
    # status 1 means a row was missed, which the record shows; the figures
    # themselves are checked as they are read
    if result.returncode not in (0, 1):
        raise RuntimeError(f"{' '.join(command)} ended with {result.returncode}")
    return folder


def command_logs(folder, bench_name):
    """{row amplitude in mV: the command's own log} of one signoff sim run.
    signoff shortens a long printout, so each run's log is read."""
    logs = {}
    for path in sorted(folder.glob(f"spec/{bench_name}/*/command.log")):
        match = _RUN.match(path.parent.name)
        if not match:
            raise RuntimeError(f"{path}: run folder not understood")
        logs[round(1000 * float(match.group(2)))] = path.read_text()
    if not logs:
        raise RuntimeError(f"{folder}: no {bench_name} runs")
    return logs


def point(log):
    """Figures of one model bench run: pin amplitude in mV, errors in % of
    A, the gap in % and mV, and each term's model and transistor values."""
    values = {"amp_pin_mv": figure(log, "amp_pin_mv"),
              "transistors": figure(log, "transistor_error_pct"),
              "gap_pct": figure(log, "agreement_pct"),
              "gap_mv": figure(log, "agreement_mv")}
    values["model"] = values["transistors"] + values["gap_pct"]
    for name in TERMS:
        for source in ("model", "transistors"):
            values[f"{name}_{source}"] = figure(log, f"term_{name}_{source}_mv")
    for source in ("model", "transistors"):
        values[f"feedthrough_{source}"] = figure(log, f"term_feedthrough_{source}_pct")
    return values


ONE_DB_PCT = (100 * (10 ** (-1 / 20) - 1), 100 * (10 ** (1 / 20) - 1))


def dynamic_range(curve, band=ONE_DB_PCT):
    """(lowest, highest) amplitude in mV of the run of points, in rising
    amplitude, that ends at the largest amplitude within the band, with each
    edge interpolated linearly to the band's limit; None if the largest is
    outside it."""
    points = sorted(curve)
    if len(points) < 2:
        raise ValueError("a curve needs two points")
    inside = [band[0] <= error <= band[1] for _, error in points]
    if not inside[-1]:
        return None
    first = len(points) - 1
    while first > 0 and inside[first - 1]:
        first -= 1
    low = points[first][0]
    if first > 0:
        (a0, e0), (a1, e1) = points[first - 1], points[first]
        limit = band[1] if e0 > band[1] else band[0]
        low = a0 + (limit - e0) * (a1 - a0) / (e1 - e0)
    return low, points[-1][0]


def misses(points):
    """Points off the aim: 1 % of A from 200 to 600 mV, 2 mV below."""
    found = []
    for (corner, amplitude_mv), values in sorted(points.items()):
        if amplitude_mv >= 200 and abs(values["gap_pct"]) > AIM_PCT:
            found.append(f"{corner}, {amplitude_mv} mV: {values['gap_pct']:+.2f} % of A")
        if amplitude_mv < 200 and abs(values["gap_mv"]) > AIM_MV:
            found.append(f"{corner}, {amplitude_mv} mV: {values['gap_mv']:+.2f} mV")
    return found


def kept(bench_name, corner, amplitudes, mode):
    """The run folder of an earlier record run, unchanged."""
    folder = ROOT / "build" / "model_sweep" / f"{bench_name}_{corner}_{mode}"
    if not folder.is_dir():
        raise RuntimeError(f"{folder}: no earlier run to keep")
    return folder


def record(keep_points=False):
    """Runs the sweep and writes the record. With keep_points, the model
    bench's points are read from the run folders that an earlier record run
    left, and only the model curves are run."""
    state = revision()
    jobs = []
    for mode in MODES:
        for corner in CORNERS:
            jobs.append(("model_sweep", corner, "0.4", mode))
            jobs.append(("model", corner, ",".join(f"{mv / 1000:g}" for mv in POINTS_MV), mode))
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        folders = list(pool.map(
            lambda job: kept(*job) if keep_points and job[0] == "model" else simulate(*job), jobs))

    curves = {mode: {} for mode in MODES}
    points = {mode: {} for mode in MODES}
    for (bench_name, corner, _, mode), folder in zip(jobs, folders):
        logs = command_logs(folder, bench_name)
        if bench_name == "model_sweep":
            log = logs[400]
            for amplitude_mv in AMPLITUDES_MV:
                curves[mode][corner, amplitude_mv] = figure(log, f"model_error_pct_{amplitude_mv}")
        else:
            for amplitude_mv in POINTS_MV:
                if amplitude_mv not in logs:
                    raise RuntimeError(f"no model point at {corner}, {amplitude_mv} mV, {mode} mode")
                points[mode][corner, amplitude_mv] = point(logs[amplitude_mv])
    write(curves, points, state, keep_points)
    return 0


def section(mode, curve, points):
    """The record's section of one range mode, and its list of misses."""
    table = ["| Corner | Row (mV) | Pin (mV) | Transistors (%) | Model (%) | Model less transistors (% of A) | (mV) |",
             "|---|---:|---:|---:|---:|---:|---:|"]
    for (corner, mv), values in points.items():
        table.append(f"| {corner} | {mv} | {values['amp_pin_mv']:.1f} | {values['transistors']:.2f} | "
                     f"{values['model']:.2f} | {values['gap_pct']:+.2f} | {values['gap_mv']:+.2f} |")

    term_table = ["| Corner | Row (mV) | Rectified level (mV) | Replica and OTA (mV) | "
                  "Followers (mV) | Bias (mV) | Feedthrough (%) |",
                  "|---|---:|---:|---:|---:|---:|---:|"]
    for (corner, mv), values in points.items():
        if mv not in TERM_POINTS_MV:
            continue
        cells = [f"{values[name + '_model']:.2f} / {values[name + '_transistors']:.2f}"
                 for name in TERMS + ("feedthrough",)]
        term_table.append(f"| {corner} | {mv} | " + " | ".join(cells) + " |")

    curve_table = ["| Amplitude (mV) | " + " | ".join(CORNERS) + " |",
                   "|---:|" + "---:|" * len(CORNERS)]
    for amplitude_mv in AMPLITUDES_MV:
        curve_table.append(f"| {amplitude_mv} | " + " | ".join(
            f"{curve[corner, amplitude_mv]:.2f}" for corner in CORNERS) + " |")

    worst_gap = worst([(c, mv, v["gap_pct"]) for (c, mv), v in points.items() if mv >= 200])
    worst_low = worst([(c, mv, v["gap_mv"]) for (c, mv), v in points.items() if mv < 200])
    missed = misses(points)
    summary = [f"Largest gap from 200 to 600 mV: {worst_gap[2]:+.2f} % of A ({worst_gap[0]}, {worst_gap[1]} mV).",
               f"Largest gap from 50 to 150 mV: {worst_low[2]:+.2f} mV ({worst_low[0]}, {worst_low[1]} mV)."]
    if mode == "normal":
        inside = [(c, mv, v["transistors"]) for (c, mv), v in points.items()
                  if SPEC_MV[0] <= mv <= SPEC_MV[1]]
        worst_point = worst(inside)
        summary.append(f"Worst transistor point from 300 to 500 mV: {worst_point[2]:.2f} % "
                       f"({worst_point[0]}, {worst_point[1]} mV).")

    ranges = []
    for corner in CORNERS:
        span = dynamic_range([(mv, curve[corner, mv]) for mv in AMPLITUDES_MV])
        measured = [(v["amp_pin_mv"], v["transistors"]) for (c, mv), v in points.items() if c == corner]
        edge = dynamic_range(measured)
        if span is None or edge is None:
            ranges.append(f"- {corner}: the largest amplitude lies outside 1 dB")
            continue
        ranges.append(f"- {corner}: {span[0]:.0f} to {span[1]:.0f} mV on the model curve, "
                      f"{edge[0]:.0f} to {edge[1]:.0f} mV between the transistor points")

    title = "Normal mode" if mode == "normal" else "Wide mode (wide high)"
    text = f"""\
## {title}

{chr(10).join(table)}

{chr(10).join(summary)}

Points that miss the aim: {len(missed)}.
""" + "".join(f"- {line}\n" for line in missed) + f"""
### Terms

{chr(10).join(term_table)}

### Dynamic range

{chr(10).join(ranges)}

### Model curve

{chr(10).join(curve_table)}
"""
    return text, missed


def write(curves, points, state, keep_points=False):
    command = "python3 -m model.sweep --record" + (" --keep-points" if keep_points else "")
    kept_note = ("\nThe transistor points were read from the run folders of the record run\n"
                 "before this one, which --keep-points keeps; only the model curves were rerun.\n"
                 if keep_points else "")

    lines = [f"# generated by make model-sweep (model/sweep.py) at {state}; do not edit",
             "mode,corner,amp_mv,source,error_pct"]
    for mode in MODES:
        lines += [f"{mode},{corner},{mv},model,{error:.4f}"
                  for (corner, mv), error in curves[mode].items()]
        for (corner, mv), values in points[mode].items():
            lines.append(f"{mode},{corner},{values['amp_pin_mv']:.1f},transistors,{values['transistors']:.4f}")
            lines.append(f"{mode},{corner},{values['amp_pin_mv']:.1f},model_at_pin,{values['model']:.4f}")
    (ROOT / "runs" / "model_sweep.csv").write_text("\n".join(lines) + "\n")

    amplitudes = ",".join(f"{mv / 1000:g}" for mv in POINTS_MV)
    sections = [section(mode, curves[mode], points[mode])[0] for mode in MODES]
    text = f"""\
# Model sweep

Generated by `make model-sweep` ({command}) at {state}.
Do not edit: rerun the command.
{kept_note}
Each point is a run of the model bench, `signoff sim {CONFIG} model --corner CORNER
--at amp={amplitudes} --at freq=2.4e9 --at wide=MODE`, with wide 0 for the
normal mode and 1 for the wide mode. It runs the whole detector at 2.4 GHz
on the macro's extraction, then fits the model at the amplitude measured at
the pin from block simulations at the corner (the four leaves' extractions,
and the macro's for the feedthrough) in the same mode, and compares the two
there. Errors are in % of the pin's amplitude.

Aim: the model within {AIM_PCT:g} % of A of the transistors from 200 to 600 mV, and
within {AIM_MV:g} mV of their output from 50 to 150 mV.

Each mode's section gives the terms of the law beside the same terms read
off the whole detector's nodes (model / transistors). The rectified level is
M1's DC-equivalent gate above the pin's mean (the transistors' from M1's DC
gate at the run's mean S1); replica and OTA is VO above that gate; followers
is OUTP - OUTN less VO - VDC; bias is the pin's mean less VDC; the
feedthrough is the carrier on S1 over the carrier at the pin. The dynamic
range is the span of amplitudes whose detection error lies within 1 dB
({ONE_DB_PCT[0]:.1f} % to +{ONE_DB_PCT[1]:.1f} % of A), from the sweep's
lowest point up to 600 mV, the sweep's end, each lower edge interpolated
linearly between two points. The model curve is the model alone
(`signoff sim {CONFIG} model_sweep`), fitted at each amplitude.

""" + "\n".join(sections)
    (ROOT / "runs" / "model_sweep.md").write_text(text)


if __name__ == "__main__":
    if sys.argv[1:] == ["--record"]:
        sys.exit(record())
    if sys.argv[1:] == ["--record", "--keep-points"]:
        sys.exit(record(keep_points=True))
    if sys.argv[1:]:
        sys.exit("usage: python3 -m model.sweep [--record [--keep-points]]")
    sys.exit(bench())
