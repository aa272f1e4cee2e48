import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays for the requested columns, time included.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} (has {' '.join(names)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: not finite: {line.strip()}")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two rows")

    data = np.array(rows)
    table = {name: data[:, names.index(name)] for name in columns}
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    table["time"] = time
    return table
