"""Records of the fitted model outside CI: an amplitude sweep in each mode and a slow ramp.

python3 -m model.records [--stamp TEXT] [--failed-runs CORNERS] [--jobs N] CORNER=PARAMETERS_JSON...
"""

import argparse
import csv
import io
import json
import math
import shutil
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure.benches import LOGIC_MINIMUM, POWER_COLUMNS, Power, rectify
from measure.metrics import PERIOD, MovingMean, changes, crossing_time, last_periods, mean, restrict, value_at
from measure.waveform import MeasureError, read_waveform
from model.__main__ import ROOT, RunError, compile_model, simulate, write_deck
from model.fit import FitError, Parameters

BUILD = ROOT / "build" / "records" / "model"
RECORDS = ROOT / "records"
COMMAND = "make model-records"
JOBS = 4

# sweep
AMPLITUDES = tuple(round(0.70 + 0.05 * step, 2) for step in range(23))
MODES = ("auto", "cross", "boot")
SWEEP_PERIODS = 20
START_LEVEL = 0.9  # of the settled vout, where rectify reads the start-up time

# A forced pin starts its 1 ns edge at 1 ps and stays high past the end of the run. pin_driver's
# PWL needs increasing time points, so an edge at zero would draw a warning from ngspice.
PIN_LOW = {"rise": "1", "fall": "2"}
PIN_HIGH = {"rise": "1p", "fall": "1"}

# ramp, 1.8 V peak held, down to 0.7 V peak, held, back up, held
RAMP_HOLD = 10e-6
RAMP_TIME = 200e-6
EXPECTED_CHANGES = 2
TRACE_STEP = 0.5e-6

# flag read with the hysteresis of the sweep testbench
FLAG_HIGH = 0.6
FLAG_LOW = 0.4


class RecordError(Exception):
    """Parameters of a corner that can't be read, or a mode that doesn't exist."""


@dataclass
class Source:
    corner: str
    path: Path
    temperature: float
    parameters: Parameters


