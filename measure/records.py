"""Tables of the records kept outside CI, from the folders that signoff leaves.

python3 -m measure.records mismatch CORNER=RUN...   sigma and worst sample of the detector
python3 -m measure.records crossings RUN            rows and transitions at the crossing corners
python3 -m measure.records production RUN...        readings of the production test and their limits
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from measure.crossing import CORNERS, need, read_figures
from measure.waveform import MeasureError

DETECTOR_FIGURES = (("vt", "V_T rising", "V"), ("vt_down", "V_T falling", "V"), ("hysteresis_mv", "hysteresis", "mV"))
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<number>\d+)$")


def samples(run, corner):
    """Figures of every mismatch sample of the detector testbench at one corner, in sample order."""
    folder = Path(run) / "spec" / "detector"
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no detector runs")
    found = {}
    for path in folder.iterdir():
        match = SAMPLE.match(path.name)
        if match and match["corner"] == corner:
            found[int(match["number"])] = read_figures(path / "post.log")
    if not found:
        raise MeasureError(f"{folder}: no mismatch sample at {corner}")
    numbers = sorted(found)
    if numbers != list(range(1, len(numbers) + 1)):
        raise MeasureError(f"{folder}: samples at {corner} are not numbered 1 to {len(numbers)}")
    return [found[number] for number in numbers]


def spread(values):
    """Mean, sample standard deviation, lowest and highest, with the sample number of each end."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise MeasureError("a spread needs at least two samples")
    low, high = int(np.argmin(values)), int(np.argmax(values))
    return {
        "mean": float(values.mean()),
        "sigma": float(values.std(ddof=1)),
        "lowest": float(values[low]),
        "lowest_sample": low + 1,
        "highest": float(values[high]),
        "highest_sample": high + 1,
    }


def mismatch(runs):
    """runs: (corner, run folder) pairs, one signoff sim of the detector testbench each."""
    lines = ["| Corner | Figure | Samples | Mean | Sigma | Lowest (sample) | Highest (sample) |",
             "|---|---|---|---|---|---|---|"]
    for corner, run in runs:
        figures = samples(run, corner)
        for name, label, unit in DETECTOR_FIGURES:
            missing = [number for number, sample in enumerate(figures, 1) if name not in sample]
            if missing:
                raise MeasureError(f"{corner}: samples {missing} have no {name}")
            result = spread([sample[name] for sample in figures])
            digits = 3 if unit == "V" else 1
            sigma_mv = result["sigma"] * (1000 if unit == "V" else 1)
            lines.append(
                f"| {corner} | {label} ({unit}) | {len(figures)} | {result['mean']:.{digits}f} "
                f"| {sigma_mv:.1f} mV "
                f"| {result['lowest']:.{digits}f} ({result['lowest_sample']}) "
                f"| {result['highest']:.{digits}f} ({result['highest_sample']}) |"
            )
    return "\n".join(lines)


def crossings(run):
    run = Path(run)
    table = run / "spec" / "table.md"
    if not table.is_file():
        raise MeasureError(f"{table}: the sign-off table is missing")
    rows = table.read_text().strip()
    if not rows.startswith("| Row |"):
        raise MeasureError(f"{table}: not a sign-off table")

    folder = run / "spec" / "detector"
    corners = sorted(path.name for path in folder.iterdir() if (path / "post.log").is_file()) if folder.is_dir() else []
    if not corners:
        raise MeasureError(f"{folder}: no detector runs")
    lines = ["| Corner | V_T rising (V) | V_T falling (V) | Hysteresis (mV) |", "|---|---|---|---|"]
    for corner in corners:
        figures = read_figures(folder / corner / "post.log")
        values = [figures.get(name, math.nan) for name in ("vt", "vt_down", "hysteresis_mv")]
        if math.isnan(values[0]):
            raise MeasureError(f"{folder / corner}: no vt")
        lines.append(f"| {corner} | {values[0]:.3f} | {values[1]:.3f} | {values[2]:.0f} |")
    return rows + "\n\n" + "\n".join(lines)


# production test: (figure, step, reading)
PRODUCTION_READINGS = (
    ("vout_auto", "1. automatic from zero", "vout (V)"),
    ("flag_auto", "1. automatic from zero", "flag"),
    ("vout_cross", "2. force_cross high", "vout (V)"),
    ("vout_boot", "3. force_boot high", "vout (V)"),
    ("vout_cross_less_boot", "2 less 3", "vout (V)"),
    ("vout_auto_again", "4. both pins low again", "vout (V)"),
    ("flag_auto_again", "4. both pins low again", "flag"),
)
PRODUCTION_RUN = re.compile(r"^(?P<corner>\w+?)_vdd_(?P<amplitude>\d+(?:\.\d+)?)(?:_sample_(?P<number>\d+))?$")
GUARD_BAND = 0.02
LIMIT_STEP = 0.01


def production_runs(runs):
    """Every run of the production testbench in the sign-off folders given.

    Returns (corner, amplitude, sample number or None for the nominal part, figures), with the
    figures None for a run that left none, and the runs without figures as (label, reason).
    """
    found = []
    failed = []
    names = [name for name, _, _ in PRODUCTION_READINGS]
    for run in runs:
        folder = Path(run) / "spec" / "production"
        if not folder.is_dir():
            raise MeasureError(f"{folder}: no production runs")
        for path in sorted(folder.iterdir()):
            match = PRODUCTION_RUN.match(path.name)
            if not match:
                continue
            number = int(match["number"]) if match["number"] else None
            try:
                figures = dict(zip(names, need(read_figures(path / "post.log"), names, path)))
            except MeasureError as error:
                figures = None
                failed.append((path.name, str(error)))
            found.append((match["corner"], float(match["amplitude"]), number, figures))
    if not found:
        raise MeasureError(f"no production runs in {', '.join(str(run) for run in runs)}")
    return found, failed


