# ---------------------------------------------------------------------------
# dco.py   DCO tuning table, band overlap and code search
# ---------------------------------------------------------------------------

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COARSE_CODES = 32
MEDIUM_CODES = 256
FINE_CODES   = 65
FINE_MID     = 32
MEDIUM_MID   = 128
FINE_BAND    = (8, 56)

BAND_LOW  = (0, 0)
BAND_MID  = (MEDIUM_MID, FINE_MID)
BAND_HIGH = (MEDIUM_CODES - 1, FINE_CODES - 1)

CSV_HEADER = ["coarse", "medium", "fine", "frequency_hz"]


# ---------------------------------------------------------------------------
# Tuning table
# ---------------------------------------------------------------------------

def _code(value, what, count):
    if isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{what} code must be a whole number, not {value!r}")
    if isinstance(value, (float, np.floating)):
        if not (math.isfinite(value) and value == round(value)):
            raise ValueError(f"{what} code must be a whole number, not {value!r}")
        value = int(value)
    if not isinstance(value, (int, np.integer)):
        raise ValueError(f"{what} code must be a whole number, not {value!r}")
    if not 0 <= value < count:
        raise ValueError(f"{what} code {value} is outside 0 to {count - 1}")
    return int(value)


def bank_levels(coarse, medium, fine, enable=1):
    """Logic level of every DCO control input, in the order of the DCO's ports.

    EN, then coarse C0 to C4 and medium M0 to M7 in binary with bit 0 first,
    then the fine bank F0 to F63 as a thermometer: F0 to F(fine-1) are set.
    """
    coarse = _code(coarse, "coarse", COARSE_CODES)
    medium = _code(medium, "medium", MEDIUM_CODES)
    fine = _code(fine, "fine", FINE_CODES)
    if enable not in (0, 1):
        raise ValueError(f"enable must be 0 or 1, not {enable!r}")
    levels = {"EN": int(enable)}
    levels |= {f"C{i}": (coarse >> i) & 1 for i in range(5)}
    levels |= {f"M{i}": (medium >> i) & 1 for i in range(8)}
    levels |= {f"F{i}": int(i < fine) for i in range(FINE_CODES - 1)}
    return levels


def _frequency(value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"frequency is not a number: {value!r}") from None
    if not (math.isfinite(number) and number > 0):
        raise ValueError(f"frequency must be positive and finite, not {value!r}")
    return number


def tuning_table(rows):
    """Map (coarse, medium, fine) to frequency in Hz from rows of four values."""
    table = {}
    for index, row in enumerate(rows):
        row = tuple(row)
        if len(row) != 4:
            raise ValueError(f"row {index} has {len(row)} fields, expected coarse, medium, fine, frequency")
        key = (_code(row[0], "coarse", COARSE_CODES), _code(row[1], "medium", MEDIUM_CODES),
               _code(row[2], "fine", FINE_CODES))
        frequency = _frequency(row[3])
        if key in table and table[key] != frequency:
            raise ValueError(f"codes {key} appear twice with different frequencies")
        table[key] = frequency
    if not table:
        raise ValueError("tuning table is empty")
    return table


