"""Reading ngspice wrdata files."""

from pathlib import Path

import numpy as np


class WaveformError(RuntimeError):
    """A waveform file is missing, truncated or garbled."""


def read_wrdata(path, columns=None):
    """Return {name: array} from a wrdata file written with wr_vecnames and wr_singlescale.

    The first column is the scale (time or frequency). Every named column must be
    present, and every row must be complete and finite.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")

    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path}: {len(lines)} lines, too short to hold a waveform")

    names = lines[0].split()
    width = len(names)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header has {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: values that are not finite")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise WaveformError(f"{path}: the scale column does not rise")

    table = {name.lower(): data[:, index] for index, name in enumerate(names)}
    for name in columns or []:
        if name.lower() not in table:
            raise WaveformError(f"{path}: no column {name}")
    return table
