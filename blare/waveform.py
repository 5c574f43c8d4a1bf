# ---------------------------------------------------------------------------
# waveform.py   ngspice wrdata reader and level crossings
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _parse_row(tokens, path, line_number):
    try:
        return [float(token) for token in tokens]
    except ValueError:
        raise ValueError(f"{path}:{line_number}: unparsed line {' '.join(tokens)!r}") from None


def read_wrdata(path, names):
    """Read an ngspice wrdata file into {name: (t, v)}.

    wrdata writes one (scale, value) column pair for each vector, in the
    order of its command line, and names gives the vectors in that order.
    A header from `set wr_vecnames` is accepted and must carry the same names.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if len(set(names)) != len(names):
        raise ValueError(f"repeated vector names {names}")
    if not path.is_file():
        raise ValueError(f"{path}: no such wrdata file")

    columns = 2 * len(names)
    rows = []
    header_seen = False
    with path.open() as stream:
        for line_number, line in enumerate(stream, start=1):
            tokens = line.split()
            if not tokens:
                continue
            if len(tokens) != columns:
                raise ValueError(
                    f"{path}:{line_number}: {len(tokens)} columns, expected {columns} for {len(names)} vectors"
                )

            # header of set wr_vecnames
            if not rows and not header_seen and not _is_number(tokens[0]):
                header = [token.lower() for token in tokens[1::2]]
                if header != [name.lower() for name in names]:
                    raise ValueError(f"{path}: header names {tokens[1::2]}, expected {names}")
                header_seen = True
                continue

            rows.append(_parse_row(tokens, path, line_number))

    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, a waveform needs at least 2")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise ValueError(f"{path}: non-finite value in data row {row + 1}")

    waveforms = {}
    for k, name in enumerate(names):
        t = data[:, 2 * k]
        v = data[:, 2 * k + 1]
        steps = np.diff(t)
        if np.any(steps <= 0):
            row = int(np.argmax(steps <= 0)) + 1
            raise ValueError(f"{path}: time of {name} does not increase at data row {row + 1}")
        waveforms[name] = (t, v)
    return waveforms


def _check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if len(t) != len(v):
        raise ValueError(f"{len(t)} times but {len(v)} values")
    if len(t) < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("waveform time does not strictly increase")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level on rising or falling edges.

    A sample exactly at the level counts as high, so rising and falling
    crossings always alternate.
    """
    t, v = _check_waveform(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    level = float(level)
    if not np.isfinite(level):
        raise ValueError("crossing level is not finite")

    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    # linear interpolation between the samples
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])
