"""Integrals, windows and crossings on hand-made piecewise-linear records."""

import numpy as np
import pytest

from measure import MeasureError
from measure.metrics import (
    PERIOD,
    MovingMean,
    changes,
    charges,
    crossing_time,
    last_periods,
    mean,
    restrict,
    settled_reach,
    value_at,
)

# uneven steps and one repeated time point
TIME = np.array([0.0, 0.3, 1.0, 1.0, 1.7, 2.0, 3.5, 4.0])


def test_value_at_repeated_point():
    values = np.array([0.0, 3.0, 10.0, 10.0, 17.0, 20.0, 35.0, 40.0])

    assert value_at(TIME, values, 0.65) == pytest.approx(6.5)
    assert value_at(TIME, values, 1.0) == pytest.approx(10.0)
    assert value_at(TIME, values, 4.0) == pytest.approx(40.0)


def test_mean_of_ramp_on_uneven_steps():
    values = 10 * TIME

    assert mean(TIME, values, 0.5, 3.9) == pytest.approx(10 * (0.5 + 3.9) / 2)
    assert mean(TIME, values, 0.0, 4.0) == pytest.approx(20.0)


def test_window_outside_record_fails():
    with pytest.raises(MeasureError, match="too short"):
        restrict(TIME, TIME, -0.1, 2.0)
    with pytest.raises(MeasureError, match="too short"):
        mean(TIME, TIME, 1.0, 4.5)
    with pytest.raises(MeasureError, match="empty"):
        mean(TIME, TIME, 2.0, 2.0)


def test_last_periods():
    start, stop = last_periods(0.0, 30 * PERIOD, 20)
    assert stop - start == pytest.approx(20 * PERIOD)
    assert stop == 30 * PERIOD

    with pytest.raises(MeasureError, match="does not fit"):
        last_periods(0.0, 19.5 * PERIOD, 20)


def test_charges_split_at_zero_crossing():
    time = np.array([0.0, 2.0, 3.0])
    current = np.array([-1.0, 1.0, 1.0])

    forward, reverse = charges(time, current, 0.0, 3.0)
    assert forward == pytest.approx(0.5 + 1.0)
    assert reverse == pytest.approx(0.5)

    forward, reverse = charges(time, current, 0.5, 3.0)
    assert forward == pytest.approx(1.5)
    assert reverse == pytest.approx(0.125)

    forward, reverse = charges(time, -current, 0.0, 3.0)
    assert forward == pytest.approx(0.5)
    assert reverse == pytest.approx(1.5)


def test_moving_mean():
    time = np.linspace(0, 5 * PERIOD, 2001)
    moving = MovingMean(time, np.sin(2 * np.pi * time / PERIOD) + 0.25)
    assert moving([PERIOD, 2.3 * PERIOD, 5 * PERIOD]) == pytest.approx([0.25] * 3, abs=1e-5)

    ramp = MovingMean(TIME, 2 * TIME + 1)
    assert ramp(3.0)[0] == pytest.approx(2 * (3.0 - PERIOD / 2) + 1)

    with pytest.raises(MeasureError, match="one-period mean"):
        moving(0.5 * PERIOD)


def test_moving_mean_minimum_finds_dip():
    time = np.linspace(0, 100 * PERIOD, 20001)
    values = np.where((time > 40 * PERIOD) & (time < 45 * PERIOD), 0.8, 1.0)

    assert MovingMean(time, values).minimum(30 * PERIOD, 60 * PERIOD) == pytest.approx(0.8, abs=1e-3)


def test_settled_reach_interpolates():
    time = np.array([0.0, 2.0, 5.0, 8.5, 10.0, 12.0])
    values = np.array([0.0, 0.2, 0.5, 0.85, 1.0, 1.0])

    assert settled_reach(time, values, 0.9) == pytest.approx(9.0)
    assert settled_reach(time, values, 0.5) == pytest.approx(5.0)
    assert settled_reach(time, values, -1.0) == 0.0
    with pytest.raises(MeasureError, match="below 1.1 at the end"):
        settled_reach(time, values, 1.1)


def test_settled_reach_takes_last_entry():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([0.0, 1.2, 0.6, 0.8, 1.0, 1.0])

    assert settled_reach(time, values, 0.9) == pytest.approx(3.5)
    assert settled_reach(time, values, 0.7) == pytest.approx(2.5)


def test_crossing_time_both_directions():
    time = np.array([0.0, 1.0, 2.0])

    assert crossing_time(time, np.array([-1.0, 3.0, 3.0]), 1) == pytest.approx(0.25)
    assert crossing_time(time, np.array([3.0, 1.0, -3.0]), 2) == pytest.approx(1.25)


def test_changes_follow_hysteresis():
    high = np.array([0, 1, 1, 0, 0, 1, 0, 0, 1], dtype=bool)
    low = np.array([1, 0, 0, 0, 1, 0, 1, 1, 0], dtype=bool)

    assert changes(high, low) == [(1, True), (4, False), (5, True), (6, False), (8, True)]
    assert changes(high, low, initial=True) == [(0, False), *changes(high, low)]
    assert changes(np.zeros(4, bool), np.ones(4, bool)) == []
