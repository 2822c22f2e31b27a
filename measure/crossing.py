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

    lines += ["", "| Corner | Crossing (V peak) | PCE there (%) | vout, cross (V) | vout, boot (V) "
              "| V_T rising (V) | V_T falling (V) | V_T less crossing (V) |", "|---" * 8 + "|"]
    for corner in CORNERS:
        points = [(float(amplitude), *(curves[corner, amplitude][index] for index in (0, 1, 3, 4)))
                  for amplitude in AMPLITUDES]
        amplitude, pce, vout_cross, vout_boot = forced_crossing(points)
        path = run / "spec" / "sweep" / corner / "post.log"
        rising, falling = need(read_figures(path), ("vt_up", "vt_down"), path)
        lines.append(f"| {corner} | {amplitude:.2f} | {pce:.0f} | {vout_cross:.2f} | {vout_boot:.2f} "
                     f"| {rising:.2f} | {falling:.2f} | {rising - vout_cross:+.2f} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m measure.crossing RUN", file=sys.stderr)
        return 2
    try:
        text = tables(argv[0])
    except MeasureError as error:
        print(f"measure.crossing: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
