"""Tables of the records kept outside CI, from the folders that signoff leaves.

python3 -m measure.records mismatch CORNER=RUN...   sigma and worst sample of the detector
python3 -m measure.records crossings RUN            rows and transitions at the crossing corners
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from measure.crossing import read_figures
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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) >= 2 and argv[0] == "mismatch" and all("=" in pair for pair in argv[1:]):
            text = mismatch([tuple(pair.split("=", 1)) for pair in argv[1:]])
        elif len(argv) == 2 and argv[0] == "crossings":
            text = crossings(argv[1])
        else:
            print("usage: python3 -m measure.records mismatch CORNER=RUN... | crossings RUN", file=sys.stderr)
            return 2
    except MeasureError as error:
        print(f"measure.records: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
