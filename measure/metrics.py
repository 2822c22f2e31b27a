"""Means, charges and crossings of piecewise-linear waveforms."""

import numpy as np

from measure.waveform import MeasureError

COIL_FREQUENCY = 13.56e6
PERIOD = 1 / COIL_FREQUENCY

# Window ends computed from whole periods can miss the ends of the record by
# a rounding error, which this slack absorbs.
SLACK = 1e-6 * PERIOD


def _step_index(time, when):
    return np.clip(np.searchsorted(time, when, side="right") - 1, 0, len(time) - 2)


def _step_areas(time, values):
    return np.diff(time) * (values[1:] + values[:-1]) / 2


def value_at(time, values, when):
    """Linear interpolation that tolerates repeated time points."""
    when = np.asarray(when, dtype=float)
    index = _step_index(time, when)
    start = time[index]
    width = time[index + 1] - start
    fraction = np.divide(when - start, width, out=np.ones_like(when), where=width > 0)
    return values[index] + fraction * (values[index + 1] - values[index])


def check_span(time, start, stop, what="window"):
    if stop <= start:
        raise MeasureError(f"the {what} is empty ({start * 1e6:.6g} us to {stop * 1e6:.6g} us)")
    if start < time[0] - SLACK or stop > time[-1] + SLACK:
        raise MeasureError(
            f"the record ({time[0] * 1e6:.6g} us to {time[-1] * 1e6:.6g} us) is too short "
            f"for the {what} ({start * 1e6:.6g} us to {stop * 1e6:.6g} us)"
        )


def restrict(time, values, start, stop, what="window"):
    """The waveform between start and stop, with interpolated end points."""
    check_span(time, start, stop, what)
    start = max(start, time[0])
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    ends = value_at(time, values, [start, stop])
    return (
        np.concatenate(([start], time[inside], [stop])),
        np.concatenate(([ends[0]], values[inside], [ends[1]])),
    )


def mean(time, values, start, stop, what="window"):
    return float(np.sum(_step_areas(*restrict(time, values, start, stop, what)))) / (stop - start)


def charges(time, current, start, stop, what="window"):
    """Forward and reverse charge, both positive, split exactly at zero crossings."""
    time, current = restrict(time, current, start, stop, what)
    step = np.diff(time)
    first = current[:-1]
    last = current[1:]
    return _positive_area(step, first, last), _positive_area(step, -first, -last)


def _positive_area(step, first, last):
    both = (first >= 0) & (last >= 0)
    crossing = (first > 0) != (last > 0)
    crossing &= ~both
    high = np.maximum(np.maximum(first, last), 0)
    swing = np.abs(first) + np.abs(last)
    area = np.where(both, step * (first + last) / 2, 0.0)
    triangle = np.divide(step * high**2, 2 * swing, out=np.zeros_like(step), where=swing > 0)
    return float(np.sum(area + np.where(crossing, triangle, 0.0)))


def last_periods(start, stop, periods, what="window"):
    """The last whole periods before stop, checked against the segment start."""
    begin = stop - periods * PERIOD
    if begin < start - SLACK:
        raise MeasureError(
            f"the {what} of {periods} periods ({periods * PERIOD * 1e6:.6g} us) does not fit "
            f"in {(stop - start) * 1e6:.6g} us of record"
        )
    return begin, stop


class MovingMean:
    """Mean over the one period that ends at a given time."""

    def __init__(self, time, values):
        self.time = time
        self.values = values
        self.integral = np.concatenate(([0.0], np.cumsum(_step_areas(time, values))))

    def _integral_at(self, when):
        index = _step_index(self.time, when)
        level = value_at(self.time, self.values, when)
        return self.integral[index] + (when - self.time[index]) * (self.values[index] + level) / 2

    def __call__(self, when):
        when = np.atleast_1d(np.asarray(when, dtype=float))
        check_span(self.time, float(when.min()) - PERIOD, float(when.max()), "one-period mean")
        return (self._integral_at(when) - self._integral_at(when - PERIOD)) / PERIOD

    def minimum(self, start, stop):
        inside = self.time[(self.time > start) & (self.time < stop)]
        return float(self(np.concatenate(([start], inside, [stop]))).min())


def crossing_time(time, difference, index):
    """Time where difference passes zero between samples index - 1 and index."""
    if index == 0:
        return float(time[0])
    before = difference[index - 1]
    after = difference[index]
    if before * after > 0 or before == after:
        return float(time[index])
    return float(time[index - 1] + (time[index] - time[index - 1]) * before / (before - after))


def settled_reach(time, values, level, name="the waveform"):
    """Time from which the waveform stays at or above level to the end of the record."""
    short = np.flatnonzero(values < level)
    if not len(short):
        return float(time[0])
    last = int(short[-1])
    if last == len(time) - 1:
        raise MeasureError(f"{name} is below {level:.4g} at the end of the record")
    return crossing_time(time, values - level, last + 1)


def changes(high, low, initial=False):
    """State changes of a two-threshold digitiser, as (index, rising) pairs.

    high and low are boolean arrays of the samples that set and clear it, and
    initial is its state before the first sample.
    """
    pools = {True: np.flatnonzero(high), False: np.flatnonzero(low)}
    found = []
    state = initial
    position = -1
    while True:
        pool = pools[not state]
        slot = np.searchsorted(pool, position, side="right")
        if slot == len(pool):
            return found
        position = int(pool[slot])
        state = not state
        found.append((position, state))
