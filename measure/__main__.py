"""Command line: python3 -m measure BENCH [--dir DIR] [--periods N] [--corner C --amplitude A]."""

import argparse
import math
import os
import sys
from pathlib import Path

from measure.benches import BENCHES
from measure.forced import RECORD
from measure.waveform import MeasureError


def run_folder(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder, give --dir or set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: run folder not found")
    return folder


def forced_reference(arguments):
    """Corner and amplitude of the forced-curve row that the auto bench is compared with."""
    corner = arguments.corner or os.environ.get("SIGNOFF_CORNER")
    amplitude = arguments.amplitude or os.environ.get("SIGNOFF_VDD")
    if not corner:
        raise MeasureError("no corner, give --corner or set SIGNOFF_CORNER")
    if not amplitude:
        raise MeasureError("no amplitude, give --amplitude or set SIGNOFF_VDD")
    try:
        level = float(amplitude)
    except ValueError:
        raise MeasureError(f"the amplitude {amplitude!r} is not a number") from None
    if not math.isfinite(level) or level <= 0:
        raise MeasureError(f"the amplitude {amplitude!r} is not a positive number")
    return {"corner": corner, "amplitude": level, "record": Path(arguments.record)}


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    if not math.isfinite(value):
        raise MeasureError(f"{name} came out as {value}")
    return f"{name} = {value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure", description="Print the figures of one testbench from its wrdata files."
    )
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("--dir", help="run folder holding the wrdata files (default: $SIGNOFF_DIR)")
    parser.add_argument(
        "--periods", type=int, default=20, help="whole coil periods in a steady-state window (default: 20)"
    )
    parser.add_argument("--corner", help="auto: corner of the forced-curve row (default: $SIGNOFF_CORNER)")
    parser.add_argument(
        "--amplitude", help="auto: coil amplitude in V peak of the forced-curve row (default: $SIGNOFF_VDD)"
    )
    parser.add_argument("--record", default=str(RECORD), help="auto: the forced-curve record (default: %(default)s)")
    arguments = parser.parse_args(argv)

    # Every figure is formatted before any is printed, so a failure leaves no
    # partial set on stdout.
    try:
        if arguments.periods < 1:
            raise MeasureError(f"--periods must be at least 1, not {arguments.periods}")
        options = forced_reference(arguments) if arguments.bench == "auto" else {}
        figures = BENCHES[arguments.bench](run_folder(arguments.dir), arguments.periods, **options)
        lines = [format_figure(name, value) for name, value in figures.items()]
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