def read_parameters(path, corner=None):
    """Temperature and model card of one corner, from the parameters.json of the model testbench."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise RecordError(f"{path}: file not found") from None
    except OSError as error:
        raise RecordError(f"{path}: can't be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict):
        raise RecordError(f"{path}: holds no object")

    missing = [key for key in ("corner", "temperature", "parameters") if key not in record]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    card = record["parameters"]
    if not isinstance(card, dict):
        raise RecordError(f"{path}: parameters is not an object")
    try:
        parameters = Parameters.from_card(card)
        temperature = float(record["temperature"])
    except FitError as error:
        raise RecordError(f"{path}: {error}") from None
    except (TypeError, ValueError):
        raise RecordError(f"{path}: temperature is not a number ({record['temperature']!r})") from None
    for name, value in parameters.card().items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RecordError(f"{path}: parameter {name} is not a number ({value!r})")

    if corner is not None and record["corner"] != corner:
        raise RecordError(f"{path}: holds corner {record['corner']!r}, not {corner}")
    return Source(record["corner"], path, temperature, parameters)


# decks

def corner_values(source):
    folder = BUILD / source.corner
    return {
        "ROOT": str(ROOT),
        "OSDI": str(BUILD / "nourish_bridge.osdi"),
        "PARAMETERS": str(folder / "parameters.spice"),
        "TEMPERATURE": f"{source.temperature:g}",
    }


def pin_levels(mode):
    cross = PIN_HIGH if mode == "cross" else PIN_LOW
    boot = PIN_HIGH if mode == "boot" else PIN_LOW
    return {
        "CROSS_RISE": cross["rise"], "CROSS_FALL": cross["fall"],
        "BOOT_RISE": boot["rise"], "BOOT_FALL": boot["fall"],
    }


def sweep_values(values, mode, amplitude):
    if mode not in MODES:
        raise RecordError(f"no mode {mode!r}, only {', '.join(MODES)}")
    return {**values, **pin_levels(mode), "AMPLITUDE": f"{amplitude:.2f}"}


def write_sweep_deck(folder, values, mode, amplitude):
    return write_deck("sweep_point", Path(folder), sweep_values(values, mode, amplitude))


def ramp_values(values):
    return {**values, "HOLD": f"{RAMP_HOLD * 1e6:g}u", "RAMP": f"{RAMP_TIME * 1e6:g}u",
            "STOP": f"{(3 * RAMP_HOLD + 2 * RAMP_TIME) * 1e6:g}u"}


# flag

def flag_changes(vout, flag):
    """State changes of the flag as (index, rising), high above 0.6 of vout and low below 0.4 of
    it, holding its state in between and while vout is under the logic minimum. Starts low."""
    running = vout >= LOGIC_MINIMUM
    return changes(running & (flag > FLAG_HIGH * vout), running & (flag < FLAG_LOW * vout))


def flag_states(vout, flag):
    state = np.zeros(len(vout), dtype=bool)
    for index, rising in flag_changes(vout, flag):
        state[index:] = rising
    return state


@dataclass
class Change:
    time: float
    rising: bool
    amplitude: float
    vout: float


def find_changes(time, amplitude, vout, flag, start=0.0):
    """Where the flag changes after start, with the amplitude there and the mean vout over the
    period before it (the first period, for a change inside it)."""
    moving = MovingMean(time, vout)
    found = []
    for index, rising in flag_changes(vout, flag):
        level = FLAG_HIGH if rising else FLAG_LOW
        when = crossing_time(time, flag - level * vout, index)
        if when < start:
            continue
        mean_vout = float(moving(max(when, time[0] + PERIOD))[0])
        found.append(Change(when, rising, float(value_at(time, amplitude, when)), mean_vout))
    return found


def flag_level(time, vout, flag, start, stop):
    _, supply = restrict(time, vout, start, stop)
    _, level = restrict(time, flag, start, stop)
    if (level > FLAG_HIGH * supply).all():
        return "high"
    if (level < FLAG_LOW * supply).all():
        return "low"
    return "between"


# runs

@dataclass
class Point:
    corner: str
    mode: str
    amplitude: float
    figures: dict = field(default_factory=dict)
    failure: str = ""
    note: str = ""


@dataclass
class Ramp:
    corner: str
    changes: list = field(default_factory=list)
    start_high: bool = False
    trace: list = field(default_factory=list)
    seconds: float = 0.0
    failure: str = ""


def trough_figures(wave, error):
    """PCE, VCE and vout over the last periods as rectify measures them, for a run that rectify
    refused only because it ends in a ripple trough below its start-up level. Any other refusal
    is raised again."""
    time, vout = wave.time, wave["vout"]
    window = last_periods(time[0], time[-1], SWEEP_PERIODS)
    output = mean(time, vout, *window)
    amplitude = mean(time, wave["amplitude"], *window)
    if not (output > 0 and amplitude > 0 and vout[-1] < START_LEVEL * output):
        raise error
    return {"pce": Power(wave).pce(*window), "vce": 100 * output / amplitude, "vout": output}


def run_point(point, values):
    run = BUILD / point.corner / f"{point.mode}_{point.amplitude:.2f}"
    try:
        folder = simulate("sweep_point", {**sweep_values(values, point.mode, point.amplitude), "RUN": str(run)})
        wave = read_waveform(folder / "rectify.dat", POWER_COLUMNS + ("flag",))

        # Forced cross at high amplitude leaves a ripple deeper than 10 % of vout, so a run can end
        # below the start-up level and rectify refuses it. The record needs no start-up time, so
        # such a point is measured over the same window without it, and listed.
        try:
            figures = rectify(folder, SWEEP_PERIODS)
        except MeasureError as error:
            figures = trough_figures(wave, error)
            point.note = str(error)

        window = last_periods(wave.time[0], wave.time[-1], SWEEP_PERIODS)
        figures["flag"] = flag_level(wave.time, wave["vout"], wave["flag"], *window)
        point.figures = figures
    except (RunError, MeasureError) as error:
        point.failure = str(error)
    return point


def measure_ramp(ramp, folder):
    wave = read_waveform(folder / "ramp.dat", ("amplitude", "vout", "flag"))
    time, amplitude, vout, flag = wave.time, wave["amplitude"], wave["vout"], wave["flag"]
    start = RAMP_HOLD
    if time[-1] < 3 * RAMP_HOLD + 2 * RAMP_TIME - TRACE_STEP:
        raise MeasureError(f"{folder / 'ramp.dat'}: the record ends at {time[-1] * 1e6:.4g} us")

    state = flag_states(vout, flag)
    ramp.start_high = bool(state[np.searchsorted(time, start, side="right") - 1])
    ramp.changes = find_changes(time, amplitude, vout, flag, start)

    # decimated trace, from the first whole period
    samples = np.arange(TRACE_STEP, time[-1], TRACE_STEP)
    moving = MovingMean(time, vout)
    indices = np.searchsorted(time, samples, side="right") - 1
    ramp.trace = list(zip(samples, value_at(time, amplitude, samples), moving(samples), state[indices].astype(int)))


def run_ramp(ramp, values):
    run = BUILD / ramp.corner
    began = clock.monotonic()
    try:
        folder = simulate("ramp", {**ramp_values(values), "RUN": str(run)})
        ramp.seconds = clock.monotonic() - began
        measure_ramp(ramp, folder)
    except (RunError, MeasureError) as error:
        ramp.failure = str(error)
    if not ramp.failure and len(ramp.changes) != EXPECTED_CHANGES:
        ramp.failure = f"the flag changes {len(ramp.changes)} times, where {EXPECTED_CHANGES} are expected"
    return ramp


# records

def fixed(value, digits):
    return f"{value:.{digits}f}"


def header(title, stamp, sources, failures, failed_parameters=()):
    lines = [
        f"# {title}",
        "",
        f"Generated by `{COMMAND}` (python3 -m model.records) from the model's parameters of "
        "`signoff sim signoff/rectifier.toml model --at vdd=1.8` at each corner"
        + (f", {stamp}." if stamp else "."),
        "Every figure here comes from the Verilog-A model (model/nourish_bridge.va) in plain ngspice, "
        "none from the transistors.",
        "",
        "| Corner | Temperature (C) | Parameters |",
        "|---|---|---|",
    ]
    for corner, source in sources.items():
        if isinstance(source, Source):
            lines.append(f"| {corner} | {source.temperature:g} | {relative(source.path)} |")
        else:
            lines.append(f"| {corner} | | not read: {cell(source)} |")
    lines.append("")
    if failed_parameters:
        lines.append(f"The model testbench failed at {', '.join(failed_parameters)} (logs in build/records). "
                     "A corner whose parameters.json was still written uses it.")
    lines.append(f"Runs: {f'{failures} failed, listed at the end' if failures else 'all finished'}.")
    lines.append("")
    return lines


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def sweep_csv(points):
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(("corner", "mode", "amplitude_v", "pce_pct", "vce_pct", "vout_v", "flag"))
    for point in points:
        if point.failure:
            writer.writerow((point.corner, point.mode, fixed(point.amplitude, 2), "", "", "", "failed"))
            continue
        figures = point.figures
        writer.writerow((point.corner, point.mode, fixed(point.amplitude, 2), fixed(figures["pce"], 2),
                         fixed(figures["vce"], 2), fixed(figures["vout"], 4), figures["flag"]))
    return text.getvalue()


def sweep_table(points, corners, figure, digits):
    found = {(point.corner, point.mode, point.amplitude): point for point in points}
    columns = [(corner, mode) for corner in corners for mode in MODES]
    lines = [
        "| Amplitude (V peak) | " + " | ".join(f"{corner} {mode}" for corner, mode in columns) + " |",
        "|---" * (len(columns) + 1) + "|",
    ]
    for amplitude in AMPLITUDES:
        cells = []
        for corner, mode in columns:
            point = found.get((corner, mode, amplitude))
            cells.append("failed" if point is None or point.failure else fixed(point.figures[figure], digits))
        lines.append(f"| {amplitude:.2f} | " + " | ".join(cells) + " |")
    return lines


def sweep_markdown(points, corners, sources, stamp, failed_parameters=()):
    failed = [point for point in points if point.failure]
    lines = header("Model sweep", stamp, sources, len(failed), failed_parameters)
    lines += [
        "Each point is a run of its own, 10 us from zero at a 0.2 ns step with the coil of the rectify "
        "testbench (25 ohm a leg, 1 kohm and 400 pF, test pins through 1 kohm, flag 20 fF), measured "
        f"over its last {SWEEP_PERIODS} periods. In a forced mode the pin is driven high in the first "
        "nanosecond. The same figures are in records/model_sweep.csv, with vout and the flag.",
        "",
        "## PCE (%)",
        "",
        *sweep_table(points, corners, "pce", 1),
        "",
        "## VCE (%)",
        "",
        *sweep_table(points, corners, "vce", 1),
        "",
    ]
    noted = [point for point in points if point.note]
    if noted:
        lines += [
            "## Points without a start-up time",
            "",
            "In forced cross at high amplitude the troughs of vout reach more than 10 % below its mean. These "
            "runs end in such a trough, under the 90 % level of the start-up time, so rectify refuses them. "
            "The record needs no start-up time, and their PCE, VCE and vout come from the same last periods.",
            "",
            "| Corner | Mode | Amplitude (V peak) |",
            "|---|---|---|",
        ]
        grouped = {}
        for point in noted:
            grouped.setdefault((point.corner, point.mode), []).append(point.amplitude)
        lines += [f"| {corner} | {mode} | {spans(amplitudes)} |" for (corner, mode), amplitudes in grouped.items()]
        lines.append("")
    if failed:
        lines += ["## Failures", "", "| Corner | Runs | Reason |", "|---|---|---|"]
        lines += failure_rows(failed)
        lines.append("")
    return "\n".join(lines)


def spans(amplitudes):
    """Amplitudes of the sweep as runs of neighbouring steps, such as 0.70, 1.20 to 1.80."""
    steps = sorted(AMPLITUDES.index(amplitude) for amplitude in amplitudes)
    runs = []
    for step in steps:
        if runs and step == runs[-1][1] + 1:
            runs[-1][1] = step
        else:
            runs.append([step, step])
    texts = [f"{AMPLITUDES[first]:.2f}" + (f" to {AMPLITUDES[last]:.2f}" if last > first else "")
             for first, last in runs]
    return ", ".join(texts)


def failure_rows(failed):
    """One row for each corner and reason, since a corner that can't run fails every point alike."""
    grouped = {}
    for point in failed:
        grouped.setdefault((point.corner, point.failure), []).append(point)
    rows = []
    for (corner, reason), group in grouped.items():
        if len(group) == len(MODES) * len(AMPLITUDES):
            runs = "every run"
        else:
            runs = ", ".join(f"{point.mode} {point.amplitude:.2f}" for point in group)
        rows.append(f"| {corner} | {runs} | {cell(reason)} |")
    return rows