def vout_limit(lowest, highest):
    """Pass window: the spread widened by the guard band, rounded outward to LIMIT_STEP."""
    low = math.floor(round((lowest - GUARD_BAND) / LIMIT_STEP, 6)) * LIMIT_STEP
    high = math.ceil(round((highest + GUARD_BAND) / LIMIT_STEP, 6)) * LIMIT_STEP
    return low, high


def _where(corner, number):
    return f"{corner} {'nominal' if number is None else f'sample {number}'}"


def flag_limit(readings):
    """The state that every run shows, or 'no limit' with the runs that disagree.

    readings: (corner, sample number or None, state) triples.
    """
    high = [(corner, number) for corner, number, state in readings if state]
    low = [(corner, number) for corner, number, state in readings if not state]
    if not low:
        return "high (1)"
    if not high:
        return "low (0)"
    fewer, state = (high, "high") if len(high) <= len(low) else (low, "low")
    shown = ", ".join(_where(*run) for run in fewer[:4]) + (", ..." if len(fewer) > 4 else "")
    return f"no limit: {state} in {len(fewer)} of {len(readings)} runs ({shown})"


def production(runs):
    """runs: the folders of signoff sim of the production testbench, nominal and samples.

    Returns the record's table and the runs without figures, as (label, reason).
    """
    found, failed = production_runs(runs)
    present = {corner for corner, _, _, _ in found}
    corners = [corner for corner in CORNERS if corner in present] + sorted(present - set(CORNERS))
    amplitudes = sorted({amplitude for _, amplitude, _, _ in found})

    lines = [
        "Each step is read over its last 20 coil periods: vout as its mean, the flag as 0 or 1 against half",
        "of vout. Lowest and highest are over the nominal parts and every sample. The proposed limit of a",
        f"vout reading widens that spread by {1000 * GUARD_BAND:g} mV each way, rounded outward to "
        f"{1000 * LIMIT_STEP:g} mV; a flag's is the",
        "state that every run showed.",
        "",
    ]
    for corner in corners:
        for amplitude in amplitudes:
            runs_here = [number for name, level, number, _ in found if name == corner and level == amplitude]
            samples = len([number for number in runs_here if number is not None])
            nominal = "nominal and " if None in runs_here else "no nominal run, "
            lines.append(f"- {corner}, {amplitude:g} V peak: {nominal}{samples} samples")
    lines += ["", "| Amplitude (V peak) | Step | Reading | " + " | ".join(corners)
              + " | Lowest (run) | Highest (run) | Proposed limit |",
              "|---|---|---|" + "---|" * len(corners) + "---|---|---|"]

    for amplitude in amplitudes:
        here = [(corner, number, figures) for corner, level, number, figures in found
                if level == amplitude and figures is not None]
        for name, step, reading in PRODUCTION_READINGS:
            is_flag = reading == "flag"

            def show(value):
                return f"{value:.0f}" if is_flag else f"{value:.3f}"

            nominal = {corner: figures[name] for corner, number, figures in here if number is None}
            cells = [show(nominal[corner]) if corner in nominal else "none" for corner in corners]
            readings = [(corner, number, figures[name]) for corner, number, figures in here]
            if not readings:
                lines.append(f"| {amplitude:g} | {step} | {reading} | " + " | ".join(cells) + " | | | no runs |")
                continue
            lowest = min(readings, key=lambda run: run[2])
            highest = max(readings, key=lambda run: run[2])
            if is_flag:
                limit = flag_limit(readings)
            else:
                low, high = vout_limit(lowest[2], highest[2])
                limit = f"{low:.2f} to {high:.2f} V"
            lines.append(
                f"| {amplitude:g} | {step} | {reading} | " + " | ".join(cells)
                + f" | {show(lowest[2])} ({_where(*lowest[:2])}) | {show(highest[2])} ({_where(*highest[:2])}) "
                f"| {limit} |"
            )

    if failed:
        lines += ["", "Runs without figures, left out of the table:", "",
                  "| Run | Reason |", "|---|---|"]
        lines += [f"| {label} | {reason} |" for label, reason in failed]
    return "\n".join(lines), failed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    failed = []
    try:
        if len(argv) >= 2 and argv[0] == "mismatch" and all("=" in pair for pair in argv[1:]):
            text = mismatch([tuple(pair.split("=", 1)) for pair in argv[1:]])
        elif len(argv) == 2 and argv[0] == "crossings":
            text = crossings(argv[1])
        elif len(argv) >= 2 and argv[0] == "production":
            text, failed = production(argv[1:])
        else:
            print("usage: python3 -m measure.records mismatch CORNER=RUN... | crossings RUN | production RUN...",
                  file=sys.stderr)
            return 2
    except MeasureError as error:
        print(f"measure.records: error: {error}", file=sys.stderr)
        return 1
    # flushed first, so that the error follows the table where both go to one file
    print(text, flush=True)
    if failed:
        print(f"measure.records: error: {len(failed)} production runs left no figures", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
