"""One function a testbench, each returning its figures by name."""

import sys
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.metrics import (
    PERIOD,
    MovingMean,
    changes,
    charges,
    check_span,
    crossing_time,
    last_periods,
    mean,
    restrict,
    settled_reach,
    value_at,
)
from measure.forced import FIGURES as FORCED_FIGURES
from measure.waveform import MeasureError, WaveformError, read_waveform

# segments of the modes testbench
PIN_THRESHOLD = 0.9
AMPLITUDE_TOLERANCE = 1e-3
SETTLE_AMPLITUDE = 1.8
DROOP_SPAN = 3e-6
DROOP_BEFORE_PERIODS = 10

# flag logic
LOGIC_MINIMUM = 0.3
FLAG_SPAN = 2e-6

POWER_COLUMNS = ("rf_p", "rf_n", "i_p", "i_n", "vout", "i_out", "amplitude")
MODES_COLUMNS = POWER_COLUMNS + ("gate", "flag", "force_cross", "force_boot")


@contextmanager
def _blame(path):
    try:
        yield
    except WaveformError:
        raise
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


class Power:
    def __init__(self, wave):
        self.time = wave.time
        self.load = wave["vout"] * wave["i_out"]
        self.input = wave["rf_p"] * wave["i_p"] + wave["rf_n"] * wave["i_n"]

    def pce(self, start, stop, what="window"):
        entering = mean(self.time, self.input, start, stop, what)
        if entering <= 0:
            raise MeasureError(f"the input power over the {what} is not positive ({entering:.4g} W)")
        return 100 * mean(self.time, self.load, start, stop, what) / entering


# rectify

def _settled_power(path, wave, periods):
    time = wave.time
    vout = wave["vout"]
    start, stop = last_periods(time[0], time[-1], periods)

    output = mean(time, vout, start, stop)
    amplitude = mean(time, wave["amplitude"], start, stop)
    if amplitude <= 0:
        raise MeasureError(f"the mean amplitude over the window is not positive ({amplitude:.4g} V)")
    if output <= 0:
        raise MeasureError(f"the mean vout over the window is not positive ({output:.4g} V)")

    forward, reverse = charges(time, wave["i_out"], start, stop)
    if forward <= 0:
        raise MeasureError("i_out carries no forward charge in the window")

    # The last entry, so that a start-up that overshoots and falls back through the mode
    # change is timed to where it settles.
    rise = settled_reach(time, vout, 0.9 * output, "vout")

    window_vout = restrict(time, vout, start, stop)[1]
    return {
        "pce": Power(wave).pce(start, stop),
        "vce": 100 * output / amplitude,
        "reverse_pct": 100 * reverse / forward,
        "t90_us": rise * 1e6,
        "vout": output,
        "ripple_mv": 1000 * float(window_vout.max() - window_vout.min()),
    }, (start, stop), window_vout


def rectify(directory, periods=20):
    path = Path(directory) / "rectify.dat"
    wave = read_waveform(path, POWER_COLUMNS + ("flag",))
    with _blame(path):
        figures, window, window_vout = _settled_power(path, wave, periods)
        window_flag = restrict(wave.time, wave["flag"], *window)[1]
        figures["flag_low"] = int(bool((window_flag < 0.4 * window_vout).all()))
        middle = (wave.time[0] + wave.time[-1]) / 2
        figures["flag_edges"] = flag_edges(
            wave.time, wave["vout"], wave["flag"], [(middle, wave.time[-1], "second half")]
        )
        return figures


def core(directory, periods=20):
    path = Path(directory) / "core.dat"
    wave = read_waveform(path, POWER_COLUMNS)
    with _blame(path):
        return _settled_power(path, wave, periods)[0]


# modes

@dataclass
class Segment:
    mode: str
    amplitude: float
    first: int
    last: int
    start: float
    stop: float


def _describe(sequence):
    return ", ".join(f"{mode} at {amplitude:.4g} V" for mode, amplitude in sequence)


