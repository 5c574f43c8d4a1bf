# ---------------------------------------------------------------------------
# tdc_code.py   ngspice binary raw reading for the TDC bench
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np


def read_raw(path):
    """Real vectors of an ngspice binary raw file as {lower-case name: array}."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()

    count = points = None
    names = []
    in_variables = False
    for line in header:
        if line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path}: complex data is not read here")
        if line.startswith("No. Variables:"):
            count = int(line.split(":", 1)[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":", 1)[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables:
            words = line.split()
            if len(words) >= 3:
                names.append(words[1].lower())
    if count is None or points is None or len(names) != count:
        raise ValueError(f"{path}: header names {len(names)} of {count} variables")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise ValueError(f"{path}: {len(body)} data bytes, expected {8 * count * points}")
    table = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")
    return {name: table[:, k].copy() for k, name in enumerate(names)}
