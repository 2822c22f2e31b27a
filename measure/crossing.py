"""Crossing of the forced-mode PCE curves, from the figures of a sign-off run.

python3 -m measure.crossing RUN prints the README's tables, where RUN is the folder that
`signoff run signoff/rectifier.toml` leaves (build/signoff/rectifier).
"""

import re
import sys
from pathlib import Path

from measure.waveform import MeasureError

CORNERS = ("tt", "ss_cold", "ff_hot")
AMPLITUDES = ("0.7", "0.9", "1.1", "1.3", "1.5", "1.8")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: figures not found")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: not a figure line: {line!r}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {match.group(2)!r}") from None
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{where}: no {', '.join(missing)}")
    return [figures[name] for name in names]


def forced_crossing(points):
    """First amplitude where forced boot overtakes forced cross, by linear interpolation.

    points: (amplitude, pce_cross, pce_boot, vout_cross, vout_boot), in rising amplitude.
    Returns (amplitude, pce, vout_cross, vout_boot) at the crossing.
    """
    for low, high in zip(points, points[1:]):
        if high[0] <= low[0]:
            raise MeasureError("amplitudes must rise")
        lead_low = low[1] - low[2]
        lead_high = high[1] - high[2]
        if lead_low > 0 >= lead_high:
            share = lead_low / (lead_low - lead_high)
            return tuple(a + share * (b - a) for a, b in zip((low[0], low[1], low[3], low[4]),
                                                             (high[0], high[1], high[3], high[4])))
    raise MeasureError("forced boot never overtakes forced cross between the amplitudes given")


AUTO_MARGIN = 5


def windows(points, rising):
    """The windows that the rows leave for the rising and the falling transition, in vout.

    points: (amplitude, pce_cross, pce_boot, vout_cross, vout_boot), in rising amplitude, the
    first at 0.7 V peak, where the flag must be low. The rising transition must lie above the
    cross-coupled vout wherever forced boot is more than AUTO_MARGIN points worse, and below it
    wherever forced cross is. The falling one must lie above the bootstrapped vout wherever boot
    is more than AUTO_MARGIN points worse, and below the bootstrapped vout at the amplitude where
    the rising transition is reached.
    """
    for low, high in zip(points, points[1:]):
        if high[0] <= low[0] or high[3] <= low[3]:
            raise MeasureError("amplitudes and the cross-coupled vout must rise")
    boot_worse = [point for point in points if point[2] < point[1] - AUTO_MARGIN]
    cross_worse = [point for point in points if point[1] < point[2] - AUTO_MARGIN]
    rising_low = max([points[0][3]] + [point[3] for point in boot_worse])
    rising_high = min([point[3] for point in cross_worse], default=float("inf"))
    falling_low = max([points[0][4]] + [point[4] for point in boot_worse])

    for low, high in zip(points, points[1:]):
        if low[3] <= rising <= high[3]:
            share = (rising - low[3]) / (high[3] - low[3])
            falling_high = low[4] + share * (high[4] - low[4])
            break
    else:
        raise MeasureError(f"the rising transition {rising:.3g} V is outside the cross-coupled vout")
    return (rising_low, rising_high), (falling_low, falling_high)


def tables(run):
    run = Path(run)
    curves = {}
    for corner in CORNERS:
        for amplitude in AMPLITUDES:
            path = run / "spec" / "modes" / f"{corner}_vdd_{amplitude}" / "post.log"
            curves[corner, amplitude] = need(
                read_figures(path), ("pce_cross", "pce_boot", "pce_auto", "vout_cross", "vout_boot"), path
            )

    lines = ["| Amplitude (V peak) | " + " | ".join(
        f"{corner} cross | {corner} boot | {corner} auto" for corner in CORNERS) + " |"]
    lines.append("|---" * (1 + 3 * len(CORNERS)) + "|")
    for amplitude in AMPLITUDES:
        cells = [amplitude]
        for corner in CORNERS:
            cross, boot, auto = curves[corner, amplitude][:3]
            cells += [f"{cross:.1f}", f"{boot:.1f}", f"{auto:.1f}"]
        lines.append("| " + " | ".join(cells) + " |")

    lines += ["", "| Corner | Crossing (V peak) | PCE there (%) | V_T rising (V) | Window (V) "
              "| V_T falling (V) | Window (V) |", "|---" * 7 + "|"]
    for corner in CORNERS:
        points = [(float(amplitude), *(curves[corner, amplitude][index] for index in (0, 1, 3, 4)))
                  for amplitude in AMPLITUDES]
        amplitude, pce, _, _ = forced_crossing(points)
        path = run / "spec" / "sweep" / corner / "post.log"
        rising, falling = need(read_figures(path), ("vt_up", "vt_down"), path)
        (rising_low, rising_high), (falling_low, falling_high) = windows(points, rising)
        lines.append(f"| {corner} | {amplitude:.2f} | {pce:.0f} | {rising:.3f} | {rising_low:.3f} to {rising_high:.3f} "
                     f"| {falling:.3f} | {falling_low:.3f} to {falling_high:.3f} |")
    return "\n".join(lines)


def table_main(prog, build, argv=None):
    """Command line of a table printer: one argument, the folder of a sign-off run."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(f"usage: python3 -m {prog} RUN", file=sys.stderr)
        return 2
    try:
        text = build(argv[0])
    except MeasureError as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


def main(argv=None):
    return table_main("measure.crossing", tables, argv)


if __name__ == "__main__":
    sys.exit(main())
