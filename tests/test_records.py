"""Mismatch and crossing records on hand-made sign-off folders."""

import pytest

from measure import MeasureError
from measure.records import crossings, main, mismatch, production, spread, vout_limit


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


READINGS = ("vout_auto", "flag_auto", "vout_cross", "vout_boot", "vout_auto_again", "flag_auto_again",
            "vout_cross_less_boot")


def write_production(run, name, vout, flag=0, boot=None):
    """One run of the production testbench: vout in automatic mode, forced cross 10 mV above it."""
    boot = vout - 0.15 if boot is None else boot
    values = (vout, flag, vout + 0.01, boot, vout - 0.002, flag, vout + 0.01 - boot)
    folder = run / "spec" / "production" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in zip(READINGS, values)))


def production_runs(tmp_path):
    # tt has the higher vout at 0.7 V peak, and the lower cross less boot at 1.8 V peak
    for corner, vout, lift in (("tt", 0.507, 0.86), ("ss_cold", 0.468, 0.85)):
        run = tmp_path / corner
        write_production(run, f"{corner}_vdd_0.7", vout)
        write_production(run, f"{corner}_vdd_1.8", vout + 0.7, flag=1, boot=vout + lift)
        for number, offset in enumerate((0.004, -0.006, 0.001), 1):
            write_production(run, f"{corner}_vdd_0.7_sample_{number}", vout + offset)
            write_production(run, f"{corner}_vdd_1.8_sample_{number}", vout + 0.7 - offset, flag=1, boot=vout + lift)
    return [tmp_path / "tt", tmp_path / "ss_cold"]


@pytest.mark.parametrize("lowest, highest, window", [
    (0.4631, 0.5072, (0.44, 0.53)),
    (0.47, 0.51, (0.45, 0.53)),
    (-0.1642, -0.1448, (-0.19, -0.12)),
])
def test_vout_limit_rounds_outward(lowest, highest, window):
    assert vout_limit(lowest, highest) == pytest.approx(window)


def test_production_table(tmp_path):
    text, failed = production(production_runs(tmp_path))
    lines = text.splitlines()

    assert failed == []
    assert "- ss_cold, 0.7 V peak: nominal and 3 samples" in lines
    assert lines.index("| Amplitude (V peak) | Step | Reading | tt | ss_cold | Lowest (run) | Highest (run) "
                       "| Proposed limit |") > 0
    # lowest 0.468 - 0.006 at ss_cold, highest 0.507 + 0.004 at tt, each 20 mV out and rounded outward
    assert ("| 0.7 | 1. automatic from zero | vout (V) | 0.507 | 0.468 | 0.462 (ss_cold sample 2) "
            "| 0.511 (tt sample 1) | 0.44 to 0.54 V |") in lines
    assert "| 0.7 | 1. automatic from zero | flag | 0 | 0 | 0 (tt nominal) | 0 (tt nominal) | low (0) |" in lines
    # boot above cross at 1.8 V peak: a negative difference, lowest at tt and highest at ss_cold
    assert ("| 1.8 | 2 less 3 | vout (V) | -0.150 | -0.140 | -0.154 (tt sample 1) | -0.134 (ss_cold sample 2) "
            "| -0.18 to -0.11 V |") in lines
    assert "| 1.8 | 4. both pins low again | flag | 1 | 1 | 1 (tt nominal) | 1 (tt nominal) | high (1) |" in lines


def test_production_flags_that_disagree_get_no_limit(tmp_path):
    runs = production_runs(tmp_path)
    write_production(tmp_path / "ss_cold", "ss_cold_vdd_0.7_sample_2", 0.462, flag=1)

    text, failed = production(runs)

    assert failed == []
    assert ("| 0.7 | 1. automatic from zero | flag | 0 | 0 | 0 (tt nominal) | 1 (ss_cold sample 2) "
            "| no limit: high in 1 of 8 runs (ss_cold sample 2) |") in text.splitlines()
    assert "| 1.8 | 1. automatic from zero | flag | 1 | 1 | 1 (tt nominal) | 1 (tt nominal) | high (1) |" in text


def test_production_run_without_figures(tmp_path, capsys):
    runs = production_runs(tmp_path)
    (tmp_path / "tt" / "spec" / "production" / "tt_vdd_1.8_sample_3" / "post.log").write_text("")

    text, failed = production(runs)

    assert [label for label, _ in failed] == ["tt_vdd_1.8_sample_3"]
    assert "| tt_vdd_1.8_sample_3 | " in text
    assert main(["production", *map(str, runs)]) == 1
    output = capsys.readouterr()
    assert "| 0.7 | 1. automatic from zero | vout (V) |" in output.out
    assert "1 production runs left no figures" in output.err


def test_production_missing_run_folder(tmp_path, capsys):
    runs = production_runs(tmp_path)

    with pytest.raises(MeasureError, match="ff_hot/spec/production: no production runs"):
        production(runs + [tmp_path / "ff_hot"])
    assert main(["production", *map(str, runs), str(tmp_path / "ff_hot")]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("arguments", [["crossings"], ["mismatch"], ["mismatch", "ss_cold"], ["production"]])
def test_usage(capsys, arguments):
    assert main(arguments) == 2
    assert "usage" in capsys.readouterr().err