def write_csv(path, table):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(CSV_HEADER)
        for key in sorted(table):
            writer.writerow([*key, f"{table[key]:.6e}"])


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such tuning table")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or [word.strip() for word in lines[0]] != CSV_HEADER:
        raise ValueError(f"{path}: header must be {','.join(CSV_HEADER)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if not words:
            continue
        if len(words) != 4:
            raise ValueError(f"{path}:{number}: {len(words)} fields, expected 4")
        try:
            rows.append([int(words[0]), int(words[1]), int(words[2]), float(words[3])])
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed line {','.join(words)!r}") from None
    return tuning_table(rows)


def _lookup(table, key):
    try:
        return table[key]
    except KeyError:
        raise ValueError(f"tuning table has no point at coarse {key[0]}, medium {key[1]}, fine {key[2]}") from None


# ---------------------------------------------------------------------------
# Range, bands and steps
# ---------------------------------------------------------------------------

def frequency_range(table):
    values = list(table.values())
    return min(values), max(values)


@dataclass(frozen=True)
class BandOverlap:
    worst_pct: float
    worst_coarse: int
    shares_pct: tuple


def band_overlap(table, low=BAND_LOW, mid=BAND_MID, high=BAND_HIGH):
    """Least overlap of the bands of coarse codes c and c + 1, in % of the band step.

    A band runs from its low (medium, fine) point to its high point. The step
    is the distance between the mid points, and the overlap is the top of
    band c less the bottom of band c + 1. Every code must be present, and a
    band step that is not positive means the coarse bank is not monotonic.
    """
    shares = []
    for coarse in range(COARSE_CODES - 1):
        step = _lookup(table, (coarse + 1, *mid)) - _lookup(table, (coarse, *mid))
        if step <= 0:
            raise ValueError(f"coarse code {coarse + 1} does not raise the frequency above code {coarse}")
        overlap = _lookup(table, (coarse, *high)) - _lookup(table, (coarse + 1, *low))
        shares.append(100.0 * overlap / step)
    worst = int(np.argmin(shares))
    return BandOverlap(worst_pct=float(shares[worst]), worst_coarse=worst, shares_pct=tuple(shares))


def code_step(table, start, stop):
    """Frequency change per code in Hz between two points that differ in one code."""
    start, stop = tuple(start), tuple(stop)
    changed = [index for index in range(3) if start[index] != stop[index]]
    if len(changed) != 1:
        raise ValueError(f"points {start} and {stop} must differ in exactly one code")
    axis = changed[0]
    return (_lookup(table, stop) - _lookup(table, start)) / (stop[axis] - start[axis])


def nearest_coarse(table, target, mid=BAND_MID):
    """Coarse code whose mid point lies nearest the target frequency."""
    target = _frequency(target)
    candidates = [(abs(frequency - target), key[0]) for key, frequency in table.items() if key[1:] == tuple(mid)]
    if not candidates:
        raise ValueError(f"tuning table has no point at medium {mid[0]}, fine {mid[1]}")
    return min(candidates)[1]


# ---------------------------------------------------------------------------
# Code search
# ---------------------------------------------------------------------------

def medium_for(target, points):
    """Medium code for the target from (medium, frequency) points at one coarse and fine code.

    The period is close to linear in the loading, so it is interpolated
    linearly in the medium code between the two points that bracket the
    target, or extrapolated from the nearest pair and clipped to the bank.
    """
    target = _frequency(target)
    pairs = sorted((_code(code, "medium", MEDIUM_CODES), _frequency(frequency)) for code, frequency in points)
    codes = [code for code, _ in pairs]
    if len(set(codes)) != len(codes) or len(codes) < 2:
        raise ValueError("at least two distinct medium codes are needed")
    periods = [1.0 / frequency for _, frequency in pairs]
    if any(later >= earlier for earlier, later in zip(periods, periods[1:])):
        raise ValueError("frequency does not rise with the medium code")

    goal = 1.0 / target
    index = int(np.searchsorted(-np.array(periods), -goal))
    index = min(max(index, 1), len(codes) - 1)
    (code_a, period_a), (code_b, period_b) = (codes[index - 1], periods[index - 1]), (codes[index], periods[index])
    code = code_a + (goal - period_a) * (code_b - code_a) / (period_b - period_a)
    return int(min(max(round(code), 0), MEDIUM_CODES - 1))


def fine_for(target, frequency_at_mid, gain, mid=FINE_MID):
    """Fine code that moves the frequency at the mid code onto the target."""
    target = _frequency(target)
    frequency_at_mid = _frequency(frequency_at_mid)
    gain = float(gain)
    if not (math.isfinite(gain) and gain > 0):
        raise ValueError(f"fine gain must be positive and finite, not {gain!r}")
    return mid + int(round((target - frequency_at_mid) / gain))


# ---------------------------------------------------------------------------
# Simulation log
# ---------------------------------------------------------------------------

def parse_log(text, points, min_swing):
    """Frequency of each point of a tuning deck from its ngspice log.

    Each point prints a marker line and the measures cycles (how many were
    counted), ta and tb (the rising crossings that bound them) and high and
    low (the extremes between them). A measure that failed keeps its start
    value of -1.
    """
    names = ("cycles", "ta", "tb", "high", "low")
    found = {}
    current = None
    for line in text.splitlines():
        match = re.match(r"point (\d+) (\d+) (\d+) (\d+)\s*$", line)
        if match:
            current = int(match[1])
            found[current] = {"codes": (int(match[2]), int(match[3]), int(match[4]))}
            continue
        match = re.match(r"\s*(cycles|ta|tb|high|low) = (\S+)\s*$", line)
        if match and current is not None:
            try:
                found[current][match[1]] = float(match[2])
            except ValueError:
                raise ValueError(f"point {current}: unparsed measure {line.strip()!r}") from None

    frequencies = {}
    for index, point in enumerate(points):
        point = tuple(point)
        values = found.get(index)
        if values is None or any(name not in values for name in names):
            raise ValueError(f"point {index} (codes {point}) left no measures")
        if values["codes"] != point:
            raise ValueError(f"point {index} reports codes {values['codes']}, expected {point}")
        cycles, start, stop = values["cycles"], values["ta"], values["tb"]
        if not (cycles >= 1 and cycles == round(cycles)):
            raise ValueError(f"point {index} (codes {point}) counted {cycles} cycles")
        if not (math.isfinite(start) and math.isfinite(stop)) or min(start, stop) < 0 or stop <= start:
            raise ValueError(f"point {index} (codes {point}) did not oscillate")
        swing = values["high"] - values["low"]
        if not swing >= min_swing:
            raise ValueError(f"point {index} (codes {point}) swings only {swing:.3f} V")
        frequencies[point] = cycles / (stop - start)
    return frequencies
