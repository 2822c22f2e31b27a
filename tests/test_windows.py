"""The forced-curve record, and the auto_window rows held at the bounds of its windows."""

import math
import tomllib
from pathlib import Path

import pytest

from measure import MeasureError
from measure.forced import RECORD, Point, bounding_amplitudes, read_record, write_record

ROOT = Path(__file__).parent.parent
CONFIGS = [ROOT / "signoff" / "rectifier.toml", ROOT / "signoff" / "skews.toml"]
WINDOW_FIGURE = "modes.auto_vs_best"


def window_rows(config):
    """{row name: (corner, amplitudes)} of every auto_window row of a configuration."""
    rows = {}
    for row in tomllib.loads(Path(config).read_text()).get("spec", []):
        if not row["name"].startswith("auto_window_"):
            continue
        corners = row.get("corners", [])
        amplitudes = row.get("at", {}).get("vdd")
        if len(corners) != 1 or not isinstance(amplitudes, list):
            raise MeasureError(f"{config}: {row['name']} needs one corner and a list of amplitudes")
        if row["figure"] != WINDOW_FIGURE:
            raise MeasureError(f"{config}: {row['name']} judges {row['figure']}, not {WINDOW_FIGURE}")
        rows[row["name"]] = (corners[0], amplitudes)
    return rows


def misplaced_rows(configs, record):
    """Rows whose amplitudes are not the bounds of their corner's window in the record, with why."""
    curves = read_record(record)
    found = []
    for config in configs:
        for name, (corner, amplitudes) in window_rows(config).items():
            if corner not in curves:
                found.append(f"{name}: the record has no curve at {corner}")
                continue
            worse, ahead = bounding_amplitudes(curves[corner])
            if worse is None or ahead is None:
                found.append(f"{name}: {corner} has no window with both bounds")
            elif len(amplitudes) != 2 or not all(math.isclose(run, bound, abs_tol=1e-6)
                                                 for run, bound in zip(amplitudes, (worse, ahead))):
                found.append(f"{name}: runs at {amplitudes}, where the window of {corner} is bounded by "
                             f"{worse:g} and {ahead:g} V peak")
    return found


def curve(rows):
    """Points from (amplitude, pce_cross, pce_boot)."""
    return [Point(amplitude, cross, boot, 0.5, 0.4, 20, 30) for amplitude, cross, boot in rows]


def test_rows_sit_at_the_committed_windows():
    names = [name for config in CONFIGS for name in window_rows(config)]

    assert sorted(names) == ["auto_window_ff_hot", "auto_window_fs_room", "auto_window_ss_cold", "auto_window_tt"]
    assert misplaced_rows(CONFIGS, RECORD) == []


def write_config(path, corner, amplitudes, figure=WINDOW_FIGURE):
    path.write_text(f'[[spec]]\nname = "auto_window_{corner}"\nfigure = "{figure}"\nmin = -5\n'
                    f'corners = ["{corner}"]\nat = {{vdd = {amplitudes}}}\n')
    return path


CURVE = [(0.7, 80, 60), (0.75, 78, 71), (0.8, 76, 73), (0.85, 72, 75), (0.9, 70, 76), (0.95, 66, 76)]


@pytest.mark.parametrize("amplitudes, message", [
    ([0.75, 0.9], None),
    ([0.7, 0.9], "runs at [0.7, 0.9], where the window of tt is bounded by 0.75 and 0.9 V peak"),
    ([0.75, 0.85], "runs at [0.75, 0.85], where the window of tt is bounded by 0.75 and 0.9 V peak"),
    ([0.9, 0.75], "runs at [0.9, 0.75]"),
], ids=["at the bounds", "lower bound moved", "upper bound moved", "swapped"])
def test_moved_window_is_noticed(tmp_path, amplitudes, message):
    record = tmp_path / "forced.csv"
    write_record(record, "curves for the tests", {"tt": curve(CURVE)})
    config = write_config(tmp_path / "rows.toml", "tt", amplitudes)

    found = misplaced_rows([config], record)

    if message is None:
        assert found == []
    else:
        assert len(found) == 1 and message in found[0]


