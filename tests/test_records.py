"""Mismatch and crossing records on hand-made sign-off folders."""

import pytest

from measure import MeasureError
from measure.records import crossings, main, mismatch, spread


def write_samples(run, corner, values):
    for number, (vt, vt_down) in enumerate(values, 1):
        folder = run / "spec" / "detector" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(
            f"vt = {vt}\nvt_down = {vt_down}\nhysteresis_mv = {1000 * (vt - vt_down):.6f}\n")


def test_spread_known_answer():
    result = spread([0.50, 0.52, 0.54, 0.56])

    # sample standard deviation of four points 20 mV apart
    assert result["mean"] == pytest.approx(0.53)
    assert result["sigma"] == pytest.approx(0.0258199, rel=1e-5)
    assert (result["lowest"], result["lowest_sample"]) == (0.50, 1)
    assert (result["highest"], result["highest_sample"]) == (0.56, 4)


@pytest.mark.parametrize("values, lowest, highest", [
    ([0.61, 0.55, 0.58], 2, 1),
    ([0.55, 0.61, 0.58], 1, 2),
])
def test_spread_finds_ends_in_both_orders(values, lowest, highest):
    result = spread(values)

    assert result["lowest_sample"] == lowest
    assert result["highest_sample"] == highest


def test_spread_needs_two_samples():
    with pytest.raises(MeasureError, match="at least two samples"):
        spread([0.5])


def test_mismatch_table(tmp_path):
    write_samples(tmp_path, "ss_cold", [(0.82, 0.66), (0.84, 0.65), (0.80, 0.67)])
    write_samples(tmp_path, "ff_hot", [(0.55, 0.42), (0.53, 0.41)])

    lines = mismatch([("ss_cold", tmp_path), ("ff_hot", tmp_path)]).splitlines()

    assert lines[2] == "| ss_cold | V_T rising (V) | 3 | 0.820 | 20.0 mV | 0.800 (3) | 0.840 (2) |"
    assert lines[3] == "| ss_cold | V_T falling (V) | 3 | 0.660 | 10.0 mV | 0.650 (2) | 0.670 (3) |"
    assert lines[4].startswith("| ss_cold | hysteresis (mV) | 3 | 160.0 | 30.0 mV | 130.0 (3) | 190.0 (2) |")
    assert lines[5] == "| ff_hot | V_T rising (V) | 2 | 0.540 | 14.1 mV | 0.530 (2) | 0.550 (1) |"


def test_mismatch_missing_corner(tmp_path):
    write_samples(tmp_path, "ss_cold", [(0.82, 0.66), (0.84, 0.65)])

    with pytest.raises(MeasureError, match="no mismatch sample at ff_hot"):
        mismatch([("ss_cold", tmp_path), ("ff_hot", tmp_path)])


def test_mismatch_gap_in_samples(tmp_path):
    write_samples(tmp_path, "ss_cold", [(0.82, 0.66), (0.84, 0.65), (0.80, 0.67)])
    (tmp_path / "spec" / "detector" / "ss_cold_sample_2" / "post.log").unlink()
    (tmp_path / "spec" / "detector" / "ss_cold_sample_2").rmdir()

    with pytest.raises(MeasureError, match="not numbered 1 to 2"):
        mismatch([("ss_cold", tmp_path)])


def test_mismatch_garbled_sample(tmp_path, capsys):
    write_samples(tmp_path, "ss_cold", [(0.82, 0.66), (0.84, 0.65)])
    (tmp_path / "spec" / "detector" / "ss_cold_sample_2" / "post.log").write_text("vt = 0.8x\n")

    with pytest.raises(MeasureError, match="not a number"):
        mismatch([("ss_cold", tmp_path)])
    assert main(["mismatch", f"ss_cold={tmp_path}"]) == 1
    assert capsys.readouterr().out == ""


def test_mismatch_sample_without_falling_transition(tmp_path):
    write_samples(tmp_path, "ss_cold", [(0.82, 0.66), (0.84, 0.65)])
    (tmp_path / "spec" / "detector" / "ss_cold_sample_1" / "post.log").write_text("vt = 0.82\n")

    with pytest.raises(MeasureError, match=r"samples \[1\] have no vt_down"):
        mismatch([("ss_cold", tmp_path)])


def write_crossing_run(run, table="| Row | Limit |\n|---|---|\n| PCE | at least 55 |\n"):
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "table.md").write_text(table)
    for corner, (vt, vt_down) in {"ss_hot": (0.70, 0.58), "ff_cold": (0.62, 0.49)}.items():
        folder = run / "spec" / "detector" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"vt = {vt}\nvt_down = {vt_down}\nhysteresis_mv = {1000 * (vt - vt_down)}\n")


def test_crossings_table(tmp_path):
    write_crossing_run(tmp_path)

    text = crossings(tmp_path)

    assert text.startswith("| Row | Limit |\n|---|---|\n| PCE | at least 55 |\n\n")
    assert "| ff_cold | 0.620 | 0.490 | 130 |" in text
    assert "| ss_hot | 0.700 | 0.580 | 120 |" in text


def test_crossings_without_table(tmp_path):
    write_crossing_run(tmp_path)
    (tmp_path / "spec" / "table.md").unlink()

    with pytest.raises(MeasureError, match="sign-off table is missing"):
        crossings(tmp_path)


def test_crossings_garbled_table(tmp_path):
    write_crossing_run(tmp_path, table="SIGNOFF FAIL\n")

    with pytest.raises(MeasureError, match="not a sign-off table"):
        crossings(tmp_path)


@pytest.mark.parametrize("arguments", [["crossings"], ["mismatch"], ["mismatch", "ss_cold"]])
def test_usage(capsys, arguments):
    assert main(arguments) == 2
    assert "usage" in capsys.readouterr().err
