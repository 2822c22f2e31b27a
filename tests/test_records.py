"""Mismatch, crossing and forced-curve records on hand-made sign-off folders."""

import re
import shutil

import pytest

from measure import MeasureError
from measure.forced import Point, boot_vout_where_cross_reaches, read_record, windows
from measure.records import config_corners, crossings, forced_record, main, mismatch, production, spread, vout_limit
from test_benches import modes_record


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


# forced-mode curves

# amplitude, PCE cross and boot, vout cross and boot: boot 30 and 8 points worse at 0.7 and
# 0.8 V peak, within 5 points at 0.9 and 1.0, and 9 and 14 points better from 1.1 V peak
CURVE = (
    (0.7, 80, 50, 0.50, 0.40),
    (0.8, 78, 70, 0.58, 0.48),
    (0.9, 75, 72, 0.65, 0.56),
    (1.0, 70, 74, 0.71, 0.64),
    (1.1, 66, 75, 0.76, 0.70),
    (1.2, 62, 76, 0.80, 0.75),
)


def curve(rows=CURVE):
    return [Point(*row) for row in rows]


def test_windows_known_edges():
    edges = windows(curve())

    assert edges.rising_low == pytest.approx(0.58)
    assert edges.rising_high == pytest.approx(0.76)
    assert edges.falling_low == pytest.approx(0.48)
    # the cross-coupled vout reaches 0.58 V at 0.8 V peak and 0.76 V at 1.1 V peak
    assert edges.falling_high == pytest.approx(0.48)
    assert edges.falling_high_late == pytest.approx(0.70)


def test_windows_with_cross_and_boot_swapped():
    swapped = [Point(amplitude, boot, cross, vout_boot, vout_cross)
               for amplitude, cross, boot, vout_cross, vout_boot in CURVE]

    edges = windows(swapped)

    # Boot leads by 30 and 8 points at 0.7 and 0.8 V peak, and cross by 9 and 14 from 1.1 V.
    assert edges.rising_low == pytest.approx(0.75)
    assert edges.rising_high == pytest.approx(0.40)
    assert edges.falling_low == pytest.approx(0.80)


@pytest.mark.parametrize("first, second, rising_low, falling_low", [
    ((0.50, 0.40), (0.58, 0.48), 0.58, 0.48),
    ((0.62, 0.52), (0.58, 0.48), 0.62, 0.52),
], ids=["higher at 0.8 V", "higher at 0.7 V"])
def test_windows_take_highest_vout_in_both_orders(first, second, rising_low, falling_low):
    rows = [CURVE[0][:3] + first, CURVE[1][:3] + second, *CURVE[2:]]

    edges = windows(curve(rows))

    assert edges.rising_low == pytest.approx(rising_low)
    assert edges.falling_low == pytest.approx(falling_low)


def test_windows_rising_held_at_070_alone():
    # boot within 5 points at 0.7 V peak still leaves the rising transition above its cross vout
    rows = [(0.7, 60, 58, 0.50, 0.45), (0.8, 58, 70, 0.55, 0.52), (0.9, 55, 72, 0.60, 0.58)]

    edges = windows(curve(rows))

    assert edges.rising_low == pytest.approx(0.50)
    assert edges.rising_high == pytest.approx(0.55)
    assert edges.falling_low is None
    assert edges.falling_high == pytest.approx(0.45)


def test_windows_boot_never_ahead():
    edges = windows(curve(CURVE[:4]))

    assert edges.rising_high is None
    assert edges.falling_high_late is None


def test_boot_vout_interpolated_where_cross_reaches():
    points = curve()

    # 0.68 V lies halfway between the cross vout at 0.9 and 1.0 V peak
    assert boot_vout_where_cross_reaches(points, 0.68) == pytest.approx(0.60)
    assert boot_vout_where_cross_reaches(points, 0.45) == pytest.approx(0.40)
    assert boot_vout_where_cross_reaches(points, 0.81) is None


