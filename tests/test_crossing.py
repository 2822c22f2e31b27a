"""Known answers for the forced-mode crossing and the README tables."""

import pytest

from measure import MeasureError
from measure.crossing import AMPLITUDES, CORNERS, forced_crossing, main, read_figures, tables, windows


def test_crossing_unequal_leads():
    # cross leads by 3 points at 1.0 V and trails by 9 at 1.2 V, so a quarter of the way
    points = [(1.0, 70.0, 67.0, 0.60, 0.50), (1.2, 62.0, 71.0, 0.80, 0.70)]

    amplitude, pce, vout_cross, vout_boot = forced_crossing(points)

    assert amplitude == pytest.approx(1.05)
    assert pce == pytest.approx(68.0)
    assert vout_cross == pytest.approx(0.65)
    assert vout_boot == pytest.approx(0.55)


def test_crossing_takes_the_first():
    points = [(0.7, 80, 50, 0.5, 0.3), (0.9, 60, 70, 0.6, 0.5), (1.1, 75, 70, 0.7, 0.6), (1.3, 60, 75, 0.8, 0.8)]

    assert forced_crossing(points)[0] == pytest.approx(0.7 + 0.2 * 30 / 40)


@pytest.mark.parametrize("cross, boot", [((80, 70), (50, 60)), ((50, 60), (80, 70))])
def test_no_crossing_fails(cross, boot):
    # boot ahead all along, or cross ahead all along, in both orders
    points = [(0.7, cross[0], boot[0], 0.5, 0.4), (0.9, cross[1], boot[1], 0.6, 0.5)]

    with pytest.raises(MeasureError):
        forced_crossing(points)


def test_swapped_curves_fail():
    points = [(1.0, 70.0, 67.0, 0.60, 0.50), (1.2, 62.0, 71.0, 0.80, 0.70)]
    swapped = [(a, boot, cross, vb, vc) for a, cross, boot, vc, vb in points]

    with pytest.raises(MeasureError):
        forced_crossing(swapped)


def test_falling_amplitudes_fail():
    with pytest.raises(MeasureError):
        forced_crossing([(1.2, 70, 60, 0.6, 0.5), (1.0, 60, 70, 0.7, 0.6)])


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def synthetic_run(root):
    # cross falls 10 points and boot rises 10 points a step, so they meet at 1.0 V peak
    for corner in CORNERS:
        for index, amplitude in enumerate(AMPLITUDES):
            cross, boot = 85 - 10 * index, 55 + 10 * index
            write(root / "spec" / "modes" / f"{corner}_vdd_{amplitude}" / "post.log",
                  f"pce_auto = {max(cross, boot) - 1}\npce_cross = {cross}\npce_boot = {boot}\n"
                  f"vout_cross = {0.5 + 0.1 * index}\nvout_boot = {0.4 + 0.1 * index}\n")
        write(root / "spec" / "sweep" / corner / "post.log", "toggles = 2\nvt_up = 0.8\nvt_down = 0.6\n")


def test_tables_known_answer(tmp_path):
    synthetic_run(tmp_path)

    text = tables(tmp_path)

    assert "| 0.7 | 85.0 | 55.0 | 84.0 |" in text
    assert "| tt | 1.00 | 70 | 0.800 | 0.600 to 0.700 | 0.600 | 0.500 to 0.700 |" in text


def test_tables_missing_sweep_fails(tmp_path, capsys):
    synthetic_run(tmp_path)
    (tmp_path / "spec" / "sweep" / "ff_hot" / "post.log").unlink()

    assert main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_tables_missing_figure_fails(tmp_path):
    synthetic_run(tmp_path)
    write(tmp_path / "spec" / "modes" / "tt_vdd_1.1" / "post.log", "pce_cross = 60\npce_boot = 70\n")

    with pytest.raises(MeasureError, match="pce_auto"):
        tables(tmp_path)


@pytest.mark.parametrize("text", ["pce = 7O.1\n", "pce 70.1\n", "measure: error: no run\n"])
def test_garbled_figures_fail(tmp_path, text):
    write(tmp_path / "post.log", text)

    with pytest.raises(MeasureError):
        read_figures(tmp_path / "post.log")


def test_missing_figures_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_figures(tmp_path / "post.log")


def test_windows_known_answer():
    # boot 8 points worse at 0.7 V, within 5 at 0.9 V, cross 7 points worse at 1.1 V
    points = [(0.7, 80, 72, 0.50, 0.35), (0.9, 72, 70, 0.62, 0.55), (1.1, 64, 71, 0.72, 0.70)]

    rising, falling = windows(points, 0.67)

    assert rising == pytest.approx((0.50, 0.72))
    assert falling == pytest.approx((0.35, 0.625))


def test_windows_boot_worse_at_higher_amplitude_raises_floor():
    points = [(0.7, 80, 72, 0.50, 0.35), (0.9, 80, 60, 0.62, 0.45), (1.1, 64, 71, 0.72, 0.70)]

    rising, falling = windows(points, 0.70)

    assert rising[0] == pytest.approx(0.62)
    assert falling[0] == pytest.approx(0.45)


def test_windows_without_a_cross_worse_amplitude_have_no_ceiling():
    points = [(0.7, 80, 72, 0.50, 0.35), (0.9, 72, 70, 0.62, 0.55)]

    assert windows(points, 0.55)[0][1] == float("inf")


@pytest.mark.parametrize("rising", [0.40, 0.80])
def test_windows_rising_outside_curve_fails(rising):
    points = [(0.7, 80, 72, 0.50, 0.35), (0.9, 72, 70, 0.62, 0.55)]

    with pytest.raises(MeasureError, match="outside the cross-coupled vout"):
        windows(points, rising)


def test_windows_swapped_amplitudes_fail():
    points = [(0.9, 72, 70, 0.62, 0.55), (0.7, 80, 72, 0.50, 0.35)]

    with pytest.raises(MeasureError, match="must rise"):
        windows(points, 0.55)
