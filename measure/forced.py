"""The forced-curve record (records/forced.csv) and the transition windows that it leaves."""

import csv
import io
import math
from dataclasses import dataclass
from pathlib import Path

from measure.waveform import MeasureError

RECORD = Path(__file__).resolve().parent.parent / "records" / "forced.csv"
FIGURES = ("pce_cross", "pce_boot", "vout_cross", "vout_boot", "ripple_cross_mv", "ripple_boot_mv")
COLUMNS = ("corner", "amplitude_v") + FIGURES

# amplitudes are written with at most a few decimals, 0.05 V apart
AMPLITUDE_TOLERANCE = 1e-4
LOWEST_AMPLITUDE = 0.7
MARGIN = 5


@dataclass
class Point:
    amplitude: float
    pce_cross: float
    pce_boot: float
    vout_cross: float
    vout_boot: float
    ripple_cross_mv: float = math.nan
    ripple_boot_mv: float = math.nan


# record file

def write_record(path, comment, curves):
    """curves: {corner: [Point, ...]}, written in the order given, after one comment line."""
    stream = io.StringIO()
    stream.write(f"# {comment}\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(COLUMNS)
    for corner, points in curves.items():
        for point in points:
            writer.writerow([corner, f"{point.amplitude:g}"] + [f"{getattr(point, name):.6g}" for name in FIGURES])
    path = Path(path)
    partial = path.with_name(path.name + ".new")
    partial.write_text(stream.getvalue())
    partial.replace(path)


def read_record(path=RECORD):
    """{corner: [Point, ...]} in rising amplitude. Any line that can't be read fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: forced-curve record not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: can't be read ({error})") from None

    numbered = [(number, line) for number, line in enumerate(text.splitlines(), 1)
                if line.strip() and not line.startswith("#")]
    if not numbered:
        raise MeasureError(f"{path}: no header line")
    header = next(csv.reader([numbered[0][1]]))
    if tuple(name.strip() for name in header) != COLUMNS:
        raise MeasureError(f"{path}:{numbered[0][0]}: the header must be {','.join(COLUMNS)}")

    curves = {}
    for number, line in numbered[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header names {len(COLUMNS)}")
        corner = fields[0].strip()
        if not corner:
            raise MeasureError(f"{path}:{number}: no corner")
        values = []
        for name, field in zip(COLUMNS[1:], fields[1:]):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}, {name}: {field.strip()!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}, {name}: {field.strip()}")
            values.append(value)
        points = curves.setdefault(corner, [])
        if any(abs(point.amplitude - values[0]) <= AMPLITUDE_TOLERANCE for point in points):
            raise MeasureError(f"{path}:{number}: a second row for {corner} at {values[0]:g} V peak")
        points.append(Point(*values))
    if not curves:
        raise MeasureError(f"{path}: no rows below the header")
    return {corner: sorted(points, key=lambda point: point.amplitude) for corner, points in curves.items()}


# transition windows

@dataclass
class Windows:
    rising_low: float
    rising_high: float | None
    falling_low: float | None
    falling_high: float | None
    falling_high_late: float | None


def boot_worse(point):
    return point.pce_boot < point.pce_cross - MARGIN


def boot_ahead(point):
    return point.pce_boot - point.pce_cross >= MARGIN


def bounding_amplitudes(points):
    """Highest amplitude where forced boot is MARGIN points worse, and lowest where it is MARGIN better.

    These bound a corner's window, and the automatic mode is held against both forced modes there.
    Either is None where no point qualifies.
    """
    worse = [point.amplitude for point in points if boot_worse(point)]
    ahead = [point.amplitude for point in points if boot_ahead(point)]
    return (max(worse) if worse else None), (min(ahead) if ahead else None)


def boot_vout_where_cross_reaches(points, level):
    """Bootstrapped vout at the lowest amplitude where the cross-coupled vout reaches level, or None."""
    if points[0].vout_cross >= level:
        return points[0].vout_boot
    for low, high in zip(points, points[1:]):
        if low.vout_cross < level <= high.vout_cross:
            share = (level - low.vout_cross) / (high.vout_cross - low.vout_cross)
            return low.vout_boot + share * (high.vout_boot - low.vout_boot)
    return None


def windows(points):
    """Where the rising and falling transitions may lie in vout, from one corner's forced curves.

    points: in rising amplitude, the first at 0.7 V peak, where the flag must be low. The rising
    transition must lie above the cross-coupled vout there and wherever forced boot is more than
    MARGIN points worse, and below the cross-coupled vout at the lowest amplitude where forced
    boot is MARGIN points better (None if it never is). The falling transition must lie above the
    bootstrapped vout wherever forced cross is more than MARGIN points better (None if it never is),
    and below the bootstrapped vout at the amplitude where the cross-coupled vout reaches the
    rising transition. That upper edge is given for the rising transition at the lower edge of
    its window (falling_high) and at the upper edge (falling_high_late), None where the
    cross-coupled vout never reaches it.
    """
    if not points:
        raise MeasureError("no forced-curve points")
    if abs(points[0].amplitude - LOWEST_AMPLITUDE) > AMPLITUDE_TOLERANCE:
        raise MeasureError(f"the curves start at {points[0].amplitude:g} V peak, not at {LOWEST_AMPLITUDE:g}")
    for low, high in zip(points, points[1:]):
        if high.amplitude <= low.amplitude:
            raise MeasureError("the amplitudes must rise")

    worse = [point for point in points if boot_worse(point)]
    ahead = [point for point in points if boot_ahead(point)]
    rising_low = max([points[0].vout_cross] + [point.vout_cross for point in worse])
    rising_high = ahead[0].vout_cross if ahead else None
    falling_low = max(point.vout_boot for point in worse) if worse else None
    falling_high = boot_vout_where_cross_reaches(points, rising_low)
    late = boot_vout_where_cross_reaches(points, rising_high) if rising_high is not None else None
    return Windows(rising_low, rising_high, falling_low, falling_high, late)