def test_windows_need_070_first():
    with pytest.raises(MeasureError, match="start at 0.8 V peak"):
        windows(curve(CURVE[1:]))


def write_forced_run(run, corner, rows=CURVE):
    for amplitude, cross, boot, vout_cross, vout_boot in rows:
        folder = run / "spec" / "forced" / f"{corner}_vdd_{amplitude:g}"
        folder.mkdir(parents=True)
        modes_record(folder, [("cross", amplitude, cross, vout_cross, 0.0), ("boot", amplitude, boot, vout_boot, 0.0)],
                     name="forced")


def forced_arguments(run, csv, corners="tt,fs_room"):
    return ["forced", str(run), "--corners", corners, "--csv", str(csv), "--stamp", "stamp"]


def test_forced_record_and_csv(tmp_path, capsys):
    run = tmp_path / "run"
    write_forced_run(run, "tt")
    write_forced_run(run, "fs_room", [(amplitude, boot, cross, vout_boot, vout_cross)
                                      for amplitude, cross, boot, vout_cross, vout_boot in CURVE])
    csv = tmp_path / "forced.csv"

    assert main(forced_arguments(run, csv)) == 0
    text = capsys.readouterr().out

    assert "| tt | 0.580 to 0.760 | 0.480 to 0.480 (no width) | 0.700 |" in text
    assert "| fs_room | 0.750 to 0.400 (empty) | 0.800 to 0.800 (no width) | 0.500 |" in text
    assert "| 0.80 | 78.0 | 70.0 | -8.0 | 0.580 | 0.480 |" in text
    assert "failed" not in text

    lines = csv.read_text().splitlines()
    assert lines[0] == f"# written by python3 -m measure.records forced from {run}, stamp"
    assert lines[1] == "corner,amplitude_v,pce_cross,pce_boot,vout_cross,vout_boot,ripple_cross_mv,ripple_boot_mv"
    record = read_record(csv)
    assert list(record) == ["tt", "fs_room"]
    point = record["tt"][1]
    assert (point.amplitude, point.pce_cross, point.pce_boot) == (0.8, pytest.approx(78), pytest.approx(70))
    assert (point.vout_cross, point.vout_boot) == (pytest.approx(0.58, abs=1e-5), pytest.approx(0.48, abs=1e-5))


def test_forced_missing_corner(tmp_path, capsys):
    run = tmp_path / "run"
    write_forced_run(run, "tt")
    csv = tmp_path / "forced.csv"

    assert main(forced_arguments(run, csv)) == 1
    output = capsys.readouterr()

    assert "| fs_room | failed | failed | failed |" in output.out
    assert "| fs_room | no runs |" in output.out
    assert "| tt | 0.580 to 0.760 |" in output.out
    assert "1 corners have no whole forced curve" in output.err
    assert list(read_record(csv)) == ["tt"]


@pytest.mark.parametrize("damage, reason", [
    (lambda folder: (folder / "forced.dat").unlink(), "tt_vdd_0.9: .*forced.dat: file not found"),
    (lambda folder: (folder / "forced.dat").write_text("time vout\n0 1\n1e-6 1"), "tt_vdd_0.9: .*looks truncated"),
    (lambda folder: shutil.rmtree(folder), "no run at 0.9 V peak"),
], ids=["no waveform", "truncated", "amplitude missing"])
def test_forced_failed_run(tmp_path, capsys, damage, reason):
    run = tmp_path / "run"
    write_forced_run(run, "tt")
    write_forced_run(run, "fs_room")
    damage(run / "spec" / "forced" / "tt_vdd_0.9")
    csv = tmp_path / "forced.csv"

    assert main(forced_arguments(run, csv)) == 1
    output = capsys.readouterr().out

    assert "| tt | failed | failed | failed |" in output
    assert re.search(f"\\| tt \\| {reason}", output)
    assert "| fs_room | 0.580 to 0.760 |" in output
    record = read_record(csv)
    assert [point.amplitude for point in record["tt"]] == [0.7, 0.8, 1.0, 1.1, 1.2]


