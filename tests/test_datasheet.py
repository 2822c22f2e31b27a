"""Electrical characteristics from a synthetic sign-off run."""

import pytest

from measure import MeasureError
from measure.datasheet import CHARACTERISTICS, MODEL_PARAMETERS, main, model_agreement, model_parameters, spread, table

CORNERS = ("tt", "ss_cold", "ff_hot")


def make_run(root, values=None):
    """Every testbench folder of the table, each figure = base + offset of its corner."""
    offsets = {"tt": 0.0, "ss_cold": -2.0, "ff_hot": 3.0}
    values = values or {}
    for _, bench, amplitude, figure, _, _ in CHARACTERISTICS:
        for corner in CORNERS:
            folder = root / "spec" / bench / (f"{corner}_vdd_{amplitude}" if amplitude else corner)
            folder.mkdir(parents=True, exist_ok=True)
            name = "command.log" if bench == "model" else "post.log"
            path = folder / name
            lines = path.read_text().splitlines() if path.exists() else []
            if bench == "model":
                pce = values.get(("model", corner), 70.0 + offsets[corner])
                lines = [f"pce_model = {pce}", "pce_transistors = 70", "pce_error = 1",
                         f"vout_model = {0.6 + offsets[corner] / 100}", "vout_transistors = 0.6",
                         f"g_off = {5e-6 + offsets[corner] * 1e-6}"]
                lines += [f"{figure} = {1 + offsets[corner]}" for _, figure, _ in MODEL_PARAMETERS
                          if figure != "g_off_us"]
            elif not any(line.startswith(f"{figure} =") for line in lines):
                lines.append(f"{figure} = {values.get((figure, corner), 10.0 + offsets[corner])}")
            path.write_text("\n".join(lines) + "\n")
    return root


def test_spread_gives_typical_least_and_greatest(tmp_path):
    run = make_run(tmp_path)
    assert spread(run, "rectify", "0.85", "pce") == (10.0, (8.0, "ss_cold"), (13.0, "ff_hot"))


def test_spread_holds_for_the_other_order(tmp_path):
    run = make_run(tmp_path, {("pce", "ss_cold"): 14.0, ("pce", "ff_hot"): 6.0})
    assert spread(run, "rectify", "0.85", "pce") == (10.0, (6.0, "ff_hot"), (14.0, "ss_cold"))


def test_model_rows_give_the_signed_difference(tmp_path):
    run = make_run(tmp_path, {("model", "tt"): 68.5, ("model", "ss_cold"): 71.0, ("model", "ff_hot"): 70.0})
    assert spread(run, "model", "1.8", "pce_model_less") == (-1.5, (-1.5, "tt"), (1.0, "ss_cold"))


def test_table_has_a_row_each(tmp_path):
    text = table(make_run(tmp_path))
    lines = text.splitlines()
    assert len(lines) == len(CHARACTERISTICS) + 4
    assert "| " not in text
    assert "8.0 (ss_cold)" in text and "13.0 (ff_hot)" in text


def test_missing_folder_fails(tmp_path):
    run = make_run(tmp_path)
    for path in (run / "spec" / "sweep" / "ff_hot").iterdir():
        path.unlink()
    with pytest.raises(MeasureError, match="no post.log"):
        table(run)


def test_missing_figure_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "rectify" / "tt_vdd_0.7" / "post.log").write_text("pce = 1\n")
    with pytest.raises(MeasureError, match="no figure"):
        table(run)


def test_garbled_line_fails(tmp_path, capsys):
    run = make_run(tmp_path)
    (run / "spec" / "modes" / "ss_cold_vdd_1.3" / "post.log").write_text("pce_auto = seventy\n")
    assert main([str(run)]) == 1
    assert "not" in capsys.readouterr().err


def test_model_parameters_by_corner(tmp_path):
    text = model_parameters(make_run(tmp_path))
    row = next(line for line in text.splitlines() if line.startswith("g_off (uS/V)"))
    assert row.split()[2:] == ["5.00", "3.00", "8.00"]
    row = next(line for line in text.splitlines() if line.startswith("vt_up (V)"))
    assert row.split()[2:] == ["1.000", "-1.000", "4.000"]


def test_model_agreement_gives_both_amplitudes(tmp_path):
    text = model_agreement(make_run(tmp_path))
    rows = [line.split() for line in text.splitlines() if line.startswith(("tt", "ss_cold", "ff_hot"))]
    assert [row[:2] for row in rows] == [[corner, amplitude] for corner in CORNERS for amplitude in ("0.85", "1.8")]
    assert rows[2][2:5] == ["70.0", "68.0", "-2.0"]


def test_model_parameters_fail_without_a_figure(tmp_path):
    run = make_run(tmp_path)
    path = run / "spec" / "model" / "ff_hot_vdd_1.8" / "command.log"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("leak_ua")) + "\n")
    with pytest.raises(MeasureError, match="leak_ua"):
        model_parameters(run)
