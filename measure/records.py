"""Tables of the records kept outside CI, from the folders that signoff leaves.

python3 -m measure.records mismatch CORNER=RUN...   sigma and worst sample of the detector
python3 -m measure.records crossings RUN            rows and transitions at the crossing corners
python3 -m measure.records production RUN...        readings of the production test and their limits
python3 -m measure.records forced RUN [options]     forced-mode curves and transition windows, and records/forced.csv
"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from measure import benches
from measure.crossing import CORNERS, need, read_figures
from measure.forced import AMPLITUDE_TOLERANCE, MARGIN, RECORD, Point, windows, write_record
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


AMPLITUDE_RUN = re.compile(r"^(?P<corner>\w+?)_vdd_(?P<amplitude>\d+(?:\.\d+)?)$")
MODES_FIGURES = ("pce_cross", "pce_boot", "pce_auto", "auto_vs_best", "flag_edges")


def modes_table(folder):
    """Both forced modes and the automatic one at every corner and amplitude of the modes runs."""
    runs = []
    for path in folder.iterdir():
        match = AMPLITUDE_RUN.match(path.name)
        if match:
            runs.append((match["corner"], float(match["amplitude"]), path))
    if not runs:
        raise MeasureError(f"{folder}: no modes runs")
    lines = ["| Corner | Amplitude (V peak) | Forced cross (%) | Forced boot (%) | Automatic (%) "
             "| Automatic less best (points) | Flag edges |", "|---|---|---|---|---|---|---|"]
    for corner, amplitude, path in sorted(runs):
        try:
            cross, boot, auto, versus, edges = need(read_figures(path / "post.log"), MODES_FIGURES, path)
        except MeasureError as error:
            lines.append(f"| {corner} | {amplitude:g} | no figures: {error} | | | | |")
            continue
        lines.append(f"| {corner} | {amplitude:g} | {cross:.1f} | {boot:.1f} | {auto:.1f} | {versus:.1f} | {edges:.0f} |")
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
    text = rows + "\n\n" + "\n".join(lines)

    modes = run / "spec" / "modes"
    if modes.is_dir():
        text += "\n\n" + modes_table(modes)
    return text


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


# forced-mode curves
FORCED_CONFIG = RECORD.parent / "forced.toml"


def config_corners(path=FORCED_CONFIG):
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: can't be read ({error})") from None
    names = [corner.get("name") for corner in config.get("corner", [])]
    if not names or not all(names):
        raise MeasureError(f"{path}: no named corners")
    return names


def forced_curves(run, corners, amplitudes=None):
    """Figures of every run of the forced testbench, measured from its forced.dat.

    Returns ({corner: [Point, ...]} from the runs that gave figures, and {corner: [reason, ...]}
    for every corner with a run that failed or is missing. amplitudes are those that every corner
    must have (default: every amplitude found at any corner).
    """
    folder = Path(run) / "spec" / "forced"
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no forced runs")
    found = {corner: {} for corner in corners}
    for path in sorted(folder.iterdir()):
        match = AMPLITUDE_RUN.match(path.name)
        if not match or match["corner"] not in found:
            continue
        try:
            figures = benches.forced(path)
            result = Point(float(match["amplitude"]), **figures)
        except MeasureError as error:
            result = f"{path.name}: {error}"
        found[match["corner"]][float(match["amplitude"])] = result

    wanted = sorted({amplitude for runs in found.values() for amplitude in runs} if amplitudes is None else amplitudes)
    curves, failed = {}, {}
    for corner, runs in found.items():
        reasons = [result for result in runs.values() if isinstance(result, str)]
        for amplitude in wanted:
            if not any(abs(amplitude - level) <= AMPLITUDE_TOLERANCE for level in runs):
                reasons.append(f"no run at {amplitude:g} V peak")
        if not runs:
            reasons = ["no runs"]
        points = sorted((result for result in runs.values() if isinstance(result, Point)),
                        key=lambda point: point.amplitude)
        curves[corner] = points
        if reasons:
            failed[corner] = reasons
    return curves, failed


def _edge(value):
    return "none" if value is None else f"{value:.3f}"


def _window(low, high):
    if low is None and high is None:
        return "anywhere"
    if high is None:
        return f"above {low:.3f}"
    if low is None:
        return f"below {high:.3f}"
    if abs(high - low) < 5e-4:
        return f"{low:.3f} to {high:.3f} (no width)"
    return f"{low:.3f} to {high:.3f}" + (" (empty)" if high < low else "")


def forced_record(curves, failed, periods=20):
    """The Markdown record: the transition windows of every corner, then each corner's curves."""
    lines = [
        f"Every figure is a mean over the last {periods} coil periods of its segment, forced cross-coupled from",
        "zero, then forced bootstrapped. The rising transition must lie above the cross-coupled vout at",
        f"0.7 V peak and wherever forced boot is more than {MARGIN} points worse, and below the cross-coupled",
        f"vout at the lowest amplitude where forced boot is {MARGIN} points better. The falling transition",
        f"must lie above the bootstrapped vout wherever forced cross is more than {MARGIN} points better, and",
        "below the bootstrapped vout at the amplitude where the cross-coupled vout reaches the rising",
        "transition. That upper edge is given for a rising transition at the lower edge of its window, the",
        "earliest that it can be reached, and in the last column for one at the upper edge. Where the curves",
        "rise with amplitude, the same amplitudes bound both edges of the falling window for a rising",
        "transition at the lower edge of its window, so it has no width there and opens as the rising",
        "transition is placed higher.",
        "",
        "| Corner | Rising transition (V) | Falling transition (V) | Falling upper edge, rising at its upper edge (V) |",
        "|---|---|---|---|",
    ]
    for corner, points in curves.items():
        if corner in failed:
            lines.append(f"| {corner} | failed | failed | failed |")
            continue
        edges = windows(points)
        lines.append(
            f"| {corner} | {_window(edges.rising_low, edges.rising_high)} "
            f"| {_window(edges.falling_low, edges.falling_high)} | {_edge(edges.falling_high_late)} |"
        )

    if failed:
        lines += ["", "Corners without a whole curve, left out of the windows:", "",
                  "| Corner | Reason |", "|---|---|"]
        lines += [f"| {corner} | {reason} |" for corner, reasons in failed.items() for reason in reasons]

    for corner, points in curves.items():
        lines += ["", f"## {corner}", ""]
        if not points:
            lines.append("No run gave figures.")
            continue
        lines += ["| Amplitude (V peak) | PCE cross (%) | PCE boot (%) | Boot less cross (points) "
                  "| vout cross (V) | vout boot (V) |", "|---|---|---|---|---|---|"]
        lines += [
            f"| {point.amplitude:.2f} | {point.pce_cross:.1f} | {point.pce_boot:.1f} "
            f"| {point.pce_boot - point.pce_cross:.1f} | {point.vout_cross:.3f} | {point.vout_boot:.3f} |"
            for point in points
        ]
    return "\n".join(lines)


def forced_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.records forced")
    parser.add_argument("run", help="the --out folder of signoff sim of the forced testbench")
    parser.add_argument("--corners", help=f"corners that must be there (default: those of {FORCED_CONFIG.name})")
    parser.add_argument("--amplitudes", help="amplitudes in V peak that every corner must have (default: all found)")
    parser.add_argument("--csv", default=str(RECORD), help="where to write the CSV (default: %(default)s)")
    parser.add_argument("--stamp", default="", help="date and commit, for the CSV's comment line")
    arguments = parser.parse_args(argv)

    corners = arguments.corners.split(",") if arguments.corners else config_corners()
    amplitudes = None
    if arguments.amplitudes:
        try:
            amplitudes = [float(value) for value in arguments.amplitudes.split(",")]
        except ValueError:
            raise MeasureError(f"--amplitudes {arguments.amplitudes!r}: not a list of numbers") from None
    curves, failed = forced_curves(arguments.run, corners, amplitudes)

    comment = f"written by python3 -m measure.records forced from {arguments.run}"
    write_record(arguments.csv, comment + (f", {arguments.stamp}" if arguments.stamp else ""), curves)
    return forced_record(curves, failed), failed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    failed = []
    try:
        if len(argv) >= 2 and argv[0] == "forced":
            text, failed = forced_main(argv[1:])
        elif len(argv) >= 2 and argv[0] == "mismatch" and all("=" in pair for pair in argv[1:]):
            text = mismatch([tuple(pair.split("=", 1)) for pair in argv[1:]])
        elif len(argv) == 2 and argv[0] == "crossings":
            text = crossings(argv[1])
        elif len(argv) >= 2 and argv[0] == "production":
            text, failed = production(argv[1:])
        else:
            print("usage: python3 -m measure.records mismatch CORNER=RUN... | crossings RUN | production RUN... "
                  "| forced RUN [options]", file=sys.stderr)
            return 2
    except MeasureError as error:
        print(f"measure.records: error: {error}", file=sys.stderr)
        return 1
    # flushed first, so that the error follows the table where both go to one file
    print(text, flush=True)
    if failed:
        what = "corners have no whole forced curve" if argv[0] == "forced" else "production runs left no figures"
        print(f"measure.records: error: {len(failed)} {what}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