def test_forced_without_runs(tmp_path, capsys):
    assert main(forced_arguments(tmp_path, tmp_path / "forced.csv")) == 1
    assert "no forced runs" in capsys.readouterr().err
    assert not (tmp_path / "forced.csv").exists()


def test_forced_corners_from_configuration():
    assert config_corners() == ["tt", "ss_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_room", "fs_hot"]


@pytest.mark.parametrize("rows, line", [
    (CURVE[:4], "| tt | above 0.580 | 0.480 to 0.480 (no width) | none |"),
    ([(0.7, 60, 58, 0.50, 0.45), (0.8, 58, 70, 0.55, 0.52), (0.9, 55, 72, 0.60, 0.58)],
     "| tt | 0.500 to 0.550 | below 0.450 | 0.520 |"),
], ids=["boot never ahead", "no falling lower edge"])
def test_forced_record_open_edges(rows, line):
    assert line in forced_record({"tt": curve(rows)}, {}).splitlines()


def write_modes_runs(run, corners=("fs_hot", "ss_hot"), amplitudes=(0.9, 1.0, 1.1)):
    for corner in corners:
        for index, amplitude in enumerate(amplitudes):
            folder = run / "spec" / "modes" / f"{corner}_vdd_{amplitude:g}"
            folder.mkdir(parents=True)
            cross, boot = 70 - 4 * index, 64 + 4 * index
            auto = cross if corner == "ss_hot" else boot
            (folder / "post.log").write_text(
                f"pce_auto_rising = {auto}\npce_auto = {auto}\npce_cross = {cross}\npce_boot = {boot}\n"
                f"auto_vs_best = {auto - max(cross, boot)}\nflag_edges = {index if corner == 'fs_hot' else 0}\n")


def test_crossings_with_skews_and_modes(tmp_path):
    write_crossing_run(tmp_path)
    for corner, (vt, vt_down) in {"fs_hot": (0.48, 0.47), "sf_cold": (0.71, 0.56)}.items():
        folder = tmp_path / "spec" / "detector" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"vt = {vt}\nvt_down = {vt_down}\nhysteresis_mv = {1000 * (vt - vt_down)}\n")
    write_modes_runs(tmp_path)

    lines = crossings(tmp_path).splitlines()

    assert "| fs_hot | 0.480 | 0.470 | 10 |" in lines
    assert "| sf_cold | 0.710 | 0.560 | 150 |" in lines
    first = lines.index("| Corner | Amplitude (V peak) | Forced cross (%) | Forced boot (%) | Automatic (%) "
                        "| Automatic less best (points) | Flag edges |")
    assert lines[first + 2:first + 8] == [
        "| fs_hot | 0.9 | 70.0 | 64.0 | 64.0 | -6.0 | 0 |",
        "| fs_hot | 1 | 66.0 | 68.0 | 68.0 | 0.0 | 1 |",
        "| fs_hot | 1.1 | 62.0 | 72.0 | 72.0 | 0.0 | 2 |",
        "| ss_hot | 0.9 | 70.0 | 64.0 | 70.0 | 0.0 | 0 |",
        "| ss_hot | 1 | 66.0 | 68.0 | 66.0 | -2.0 | 0 |",
        "| ss_hot | 1.1 | 62.0 | 72.0 | 62.0 | -10.0 | 0 |",
    ]


def test_crossings_modes_run_without_figures(tmp_path):
    write_crossing_run(tmp_path)
    write_modes_runs(tmp_path, corners=("fs_hot",))
    (tmp_path / "spec" / "modes" / "fs_hot_vdd_1" / "post.log").write_text("pce_auto = 68\n")

    text = crossings(tmp_path)

    assert "| fs_hot | 1 | no figures: " in text
    assert "no pce_cross, pce_boot, auto_vs_best, flag_edges" in text
    assert "| fs_hot | 1.1 | 62.0 | 72.0 | 72.0 | 0.0 | 2 |" in text