def test_bounds_at_the_margin():
    # boot exactly 5 points worse is not worse; exactly 5 points better is ahead
    points = curve([(0.7, 80, 74.9), (0.8, 78, 73), (0.9, 70, 75), (1.0, 65, 72)])

    assert bounding_amplitudes(points) == (0.7, 0.9)
    assert bounding_amplitudes(curve([(0.7, 80, 70), (0.8, 78, 76)])) == (0.7, None)
    assert bounding_amplitudes(curve([(0.7, 60, 70)])) == (None, 0.7)


def test_window_without_upper_bound_is_reported(tmp_path):
    record = tmp_path / "forced.csv"
    write_record(record, "curves for the tests", {"tt": curve([(0.7, 80, 60), (0.8, 78, 76)])})

    assert misplaced_rows([write_config(tmp_path / "rows.toml", "tt", [0.7, 0.8])], record) == [
        "auto_window_tt: tt has no window with both bounds"]


def test_corner_missing_from_record_is_reported(tmp_path):
    record = tmp_path / "forced.csv"
    write_record(record, "curves for the tests", {"tt": curve(CURVE)})

    assert misplaced_rows([write_config(tmp_path / "rows.toml", "ss_cold", [0.75, 0.9])], record) == [
        "auto_window_ss_cold: the record has no curve at ss_cold"]


def test_row_on_another_figure_fails(tmp_path):
    config = write_config(tmp_path / "rows.toml", "tt", [0.75, 0.9], figure="auto.auto_vs_best")

    with pytest.raises(MeasureError, match="judges auto.auto_vs_best, not modes.auto_vs_best"):
        window_rows(config)


# the record itself

GARBLED_RECORDS = {
    "swapped header": "corner,amplitude_v,pce_boot,pce_cross,vout_cross,vout_boot,ripple_cross_mv,ripple_boot_mv\n"
                      "tt,1.3,70,65,1,0.98,20,30\n",
    "not a number": "corner,amplitude_v,pce_cross,pce_boot,vout_cross,vout_boot,ripple_cross_mv,ripple_boot_mv\n"
                    "tt,1.3,70,6x5,1,0.98,20,30\n",
    "short row": "corner,amplitude_v,pce_cross,pce_boot,vout_cross,vout_boot,ripple_cross_mv,ripple_boot_mv\n"
                 "tt,1.3,70,65,1,0.98,20\n",
    "nan": "corner,amplitude_v,pce_cross,pce_boot,vout_cross,vout_boot,ripple_cross_mv,ripple_boot_mv\n"
           "tt,1.3,70,nan,1,0.98,20,30\n",
    "second row": "corner,amplitude_v,pce_cross,pce_boot,vout_cross,vout_boot,ripple_cross_mv,ripple_boot_mv\n"
                  "tt,1.3,70,65,1,0.98,20,30\ntt,1.30,71,65,1,0.98,20,30\n",
    "header alone": "# comment\ncorner,amplitude_v,pce_cross,pce_boot,vout_cross,vout_boot,ripple_cross_mv,"
                    "ripple_boot_mv\n",
    "empty": "",
}


@pytest.mark.parametrize("text, message", [
    (GARBLED_RECORDS["swapped header"], "the header must be"),
    (GARBLED_RECORDS["not a number"], "pce_boot: '6x5' is not a number"),
    (GARBLED_RECORDS["short row"], "7 fields where the header names 8"),
    (GARBLED_RECORDS["nan"], "pce_boot: nan"),
    (GARBLED_RECORDS["second row"], "a second row for tt at 1.3 V peak"),
    (GARBLED_RECORDS["header alone"], "no rows below the header"),
    (GARBLED_RECORDS["empty"], "no header line"),
    (None, "forced-curve record not found"),
], ids=list(GARBLED_RECORDS) + ["missing"])
def test_garbled_record_fails(tmp_path, text, message):
    record = tmp_path / "forced.csv"
    if text is not None:
        record.write_text(text)

    with pytest.raises(MeasureError, match=message):
        read_record(record)
    with pytest.raises(MeasureError, match=message):
        misplaced_rows([write_config(tmp_path / "rows.toml", "tt", [1.25, 1.3])], record)