def split_segments(wave):
    """Runs of constant test-pin state and amplitude, glitches removed.

    Runs shorter than one coil period are dropped, because a pin or amplitude
    edge can leave a few samples of an intermediate state (both pins high for
    a moment, or a ramp between two amplitudes).
    """
    time = wave.time
    amplitude = wave["amplitude"]
    code = np.where(
        wave["force_boot"] > PIN_THRESHOLD, 2, np.where(wave["force_cross"] > PIN_THRESHOLD, 1, 0)
    )

    # raw runs
    runs = []
    first = 0
    for index in range(1, len(time)):
        moved = abs(amplitude[index] - amplitude[first]) > AMPLITUDE_TOLERANCE
        if moved or code[index] != code[first]:
            runs.append((first, index - 1))
            first = index
    runs.append((first, len(time) - 1))

    # glitches and merging
    segments = []
    names = ("auto", "cross", "boot")
    for first, last in runs:
        if time[last] - time[first] < PERIOD:
            continue
        mode = names[code[first]]
        level = float(amplitude[first])
        previous = segments[-1] if segments else None
        if previous and previous.mode == mode and abs(previous.amplitude - level) <= AMPLITUDE_TOLERANCE:
            previous.last = last
            previous.stop = float(time[last])
        else:
            segments.append(Segment(mode, level, first, last, float(time[first]), float(time[last])))
    return segments


def check_sequence(segments, expected):
    """Fails unless the segments run through the expected (mode, amplitude) pairs in order."""
    found = [(segment.mode, segment.amplitude) for segment in segments]
    matches = len(found) == len(expected) and all(
        mode == want and abs(amplitude - level) <= AMPLITUDE_TOLERANCE
        for (mode, amplitude), (want, level) in zip(found, expected)
    )
    if not matches:
        raise MeasureError(f"the segments are {_describe(found)}, where {_describe(expected)} are expected")


def checked_segments(wave, expected):
    """The segments of a record, checked against expected(first amplitude)."""
    segments = split_segments(wave)
    if not segments:
        raise MeasureError("no segment of steady pins and amplitude")
    check_sequence(segments, expected(segments[0].amplitude))
    return segments


def second_half(segment, what):
    return (segment.start + segment.stop) / 2, segment.stop, what


def expected_modes(amplitude):
    order = [("auto", amplitude), ("cross", amplitude), ("boot", amplitude)]

    # With the bench amplitude at the settling amplitude the settling run and
    # the last automatic run can't be told apart, so they are one segment.
    if abs(amplitude - SETTLE_AMPLITUDE) > AMPLITUDE_TOLERANCE:
        order.append(("auto", SETTLE_AMPLITUDE))
    order.append(("auto", amplitude))
    return order


def modes(directory, periods=20):
    path = Path(directory) / "modes.dat"
    wave = read_waveform(path, MODES_COLUMNS)
    with _blame(path):
        time = wave.time
        vout = wave["vout"]

        # sequence
        segments = checked_segments(wave, expected_modes)
        measured = {
            "auto_rising": segments[0],
            "cross": segments[1],
            "boot": segments[2],
            "auto_falling": segments[-1],
        }

        # efficiencies
        power = Power(wave)
        windows = {}
        pce = {}
        for name, segment in measured.items():
            windows[name] = last_periods(segment.start, segment.stop, periods, f"{name} window")
            pce[name] = power.pce(*windows[name], f"{name} window")
        worst_auto = min(pce["auto_rising"], pce["auto_falling"])

        # droop at the forced-mode edges
        moving = MovingMean(time, vout)
        droops = []
        for before, after in (("auto_rising", "cross"), ("cross", "boot")):
            what = f"span before the {after} edge"
            settled_before = mean(time, vout, *last_periods(
                measured[before].start, measured[before].stop, DROOP_BEFORE_PERIODS, what
            ))
            settled_after = mean(time, vout, *windows[after])
            edge = measured[after].start
            if edge + DROOP_SPAN > measured[after].stop:
                raise MeasureError(f"the {after} segment is shorter than the {DROOP_SPAN * 1e6:g} us droop span")
            lowest = moving.minimum(edge + PERIOD, edge + DROOP_SPAN)
            droops.append(max(0.0, min(settled_before, settled_after) - lowest))

        last = measured["auto_falling"].last
        gate = wave["gate"]
        flag = wave["flag"]
        edges = flag_edges(time, vout, flag, [
            second_half(measured["auto_rising"], "second half of the auto_rising segment"),
            second_half(measured["auto_falling"], "second half of the auto_falling segment"),
        ])
        return {
            "pce_auto_rising": pce["auto_rising"],
            "pce_auto_falling": pce["auto_falling"],
            "pce_auto": worst_auto,
            "pce_cross": pce["cross"],
            "pce_boot": pce["boot"],
            "auto_vs_best": worst_auto - max(pce["cross"], pce["boot"]),
            "droop_mv": 1000 * max(droops),
            "gate_cross_v": mean(time, gate, *windows["cross"]),
            "boot_gate_drop_v": mean(time, vout - gate, *windows["boot"]),
            "gate_boot_v": mean(time, gate, *windows["boot"]),
            "flag_auto_falling": int(flag[last] > vout[last] / 2),
            "vout_cross": mean(time, vout, *windows["cross"]),
            "vout_boot": mean(time, vout, *windows["boot"]),
            "flag_edges": edges,
        }