def cell(text):
    return " ".join(str(text).split()).replace("|", "/")


def ramp_csv(ramps):
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(("corner", "time_us", "amplitude_v", "vout_mean_v", "flag"))
    for ramp in ramps:
        for when, amplitude, vout, state in ramp.trace:
            writer.writerow((ramp.corner, fixed(1e6 * when, 2), fixed(amplitude, 4), fixed(vout, 4), state))
    return text.getvalue()


def ramp_markdown(ramps, sources, stamp, failed_parameters=()):
    failed = [ramp for ramp in ramps if ramp.failure]
    lines = header("Model on a slow amplitude ramp", stamp, sources, len(failed), failed_parameters)
    lines += [
        f"The coil starts at 1.8 V peak, which is held for {RAMP_HOLD * 1e6:g} us, then ramps down to 0.7 V peak "
        f"over {RAMP_TIME * 1e6:g} us, is held for {RAMP_HOLD * 1e6:g} us and ramps back up over "
        f"{RAMP_TIME * 1e6:g} us to a last hold of {RAMP_HOLD * 1e6:g} us, in automatic mode. "
        "The flag is read as in the sweep testbench: high above 0.6 of vout, low below 0.4 of it. "
        "The changes are counted after the first hold, so the rise at start-up is left out, and "
        f"{EXPECTED_CHANGES} are expected. Each change gives the amplitude where it happens and the "
        "mean vout over the period before it. The fitted transitions of the detector are listed for "
        "comparison.",
        "",
        "| Corner | Flag after the first hold | Changes | Fitted V_T rising (V) | Fitted V_T falling (V) |",
        "|---|---|---|---|---|",
    ]
    for ramp in ramps:
        source = sources.get(ramp.corner)
        fitted = ("", "")
        if isinstance(source, Source):
            control = source.parameters.control
            fitted = (fixed(control.vt_up, 3), fixed(control.vt_down, 3))
        if ramp.trace:
            start, count = ("high" if ramp.start_high else "low"), str(len(ramp.changes))
        else:
            start, count = "failed", "failed"
        lines.append(f"| {ramp.corner} | {start} | {count} | {fitted[0]} | {fitted[1]} |")

    lines += ["", "| Corner | Change | Time (us) | Amplitude (V peak) | Mean vout (V) |", "|---|---|---|---|---|"]
    for ramp in ramps:
        for change in ramp.changes:
            lines.append(f"| {ramp.corner} | {'rises' if change.rising else 'falls'} | {1e6 * change.time:.2f} "
                         f"| {change.amplitude:.3f} | {change.vout:.3f} |")
    lines += ["", f"The trace in records/model_ramp.csv gives the amplitude, the mean vout over one period "
              f"and the flag (1 high, 0 low) every {TRACE_STEP * 1e6:g} us at each corner.", ""]
    if failed:
        lines += ["## Failures", "", "| Corner | Reason |", "|---|---|"]
        lines += [f"| {ramp.corner} | {cell(ramp.failure)} |" for ramp in failed]
        lines.append("")
    return "\n".join(lines)


