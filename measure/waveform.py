"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import io
import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A figure that can't be measured from the files given."""


class WaveformError(MeasureError):
    """A wrdata file that is missing, damaged or too short."""


class Waveform:
    def __init__(self, path, names, data, scale="time"):
        self.path = Path(path)
        self.names = list(names)
        self.data = data

        if scale == "time" and (len(self.data) < 2 or self.time[-1] <= self.time[0]):
            raise WaveformError(f"{self.path}: the record spans no time")

    @property
    def time(self):
        return self.data[:, 0]

    def __getitem__(self, name):
        if name not in self.names:
            raise WaveformError(f"{self.path}: no column named {name}")
        return self.data[:, self.names.index(name)]


def read_waveform(path, columns=(), scale="time"):
    """Columns of a wrdata file. A DC sweep's scale is v-sweep, and repeats itself in a nested sweep."""
    path = Path(path)
    try:
        raw = path.read_bytes()
    except FileNotFoundError:
        raise WaveformError(f"{path}: file not found") from None
    except OSError as error:
        raise WaveformError(f"{path}: can't be read ({error.strerror})") from None

    if not raw.strip():
        raise WaveformError(f"{path}: file is empty")

    # ngspice ends every row with a newline, so a missing one means the
    # writer was cut off, possibly in the middle of a number.
    if not raw.endswith(b"\n"):
        raise WaveformError(f"{path}: the last line has no line end, the file looks truncated")

    # header
    header, _, body = raw.partition(b"\n")
    names = header.decode("ascii", errors="replace").split()
    if not names or names[0] != scale:
        raise WaveformError(
            f"{path}: the first line must name the vectors, starting with {scale} "
            f"(found {header.strip()[:40]!r}), so wr_vecnames and wr_singlescale must be set"
        )
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveformError(f"{path}: column {', '.join(repeated)} appears more than once")
    missing = [name for name in columns if name not in names]
    if missing:
        raise WaveformError(f"{path}: missing column {', '.join(missing)}")
    if not body.strip():
        raise WaveformError(f"{path}: no data rows below the header")

    # The fast parser only tells that something is wrong. The slow search
    # below then finds the line and says what it is.
    try:
        data = np.loadtxt(io.BytesIO(body), ndmin=2, comments=None, dtype=float)
    except ValueError:
        data = None
    damaged = (
        data is None
        or data.shape[1] != len(names)
        or not np.isfinite(data).all()
        or (scale == "time" and (np.diff(data[:, 0]) < 0).any())
    )
    if damaged:
        raise _diagnose(path, names, body, scale == "time")

    return Waveform(path, names, data, scale)


def _diagnose(path, names, body, ordered):
    previous = -math.inf
    for number, line in enumerate(body.decode("ascii", errors="replace").splitlines(), start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            return WaveformError(
                f"{path}: line {number} has {len(fields)} fields where the header names {len(names)}"
            )

        # float() reads "1_0" as 10, where the fast parser refuses it.
        for name, field in zip(names, fields):
            try:
                value = float(field.replace("_", "!"))
            except ValueError:
                return WaveformError(f"{path}: line {number}, column {name}: {field!r} is not a number")
            if not math.isfinite(value):
                return WaveformError(f"{path}: line {number}, column {name} holds {field}")

        time = float(fields[0])
        if ordered and time < previous:
            return WaveformError(
                f"{path}: time goes backwards at line {number} ({previous:.9g} s to {time:.9g} s)"
            )
        previous = time
    return WaveformError(f"{path}: the rows can't be read as numbers")