# automatic mode after a fall, then each forced mode

def expected_hold(amplitude):
    return [("auto", SETTLE_AMPLITUDE), ("auto", amplitude), ("cross", amplitude), ("boot", amplitude)]


def hold(directory, periods=20):
    """Automatic mode after a fall from 1.8 V peak against both forced modes of the same run."""
    path = Path(directory) / "hold.dat"
    wave = read_waveform(path, MODES_COLUMNS)
    with _blame(path):
        time = wave.time
        vout = wave["vout"]

        # sequence, with the bench amplitude read from the segment after the fall
        segments = split_segments(wave)
        if len(segments) < 2:
            raise MeasureError(
                f"the segments are {_describe((s.mode, s.amplitude) for s in segments)}, where "
                f"automatic at {SETTLE_AMPLITUDE:g} V, then automatic, cross and boot at one amplitude are expected"
            )
        level = segments[1].amplitude
        if abs(level - SETTLE_AMPLITUDE) <= AMPLITUDE_TOLERANCE:
            raise MeasureError(f"the bench amplitude is the settling amplitude ({SETTLE_AMPLITUDE:g} V), so there is no fall")
        check_sequence(segments, expected_hold(level))
        _, automatic, cross, boot = segments

        power = Power(wave)
        windows = {}
        pce = {}
        for name, segment in (("auto", automatic), ("cross", cross), ("boot", boot)):
            what = f"{name} window"
            windows[name] = last_periods(segment.start, segment.stop, periods, what)
            pce[name] = power.pce(*windows[name], what)

        boot_vout = restrict(time, vout, *windows["boot"])[1]
        edges = flag_edges(time, vout, wave["flag"], [second_half(automatic, "second half of the automatic segment")])
        return {
            "pce_auto": pce["auto"],
            "pce_cross": pce["cross"],
            "pce_boot": pce["boot"],
            "auto_vs_best": pce["auto"] - max(pce["cross"], pce["boot"]),
            "flag_edges": edges,
            "vout_cross": mean(time, vout, *windows["cross"]),
            "vout_boot": mean(time, vout, *windows["boot"]),
            "vout_boot_low": float(boot_vout.min()),
        }


# forced modes from zero

def forced(directory, periods=20):
    path = Path(directory) / "forced.dat"
    wave = read_waveform(path, MODES_COLUMNS)
    with _blame(path):
        time = wave.time
        vout = wave["vout"]
        segments = checked_segments(wave, lambda level: [("cross", level), ("boot", level)])

        power = Power(wave)
        figures = {}
        for mode, segment in zip(("cross", "boot"), segments):
            what = f"{mode} window"
            window = last_periods(segment.start, segment.stop, periods, what)
            window_vout = restrict(time, vout, *window)[1]
            figures[f"pce_{mode}"] = power.pce(*window, what)
            figures[f"vout_{mode}"] = mean(time, vout, *window)
            figures[f"ripple_{mode}_mv"] = 1000 * float(window_vout.max() - window_vout.min())
        return {name: figures[name] for name in FORCED_FIGURES}


# sweep

def _flag_holds(time, level, start, stop, what):
    check_span(time, start, stop, what)
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"no sample in the {what}")
    return int(bool(level[inside].all()))


