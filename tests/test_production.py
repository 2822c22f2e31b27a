"""Known answers for the production testbench, on synthetic records written as wrdata files."""

import math

import numpy as np
import pytest
from test_benches import ramp, time_axis, write_dat

from measure import MeasureError
from measure.__main__ import main
from measure.benches import production
from measure.metrics import PERIOD

OMEGA = 2 * math.pi / PERIOD
SEGMENT_TIME = 4e-6
STEPS = ("auto", "cross", "boot", "auto")
LEVELS = (0.55, 0.62, 0.48, 0.57)
NAMES = ["vout_auto", "flag_auto", "vout_cross", "vout_boot", "vout_auto_again", "flag_auto_again",
         "vout_cross_less_boot"]


def production_record(path, levels=LEVELS, flags=(0, 0, 0, 0), steps=STEPS, amplitude=0.7, flag_points=None,
                      columns=None):
    """Segments of equal length, with the pins switched between them.

    vout starts each segment 0.2 V under its level and reaches it 1 us later, with a ripple at twice
    the coil frequency, so a mean taken from a whole segment or from its start shows. The flag is
    given as a fraction of vout in each segment, or as (time, fraction) points.
    """
    edges = [index * SEGMENT_TIME for index in range(1, len(steps))]
    time = time_axis(len(steps) * SEGMENT_TIME, 1e-9)

    # pins with 1 ns edges, 5 ns ahead of the circuit's answer
    def pin(mode):
        points = []
        level = 0.0
        for index, start in enumerate([0.0, *edges]):
            high = 1.8 if steps[index] == mode else 0.0
            points += [(start, level), (start + 1e-9, high)]
            level = high
        return ramp(time, points)

    level_points = [(0.0, 0.0), (1e-6, levels[0])]
    fraction_points = [(0.0, flags[0])]
    for index, start in enumerate(edges, 1):
        level_points += [(start + 5e-9, levels[index - 1]), (start + 10e-9, levels[index] - 0.2),
                         (start + 1e-6, levels[index])]
        fraction_points += [(start + 5e-9, flags[index - 1]), (start + 6e-9, flags[index])]
    vout = ramp(time, level_points) + 0.01 * np.sin(2 * OMEGA * time)
    flag = vout * ramp(time, flag_points or fraction_points)

    record = {
        "amplitude": amplitude,
        "vout": vout,
        "flag": flag,
        "force_cross": pin("cross"),
        "force_boot": pin("boot"),
    }
    write_dat(path / "production.dat", time, columns(record) if columns else record)


def test_production_figures(tmp_path, capsys):
    production_record(tmp_path, flags=(0, 1, 1, 0))

    figures = production(tmp_path)

    assert list(figures) == NAMES
    assert figures["vout_auto"] == pytest.approx(0.55, abs=1e-5)
    assert figures["vout_cross"] == pytest.approx(0.62, abs=1e-5)
    assert figures["vout_boot"] == pytest.approx(0.48, abs=1e-5)
    assert figures["vout_auto_again"] == pytest.approx(0.57, abs=1e-5)
    assert figures["vout_cross_less_boot"] == pytest.approx(0.14, abs=1e-5)
    assert (figures["flag_auto"], figures["flag_auto_again"]) == (0, 0)

    assert main(["production", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == NAMES
    assert printed["vout_cross_less_boot"] == "0.14"
    assert printed["flag_auto"] == "0"


@pytest.mark.parametrize("levels, difference", [
    ((0.55, 0.62, 0.48, 0.57), 0.14),
    ((1.2, 1.05, 1.25, 1.22), -0.2),
], ids=["cross better", "boot better"])
def test_production_difference_in_both_orders(tmp_path, levels, difference):
    production_record(tmp_path, levels=levels)

    figures = production(tmp_path)

    assert figures["vout_cross"] == pytest.approx(levels[1], abs=1e-5)
    assert figures["vout_boot"] == pytest.approx(levels[2], abs=1e-5)
    assert figures["vout_cross_less_boot"] == pytest.approx(difference, abs=1e-5)


@pytest.mark.parametrize("flags, auto, again", [
    ((1, 0, 0, 1), 1, 1),
    ((0.3, 0, 0, 0.9), 0, 1),
    ((0.9, 0, 0, 0.3), 1, 0),
], ids=["high", "low then high", "high then low"])
def test_production_flag_states(tmp_path, flags, auto, again):
    production_record(tmp_path, flags=flags)

    figures = production(tmp_path)

    assert (figures["flag_auto"], figures["flag_auto_again"]) == (auto, again)


def test_production_flag_settles_before_window(tmp_path):
    # high for the first microsecond of automatic mode, then low
    production_record(tmp_path, flag_points=[(0, 1.0), (1e-6, 1.0), (1.001e-6, 0.0)])

    assert production(tmp_path)["flag_auto"] == 0


@pytest.mark.parametrize("flag_points, message", [
    ([(0, 0.5)], "between 0.4 and 0.6 of vout in the auto window"),
    ([(0, 0.0), (14e-6, 0.0), (14.01e-6, 0.45), (16e-6, 0.45)], "between 0.4 and 0.6 of vout in the auto_again window"),
    ([(0, 0.0), (3.5e-6, 0.0), (3.5e-6, 1.0)], "the flag changes state in the auto window"),
], ids=["undecided", "undecided at the end", "changes in the window"])
def test_production_undecided_flag_fails(tmp_path, capsys, flag_points, message):
    production_record(tmp_path, flag_points=flag_points)

    with pytest.raises(MeasureError, match=message):
        production(tmp_path)
    assert main(["production", "--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("steps", [
    ("auto", "boot", "cross", "auto"),
    ("cross", "auto", "boot", "auto"),
    ("auto", "cross", "boot"),
    ("auto", "cross", "boot", "auto", "cross"),
], ids=["boot before cross", "cross first", "no last automatic step", "extra step"])
def test_production_wrong_sequence_fails(tmp_path, steps):
    production_record(tmp_path, levels=LEVELS + (0.6,), flags=(0, 0, 0, 0, 0), steps=steps)

    with pytest.raises(MeasureError, match="production.dat: the segments are .* are expected"):
        production(tmp_path)


def test_production_segment_shorter_than_window(tmp_path):
    production_record(tmp_path)

    with pytest.raises(MeasureError, match="auto window of 60 periods"):
        production(tmp_path, periods=60)


def test_production_missing_file(tmp_path, capsys):
    with pytest.raises(MeasureError, match="production.dat: file not found"):
        production(tmp_path)
    assert main(["production", "--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_production_missing_column(tmp_path, capsys):
    production_record(tmp_path, columns=lambda record: {name: value for name, value in record.items() if name != "flag"})

    with pytest.raises(MeasureError, match="missing column flag"):
        production(tmp_path)
    assert main(["production", "--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_production_garbled_line(tmp_path, capsys):
    production_record(tmp_path)
    path = tmp_path / "production.dat"
    lines = path.read_text().splitlines(keepends=True)
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("".join(lines))

    with pytest.raises(MeasureError, match="line 101"):
        production(tmp_path)
    assert main(["production", "--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""
