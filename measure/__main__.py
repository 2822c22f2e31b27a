"""Command line: python3 -m measure BENCH [--dir DIR] [--periods N]."""

import argparse
import math
import os
import sys
from pathlib import Path

from measure.benches import BENCHES
from measure.waveform import MeasureError


def run_folder(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder, give --dir or set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: run folder not found")
    return folder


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
    arguments = parser.parse_args(argv)

    # Every figure is formatted before any is printed, so a failure leaves no
    # partial set on stdout.
    try:
        if arguments.periods < 1:
            raise MeasureError(f"--periods must be at least 1, not {arguments.periods}")
        figures = BENCHES[arguments.bench](run_folder(arguments.dir), arguments.periods)
        lines = [format_figure(name, value) for name, value in figures.items()]
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