def sweep(directory, periods=20):
    path = Path(directory) / "sweep.dat"
    wave = read_waveform(path, ("amplitude", "vout", "flag"))
    with _blame(path):
        time = wave.time
        vout = wave["vout"]
        flag = wave["flag"]
        amplitude = wave["amplitude"]

        # hysteresis digitiser
        high = flag > 0.6 * vout
        low = flag < 0.4 * vout
        found = changes(*decided_flag(vout, flag))
        figures = {"toggles": len(found)}

        # transition voltages
        moving = MovingMean(time, vout)
        if found:
            when = crossing_time(time, flag - 0.6 * vout, found[0][0])
            figures["vt_up"] = float(moving(when)[0])
        if len(found) > 1:
            when = crossing_time(time, flag - 0.4 * vout, found[1][0])
            figures["vt_down"] = float(moving(when)[0])
        absent = [name for name in ("vt_up", "vt_down") if name not in figures]
        if absent:
            print(
                f"measure: {path}: {' and '.join(absent)} not printed, the flag has "
                f"{len(found)} change{'s' if len(found) != 1 else ''}",
                file=sys.stderr,
            )

        # flag levels
        above = np.flatnonzero(amplitude > amplitude[0] + AMPLITUDE_TOLERANCE)
        if not len(above):
            raise MeasureError("the amplitude never rises from its start level")
        ramp = float(time[above[0] - 1])
        peak = amplitude >= 0.99 * amplitude.max()
        figures["flag_low_070"] = _flag_holds(time, low, ramp - FLAG_SPAN, ramp, "span before the ramp")
        figures["flag_high_180"] = int(bool(high[peak].all()))
        figures["flag_low_end"] = _flag_holds(time, low, time[-1] - FLAG_SPAN, time[-1], "last span")
        return figures


# idle

def idle(directory, periods=20):
    path = Path(directory) / "idle.dat"
    wave = read_waveform(path, ("i_supply",))
    with _blame(path):
        time = wave.time
        middle = (time[0] + time[-1]) / 2
        return {"iq_ua": 1e6 * mean(time, wave["i_supply"], middle, time[-1], "last half")}


# detector

def transitions(time, vout, flag):
    """vout where the flag first rises through vout/2 and where it next falls, or None."""
    difference = flag - vout / 2
    high = difference > 0
    found = changes(high, ~high, initial=bool(high[0]))
    if found and not found[0][1]:
        found = found[1:]

    def level(index):
        return float(value_at(time, vout, crossing_time(time, difference, index)))

    rising = level(found[0][0]) if found else None
    falling = level(found[1][0]) if len(found) > 1 else None
    return rising, falling


def detector(directory, periods=20):
    path = Path(directory) / "detector.dat"
    wave = read_waveform(path, ("vout", "flag"))
    with _blame(path):
        rising, falling = transitions(wave.time, wave["vout"], wave["flag"])
        if rising is None:
            raise MeasureError("the flag never rises through vout/2")
        figures = {"vt": rising}
        if falling is not None:
            figures["vt_down"] = falling
            figures["hysteresis_mv"] = 1000 * (rising - falling)
        else:
            print(f"measure: {path}: vt_down and hysteresis_mv not printed, the flag never falls",
                  file=sys.stderr)
        return figures


# fall

FALL_COLUMNS = ("amplitude", "vout", "flag", "cross", "well", "gate")
FALL_PERIODS = 10

# Mean gate of M5 over the settled window. Between the two limits the mode is not known.
GATE_CROSS_BELOW = 0.05
GATE_BOOT_ABOVE = 0.1


def mode_from_gate(level):
    """1 for the bootstrapped mode, 0 for the cross-coupled one, from the mean gate of M5."""
    if level < GATE_CROSS_BELOW:
        return 0
    if level > GATE_BOOT_ABOVE:
        return 1
    raise MeasureError(
        f"the gate of M5 averages {level:.3g} V, between {GATE_CROSS_BELOW:g} V (cross-coupled) "
        f"and {GATE_BOOT_ABOVE:g} V (bootstrapped), so the mode is not known"
    )


