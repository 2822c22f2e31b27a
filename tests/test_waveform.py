"""Reading wrdata files, and refusing damaged ones."""

from pathlib import Path

import numpy as np
import pytest

from measure import WaveformError, read_waveform
from measure.__main__ import main

CASES = Path(__file__).parent / "cases"

HEADER = " time            vout            i_out          \n"
ROW = " {:.8e}  1.20000000e+00  1.00000000e-03 \n"


def good_rows(count=40, step=1e-9):
    return "".join(ROW.format(index * step) for index in range(count))


def test_reads_ngspice_rows():
    wave = read_waveform(CASES / "ngspice_rows.dat", ("vout", "i_out"))

    assert wave.names == ["time", "vout", "i_out"]
    assert len(wave.time) == 6
    assert wave.time[2] == wave.time[3] == pytest.approx(30e-12)
    assert wave["vout"][1] == pytest.approx(6.28318530e-05)
    assert wave["i_out"][-1] == pytest.approx(-2.5e-7)


def test_unknown_column_is_named(tmp_path):
    path = tmp_path / "rectify.dat"
    path.write_text(HEADER + good_rows())
    wave = read_waveform(path)

    with pytest.raises(WaveformError, match="no column named gate"):
        wave["gate"]


def after_good_rows(last):
    return HEADER + good_rows(10) + last


# Each damaged file must fail in the reader with its own message, and the
# command must exit non-zero without printing a figure.
DAMAGED = {
    "empty": ("", "file is empty"),
    "blank": ("\n\n  \n", "file is empty"),
    "header only": (HEADER, "no data rows"),
    "no header": (good_rows(), "first line must name the vectors"),
    "truncated last line": (after_good_rows(" 1.00000000e-08  1.2000"), "truncated"),
    "short row": (after_good_rows(" 1.0e-08  1.2\n"), "line 12 has 2 fields where the header names 3"),
    "long row": (after_good_rows(" 1.0e-08 1.2 1e-3 7\n"), "line 12 has 4 fields"),
    "garbled field": (after_good_rows(" 1.0e-08  1.2O0e+00 1e-3\n"), "line 12, column vout: '1.2O0e\\+00' is not a number"),
    "fortran exponent": (after_good_rows(" 1.0e-08  1.2D+00 1e-3\n"), "column vout: '1.2D\\+00' is not a number"),
    "underscore": (after_good_rows(" 1.0e-08  1_2 1e-3\n"), "column vout: '1_2' is not a number"),
    "nan": (after_good_rows(" 1.0e-08  nan 1e-3\n"), "line 12, column vout holds nan"),
    "negative nan": (after_good_rows(" 1.0e-08  1.2 -nan\n"), "column i_out holds -nan"),
    "inf": (after_good_rows(" 1.0e-08  inf 1e-3\n"), "column vout holds inf"),
    "time backwards": (after_good_rows(" 5.0e-09  1.2 1e-3\n"), "time goes backwards at line 12"),
    "repeated column": (" time vout vout\n 0 1 1\n 1e-9 1 1\n", "column vout appears more than once"),
    "no time span": (HEADER + ROW.format(0.0) + ROW.format(0.0), "spans no time"),
}


@pytest.mark.parametrize("case", list(DAMAGED))
def test_damaged_file_fails(tmp_path, capsys, case):
    text, problem = DAMAGED[case]
    path = tmp_path / "idle.dat"
    path.write_text(text.replace("vout", "i_supply"))

    with pytest.raises(WaveformError, match=problem.replace("vout", "i_supply")) as caught:
        read_waveform(path)
    assert str(path) in str(caught.value)

    assert main(["idle", "--dir", str(tmp_path)]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert str(path) in output.err


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(WaveformError, match="file not found"):
        read_waveform(tmp_path / "idle.dat")

    assert main(["idle", "--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_missing_column_fails(tmp_path, capsys):
    path = tmp_path / "rectify.dat"
    path.write_text(HEADER + good_rows())

    with pytest.raises(WaveformError, match="missing column rf_p, rf_n, i_p, i_n, amplitude"):
        read_waveform(path, ("rf_p", "rf_n", "i_p", "i_n", "vout", "i_out", "amplitude"))

    assert main(["rectify", "--dir", str(tmp_path)]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "missing column" in output.err


def test_repeated_time_is_accepted(tmp_path):
    path = tmp_path / "idle.dat"
    path.write_text(" time i_supply\n 0 1\n 1e-9 2\n 1e-9 3\n 2e-9 4\n")

    wave = read_waveform(path, ("i_supply",))

    assert np.array_equal(wave.time, [0, 1e-9, 1e-9, 2e-9])
