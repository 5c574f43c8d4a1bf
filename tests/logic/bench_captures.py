# ---------------------------------------------------------------------------
# bench_captures.py   Captured TDC words through the RTL decoder
# ---------------------------------------------------------------------------
import csv
import os

import cocotb

from bench_decode import matches_copy

LAP_BITS = ("lapa1", "lapa2", "lapb1", "lapb2")


def captured_words(path):
    """(sign, samples, laps, done) of every row of a TDC capture file, after its leading comment lines."""
    with open(path, newline="") as stream:
        lines = stream.read().splitlines()
    comments = 0
    while comments < len(lines) and lines[comments].startswith("#"):
        comments += 1
    rows = list(csv.DictReader(lines[comments:]))
    if not rows:
        raise ValueError(f"{path}: no rows")
    words = []
    for number, row in enumerate(rows, start=comments + 2):
        try:
            words.append(capture_of(row))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}:{number}: {error!r}") from None
    return words


def capture_of(row):
    """One row, with samples as an integer or as Q0..Q15, laps as an integer or LAPA1..LAPB2."""
    if None in row or None in row.values():
        raise ValueError("row length differs from the header")
    row = {name.strip().lower(): value.strip() for name, value in row.items()}
    if "samples" in row:
        samples = int(row["samples"], 0)
    else:
        samples = sum(bit(row[f"q{i}"]) << i for i in range(16))
    if "laps" in row:
        laps = int(row["laps"], 0)
    else:
        laps = sum(bit(row[name]) << i for i, name in enumerate(LAP_BITS))
    if not 0 <= samples < 1 << 16 or not 0 <= laps < 16:
        raise ValueError(f"samples {samples} or laps {laps} out of range")
    return bit(row["sign"]), samples, laps, bit(row["done"])


def bit(text):
    value = int(text)
    if value not in (0, 1):
        raise ValueError(f"{text!r} is not a bit")
    return value


@cocotb.test()
async def captured_words_match_the_copy(dut):
    path = os.environ["BLARE_CAPTURES"]
    words = captured_words(path)
    for sign, samples, laps, done in words:
        for offset in (0, 6):
            await matches_copy(dut, sign, samples, laps, done, offset)
    dut._log.info(f"{path}: {len(words)} captured words compared at two offsets")