def _settles_after(time, margin, start, what, path):
    """Time from start until margin last turns positive, or zero if it is never negative after start."""
    after = np.flatnonzero(time >= start)
    late = after[margin[after] < 0]
    if not len(late):
        return 0.0
    last = int(late[-1])
    if last == len(time) - 1:
        print(f"measure: {path}: {what} is still on the wrong side at the end of the record, "
              "so the figure is the whole span after the step", file=sys.stderr)
        return float(time[last] - start)
    return crossing_time(time, margin, last + 1) - start


def fall(directory, periods=20):
    path = Path(directory) / "fall.dat"
    wave = read_waveform(path, FALL_COLUMNS)
    with _blame(path):
        time = wave.time
        vout = wave["vout"]
        amplitude = wave["amplitude"]

        # the step down
        high, low = float(amplitude.max()), float(amplitude.min())
        if high - low <= AMPLITUDE_TOLERANCE:
            raise MeasureError("the amplitude never steps")
        middle = (high + low) / 2
        below = np.flatnonzero(amplitude < middle)
        if not len(below) or below[0] == 0 or (amplitude[below[0]:] >= middle).any():
            raise MeasureError("the amplitude must start high and step down once")
        step = crossing_time(time, amplitude - middle, int(below[0]))

        # settled state
        start, stop = last_periods(step, time[-1], FALL_PERIODS, "settled window after the step")
        figures = {
            "well_lift_v": mean(time, wave["well"] - vout, start, stop),
            "vout_after": mean(time, vout, start, stop),
        }
        # A flag or gate that reports no mode does not agree with the mode. It reads 0 rather than
        # stopping the measurement, so the other figures of the run still print.
        try:
            mode = mode_from_gate(mean(time, wave["gate"], start, stop))
            state = flag_state(time, vout, wave["flag"], start, stop, "settled window after the step")
            figures["flag_matches_mode"] = int(state == mode)
        except MeasureError as error:
            print(f"measure: {path}: flag_matches_mode is 0: {error}", file=sys.stderr)
            figures["flag_matches_mode"] = 0

        # logic after the step, against half of vout
        figures["cross_return_us"] = 1e6 * _settles_after(time, wave["cross"] - vout / 2, step, "cross", path)
        figures["flag_fall_us"] = 1e6 * _settles_after(time, vout / 2 - wave["flag"], step, "the flag", path)
        return figures


# edges of the mode control

LEVEL_INPUTS = ("det", "force_cross", "force_boot")
EDGE_LIMIT = 5e-6
LEVEL_BAND = 0.1


def _wanted(det, force_cross, force_boot):
    return force_boot | (det & ~force_cross)


# Each node of the mode control and the input state that it must follow, high when true
LEVEL_NODES = {
    "schmitt_out": lambda det, cross, boot: ~det,
    "flag": lambda det, cross, boot: det,
    "force_boot_n": lambda det, cross, boot: ~boot,
    "cross_gate_n": _wanted,
    "cross": lambda det, cross, boot: ~_wanted(det, cross, boot),
    "boot_stage": _wanted,
    "boot_1": lambda det, cross, boot: ~_wanted(det, cross, boot),
    "boot_2": _wanted,
    "boot_stage_n": lambda det, cross, boot: ~_wanted(det, cross, boot),
    "boot": _wanted,
    "boot_late_n": lambda det, cross, boot: ~_wanted(det, cross, boot),
}


