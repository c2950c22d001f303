# ------------------------------------------------------------------------------
# sweep.py  model from 50 to 600 mV against detect bench points
# ------------------------------------------------------------------------------
"""Run as a command bench (python3 -m model.sweep), it fits the model at each
amplitude of the sweep and prints the model's error. Run with --record from
the project's root, it runs that bench and the detect bench at tt, slow and
fast through signoff sim, and writes runs/model_sweep.md and .csv."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import law
from .blocks import Corner, fit
from .spice import ROOT, figure, revision

AMPLITUDES_MV = list(range(50, 601, 25))
POINTS_MV = [200, 300, 400, 500, 600]
CORNERS = ["tt", "slow", "fast"]
FREQUENCY = 2.4e9
CONFIG = "runs/model_sweep.toml"
LIMIT_PCT = 5.0
SPEC_MV = (300, 500)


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
        fits, _ = fit(corner, amplitude_mv / 1000, frequency)
        error = float(law.error_pct(amplitude_mv / 1000, fits))
        print(f"model_error_pct_{amplitude_mv} = {error:.4f}")
        print(f"slope_factor_{amplitude_mv} = {fits.slope_factor:.5f}")
        print(f"feedthrough_pct_{amplitude_mv} = {100 * fits.feedthrough:.4f}")
    return 0


# ------------------------------------------------------------------------------
# record
# ------------------------------------------------------------------------------

_PRINTED = re.compile(r"^(\w+) (\w+) (amp=\S+)[^:]*: (.*)$")


def printed(output, bench_name):
    """(amp in V, {figure: value}) for each run that signoff sim printed."""
    runs = []
    for line in output.splitlines():
        match = _PRINTED.match(line)
        if not match or match.group(1) != bench_name:
            continue
        values = {}
        for pair in match.group(4).split(", "):
            name, _, value = pair.partition("=")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise ValueError(f"{bench_name}: unreadable figure {pair!r}") from None
        runs.append((float(match.group(3)[4:]), values))
    if not runs:
        raise ValueError(f"{bench_name}: signoff sim printed no figures")
    return runs


def simulate(bench_name, corner, amplitudes):
    folder = ROOT / "build" / "model_sweep" / f"{bench_name}_{corner}"
    command = ["signoff", "sim", CONFIG, bench_name, "--corner", corner,
               "--at", f"amp={amplitudes}", "--at", f"freq={FREQUENCY:g}",
               "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (ROOT / "build" / "model_sweep").mkdir(parents=True, exist_ok=True)
    (folder.parent / f"{bench_name}_{corner}.log").write_text(output)
    # status 1 means a row was missed, which the record shows; the figures
    # themselves are checked as they are read
    if result.returncode not in (0, 1):
        raise RuntimeError(f"{' '.join(command)} ended with {result.returncode}")
    return output


def record():
    jobs = []
    for corner in CORNERS:
        jobs.append(("model_sweep", corner, "0.4"))
        jobs.append(("detect", corner, ",".join(f"{mv / 1000:g}" for mv in POINTS_MV)))
    with ThreadPoolExecutor(max_workers=2) as pool:
        outputs = list(pool.map(lambda job: simulate(*job), jobs))

    rows = []
    for (bench_name, corner, _), output in zip(jobs, outputs):
        if bench_name == "model_sweep":
            # signoff shortens a long printout, so the bench's own log is read
            logs = sorted((ROOT / "build" / "model_sweep" / f"{bench_name}_{corner}").glob(
                f"spec/{bench_name}/*/command.log"))
            if len(logs) != 1:
                raise RuntimeError(f"{bench_name} at {corner}: {len(logs)} command logs")
            log = logs[0].read_text()
            for amplitude_mv in AMPLITUDES_MV:
                rows.append((corner, amplitude_mv, "model",
                             figure(log, f"model_error_pct_{amplitude_mv}")))
        else:
            for amplitude, values in printed(output, bench_name):
                rows.append((corner, round(amplitude * 1000), "transistors",
                             values["error_pct"]))
    found = {(row[0], row[1], row[2]) for row in rows}
    for corner in CORNERS:
        for amplitude_mv in POINTS_MV:
            if (corner, amplitude_mv, "transistors") not in found:
                raise RuntimeError(f"no detect point at {corner}, {amplitude_mv} mV")
    write(rows)
    return 0


def write(rows):
    state = revision()

    lines = [f"# generated by make model-sweep (model/sweep.py) at {state}; do not edit",
             "corner,amp_mv,source,error_pct"]
    lines += [f"{corner},{mv},{source},{error:.4f}" for corner, mv, source, error in rows]
    (ROOT / "runs" / "model_sweep.csv").write_text("\n".join(lines) + "\n")

    model = {(row[0], row[1]): row[3] for row in rows if row[2] == "model"}
    points = {(row[0], row[1]): row[3] for row in rows if row[2] == "transistors"}
    table = ["| Amplitude (mV) | " + " | ".join(
        f"{corner} model | {corner} transistors" for corner in CORNERS) + " |",
        "|---:|" + "---:|---:|" * len(CORNERS)]
    for amplitude_mv in AMPLITUDES_MV:
        cells = []
        for corner in CORNERS:
            cells.append(f"{model[corner, amplitude_mv]:.2f}")
            point = points.get((corner, amplitude_mv))
            cells.append("" if point is None else f"{point:.2f}")
        table.append(f"| {amplitude_mv} | " + " | ".join(cells) + " |")

    inside = [(c, mv, e) for (c, mv), e in points.items() if SPEC_MV[0] <= mv <= SPEC_MV[1]]
    gaps = [(c, mv, model[c, mv] - e) for (c, mv), e in points.items()]
    misses = [(c, mv, s, e) for c, mv, s, e in rows
              if SPEC_MV[0] <= mv <= SPEC_MV[1] and abs(e) > LIMIT_PCT]
    worst_point = worst(inside)
    worst_model = worst([(c, mv, e) for (c, mv), e in model.items()
                         if SPEC_MV[0] <= mv <= SPEC_MV[1]])
    worst_gap = worst(gaps)

    text = f"""\
# Model sweep

Generated by `make model-sweep` (python3 -m model.sweep --record) at {state}.
Do not edit: rerun the command.

The model (python3 -m model.sweep under `signoff sim {CONFIG} model_sweep`)
was fitted at each amplitude from block simulations at the corner, on the four
leaves' extractions, with the feedthrough fitted on the macro's extraction.
Transistor points come from `signoff sim {CONFIG} detect --corner CORNER
--at amp=0.2,0.3,0.4,0.5,0.6 --at freq=2.4e9`, the whole detector at 2.4 GHz on the
macro's extraction, each relative to the amplitude measured at the pin, which is within 2% of the
row's. Each figure is the detection error in % of A.

{chr(10).join(table)}

Worst transistor point from 300 to 500 mV: {worst_point[2]:.2f}% ({worst_point[0]}, {worst_point[1]} mV).
Worst model point from 300 to 500 mV: {worst_model[2]:.2f}% ({worst_model[0]}, {worst_model[1]} mV).
Largest model less transistors at a transistor point: {worst_gap[2]:.2f}% ({worst_gap[0]}, {worst_gap[1]} mV).

Points outside the specification's 5% from 300 to 500 mV: {len(misses)}.
""" + "".join(f"- {c}, {mv} mV, {s}: {e:.2f}%\n" for c, mv, s, e in misses)
    (ROOT / "runs" / "model_sweep.md").write_text(text)


if __name__ == "__main__":
    sys.exit(record() if sys.argv[1:] == ["--record"] else bench())