def write_record(name, text):
    path = RECORDS / name
    partial = path.with_name(path.name + ".new")
    partial.write_text(text)
    partial.replace(path)


# main

def parse_sources(pairs):
    sources = {}
    for pair in pairs:
        corner, equals, path = pair.partition("=")
        if not equals or not corner or not path:
            raise RecordError(f"{pair!r} is not CORNER=PARAMETERS_JSON")
        if corner in sources:
            raise RecordError(f"corner {corner} is given twice")
        try:
            sources[corner] = read_parameters(path, corner)
        except RecordError as error:
            sources[corner] = str(error)
    return sources


def prepare(sources):
    """Compile the model and write each corner's model card. Returns the reason for every corner
    that can't run."""
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    try:
        compile_model({"RUN": str(BUILD)})
    except RunError as error:
        return {corner: str(error) for corner in sources}

    blocked = {}
    for corner, source in sources.items():
        if not isinstance(source, Source):
            blocked[corner] = source
            continue
        folder = BUILD / corner
        folder.mkdir(parents=True)
        (folder / "parameters.spice").write_text(source.parameters.model_line())
    return blocked


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records", description=__doc__.splitlines()[0])
    parser.add_argument("sources", nargs="+", metavar="CORNER=PARAMETERS_JSON")
    parser.add_argument("--stamp", default="", help="date and commit for the first lines of each record")
    parser.add_argument("--failed-runs", default="", metavar="CORNERS",
                        help="corners whose model testbench failed, with spaces between them")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once, at most {JOBS}")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= JOBS:
        parser.error(f"--jobs must be 1 to {JOBS}")
    try:
        sources = parse_sources(arguments.sources)
    except RecordError as error:
        parser.error(str(error))

    began = clock.monotonic()
    blocked = prepare(sources)
    corners = list(sources)
    points = [Point(corner, mode, amplitude) for corner in corners for mode in MODES for amplitude in AMPLITUDES]
    ramps = [Ramp(corner) for corner in corners]

    # ramps first, since they are the longest runs
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        pending = []
        for job, runner in [(ramp, run_ramp) for ramp in ramps] + [(point, run_point) for point in points]:
            if job.corner in blocked:
                job.failure = blocked[job.corner]
            else:
                pending.append(pool.submit(runner, job, corner_values(sources[job.corner])))
        for future in pending:
            future.result()

    write_record("model_sweep.csv", sweep_csv(points))
    failed_parameters = arguments.failed_runs.split()
    write_record("model_sweep.md", sweep_markdown(points, corners, sources, arguments.stamp, failed_parameters))
    write_record("model_ramp.csv", ramp_csv(ramps))
    write_record("model_ramp.md", ramp_markdown(ramps, sources, arguments.stamp, failed_parameters))

    failures = [job for job in ramps + points if job.failure]
    for ramp in ramps:
        if ramp.seconds:
            print(f"model records: ramp at {ramp.corner} simulated in {ramp.seconds:.0f} s", file=sys.stderr)
    print(f"model records: {len(points)} sweep runs and {len(ramps)} ramp runs in "
          f"{clock.monotonic() - began:.0f} s, {len(failures)} failed", file=sys.stderr)
    for corner, reason in blocked.items():
        print(f"model records: nothing run at {corner}: {reason}", file=sys.stderr)
    for job in failures:
        if job.corner in blocked:
            continue
        what = f"{job.mode} {job.amplitude:.2f} V" if isinstance(job, Point) else "ramp"
        print(f"model records: {job.corner} {what}: {job.failure}", file=sys.stderr)
    for corner in failed_parameters:
        print(f"model records: the model testbench failed at {corner}", file=sys.stderr)
    return 1 if failures or failed_parameters else 0


if __name__ == "__main__":
    sys.exit(main())
