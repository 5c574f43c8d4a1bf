# ---------------------------------------------------------------------------
# tdc_code.py   TDC output decoding and ngspice binary raw reading
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

STAGES = 16
LAPS_FULL = 3


# ---------------------------------------------------------------------------
# Output decoding
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Conversion:
    sign: int
    position: int
    lap: int
    done: int
    raw: int
    valid: bool


def position(samplers):
    """Stage where the pulse died: Q[i] high and Q[i+1] low, wrapping.

    Several such stages are ORed, as the fat-tree encoder does, and the
    pattern is then marked invalid. No high sampler gives 0, also invalid.
    """
    bits = [int(bit) for bit in samplers]
    if len(bits) != STAGES or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"samplers must be {STAGES} bits of 0 or 1, not {samplers!r}")
    ends = [i for i in range(STAGES) if bits[i] and not bits[(i + 1) % STAGES]]
    value = 0
    for index in ends:
        value |= index
    return value, len(ends) == 1


def decode(sign, samplers, lap_bits, done):
    """Raw code 16*LAP + position from one capture of the TDC outputs."""
    if sign not in (0, 1) or done not in (0, 1):
        raise ValueError(f"sign and done must be 0 or 1, not {sign!r} and {done!r}")
    if len(lap_bits) != 3 or any(bit not in (0, 1) for bit in lap_bits):
        raise ValueError(f"lap must be three bits, LSB first, not {lap_bits!r}")
    lap = lap_bits[0] + 2 * lap_bits[1] + 4 * lap_bits[2]
    stage, single = position(samplers)
    return Conversion(sign, stage, lap, done, STAGES * lap + stage, single)


def full_scale(offset):
    """Magnitude of the saturated code, one beyond the largest raw code."""
    return STAGES * LAPS_FULL - offset


def signed_code(conversion, offset):
    """Mid-tread code: sign * (raw - offset), full scale when DONE is low."""
    if not isinstance(offset, (int, np.integer)) or isinstance(offset, bool):
        raise ValueError(f"offset must be an integer, not {offset!r}")
    magnitude = full_scale(offset) if not conversion.done else conversion.raw - offset
    return magnitude if conversion.sign else -magnitude


# ---------------------------------------------------------------------------
# ngspice binary raw files
# ---------------------------------------------------------------------------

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