def edges(directory, periods=20):
    """Logic levels of the mode control after each change of its inputs, at a fixed vout.

    Each state of the inputs is read from EDGE_LIMIT after its edge to its end, as the share of
    vout by which a node stands away from the rail that it should be at (0 at the rail, 1 at the
    other). slowest_edge_us is the longest time from an edge until a node last came within
    LEVEL_BAND of its rail. The first state, from power-up, counts for the levels but not the edges.
    """
    path = Path(directory) / "edges.dat"
    wave = read_waveform(path, ("vout",) + LEVEL_INPUTS + tuple(LEVEL_NODES))
    with _blame(path):
        time = wave.time
        vout = wave["vout"]
        if (vout <= 0).all():
            raise MeasureError("vout is never positive")
        rail = np.maximum(vout, 1e-3)
        state = np.stack([wave[name] > 0.5 for name in LEVEL_INPUTS])
        code = state[0] * 4 + state[1] * 2 + state[2]
        starts = np.concatenate(([0], np.flatnonzero(np.diff(code)) + 1))
        stops = np.concatenate((starts[1:], [len(time)]))

        worst = 0.0
        slowest = 0.0
        count = 0
        for number, (first, after) in enumerate(zip(starts, stops)):
            begin, end = float(time[first]), float(time[after - 1])
            if end - begin <= EDGE_LIMIT:
                # a state too short to read, such as the instant of an input edge
                continue
            count += 1
            window = (time >= begin + EDGE_LIMIT) & (time <= end)
            inputs = [bool(row[first]) for row in state]
            for name, wanted in LEVEL_NODES.items():
                high = bool(wanted(*(np.bool_(value) for value in inputs)))
                share = wave[name] / rail
                away = (1 - share) if high else share
                away = np.maximum(away, 0.0)
                worst = max(worst, float(away[window].max()))
                if number == 0:
                    continue
                late = np.flatnonzero(away[first:after] > LEVEL_BAND)
                if len(late):
                    settle = float(time[first + late[-1]]) - begin
                    slowest = max(slowest, settle)
        if count < 2:
            raise MeasureError(f"the record holds {count} readable state{'s' if count != 1 else ''}, "
                               "so no edge was made")
        return {"worst_level": worst, "slowest_edge_us": 1e6 * slowest}


# forced edges at a low amplitude

PINS_COLUMNS = ("vout", "gate", "flag", "force_cross", "force_boot", "boot", "cross")


def _pin_edges(time, level):
    high = level > PIN_THRESHOLD
    found = changes(high, ~high, initial=bool(high[0]))
    return [(crossing_time(time, level - PIN_THRESHOLD, index), rising) for index, rising in found]


def _last_bad(time, bad, start, stop):
    """Time from start until bad was last true before stop, or stop - start if it still is."""
    inside = np.flatnonzero((time >= start) & (time < stop))
    late = inside[bad[inside]]
    if not len(late):
        return 0.0, True
    last = int(late[-1])
    if last == inside[-1]:
        return stop - start, False
    return float(time[last + 1]) - start, True


def pins(directory, periods=20):
    """Mode of M5 after force_boot rises and after it falls, at an amplitude where automatic is cross.

    The bootstrapped mode is reached once the one-period mean of the gate of M5 stays above
    GATE_BOOT_ABOVE with cross below half of vout; the cross-coupled mode once that mean stays
    below GATE_CROSS_BELOW with cross above half of vout. An edge that never settles before the
    next pin edge (or the end) reads as the whole segment, and says so.
    """
    path = Path(directory) / "pins.dat"
    wave = read_waveform(path, PINS_COLUMNS)
    with _blame(path):
        time = wave.time
        vout = wave["vout"]
        gate = wave["gate"]
        cross = wave["cross"]

        if (wave["force_cross"] > PIN_THRESHOLD).any():
            raise MeasureError("force_cross must stay low")
        found = _pin_edges(time, wave["force_boot"])
        if [rising for _, rising in found] != [True, False]:
            raise MeasureError("force_boot must rise once and then fall once")
        (rise, _), (fall, _) = found
        end = float(time[-1])

        check_span(time, rise - PERIOD, end, "record")
        inside = time >= time[0] + PERIOD
        mean_gate = np.full(len(time), np.nan)
        mean_gate[inside] = MovingMean(time, gate)(time[inside])

        booted = (mean_gate > GATE_BOOT_ABOVE) & (cross < vout / 2)
        crossed = (mean_gate < GATE_CROSS_BELOW) & (cross > vout / 2)
        figures = {}
        for name, bad, start, stop in (("boot_edge_us", ~booted, rise, fall), ("cross_edge_us", ~crossed, fall, end)):
            span, settled = _last_bad(time, bad, start, stop)
            if not settled:
                print(f"measure: {path}: {name} never settles before {stop * 1e6:.4g} us, "
                      "so the figure is the whole segment", file=sys.stderr)
            figures[name] = 1e6 * span

        window = FLAG_SPAN
        figures["gate_boot_v"] = mean(time, gate, fall - window, fall, "span before force_boot falls")
        figures["gate_cross_v"] = mean(time, gate, end - window, end, "last span")
        try:
            states = [flag_state(time, vout, wave["flag"], stop - window, stop, what)
                      for stop, what in ((fall, "span before force_boot falls"), (end, "last span"))]
            figures["flag_low"] = int(not any(states))
        except MeasureError as error:
            print(f"measure: {path}: flag_low is 0: {error}", file=sys.stderr)
            figures["flag_low"] = 0
        return figures


# production

PRODUCTION_COLUMNS = ("amplitude", "vout", "flag", "force_cross", "force_boot")
PRODUCTION_STEPS = (("auto", "auto"), ("cross", "cross"), ("boot", "boot"), ("auto", "auto_again"))
FLAG_UNDECIDED = (0.4, 0.6)


def flag_state(time, vout, flag, start, stop, what="window"):
    """1 for a flag above half of vout over the window, 0 below, and an error for any other reading.

    The flag must stay out of 0.4 to 0.6 of vout, where a tester's reading is
    undecided, and on one side of it for the whole window.
    """
    _, supply = restrict(time, vout, start, stop, what)
    _, level = restrict(time, flag, start, stop, what)
    if (supply <= 0).any():
        raise MeasureError(f"vout is not positive in the {what}, so the flag has no logic level")
    low, high = FLAG_UNDECIDED
    undecided = (level >= low * supply) & (level <= high * supply)
    if undecided.any():
        ratio = level[undecided] / supply[undecided]
        raise MeasureError(
            f"the flag sits between {low:g} and {high:g} of vout in the {what} "
            f"({ratio.min():.3g} to {ratio.max():.3g} of vout), an undecided level"
        )
    above = level > supply / 2
    if above.any() and not above.all():
        raise MeasureError(f"the flag changes state in the {what}")
    return int(bool(above[0]))


def decided_flag(vout, flag):
    """Where the flag reads high (above 0.6 of vout) and low (below 0.4), with the logic running."""
    low, high = FLAG_UNDECIDED
    running = vout >= LOGIC_MINIMUM
    return running & (flag > high * vout), running & (flag < low * vout)


def flag_edges(time, vout, flag, windows):
    """Edges of the flag in each (start, stop, what) window, summed, by the digitiser of the sweep.

    The flag is high above 0.6 of vout and low below 0.4, and holds its state in between and
    while vout is too low for the logic. It starts in the first state that it takes in each
    window.
    """
    low, high = FLAG_UNDECIDED
    total = 0
    for start, stop, what in windows:
        _, supply = restrict(time, vout, start, stop, what)
        _, level = restrict(time, flag, start, stop, what)
        above, below = decided_flag(supply, level)
        decided = np.flatnonzero(above | below)
        if not len(decided):
            raise MeasureError(
                f"the flag never leaves {low:g} to {high:g} of vout in the {what}, so it has no state there"
            )
        total += len(changes(above, below, initial=bool(above[decided[0]])))
    return total


def production(directory, periods=20):
    """Readings of the production test: vout in each step, the flag in automatic mode."""
    path = Path(directory) / "production.dat"
    wave = read_waveform(path, PRODUCTION_COLUMNS)
    with _blame(path):
        time = wave.time
        vout = wave["vout"]
        flag = wave["flag"]

        segments = checked_segments(wave, lambda level: [(mode, level) for mode, _ in PRODUCTION_STEPS])

        figures = {}
        for (_, step), segment in zip(PRODUCTION_STEPS, segments):
            what = f"{step} window"
            window = last_periods(segment.start, segment.stop, periods, what)
            figures[f"vout_{step}"] = mean(time, vout, *window, what)
            if segment.mode == "auto":
                figures[f"flag_{step}"] = flag_state(time, vout, flag, *window, what)
        figures["vout_cross_less_boot"] = figures["vout_cross"] - figures["vout_boot"]
        return figures


BENCHES = {
    "rectify": rectify,
    "core": core,
    "modes": modes,
    "sweep": sweep,
    "idle": idle,
    "detector": detector,
    "fall": fall,
    "production": production,
    "forced": forced,
    "edges": edges,
    "pins": pins,
    "hold": hold,
}
