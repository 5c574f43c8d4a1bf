# ---------------------------------------------------------------------------
# bench_captures.py   Captured TDC words through the RTL decoder
# ---------------------------------------------------------------------------
import csv
import os

import cocotb

from bench_decode import matches_copy


def captured_words(path):
    """(sign, samples, lap, done) of every row of a TDC capture file, after its leading comment lines."""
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
    """One row, with samples as an integer or as Q0..Q15, lap as an integer or LAP0..LAP2."""
    if None in row or None in row.values():
        raise ValueError("row length differs from the header")
    row = {name.strip().lower(): value.strip() for name, value in row.items()}
    if "samples" in row:
        samples = int(row["samples"], 0)
    else:
        samples = sum(bit(row[f"q{i}"]) << i for i in range(16))
    if "lap" in row:
        lap = int(row["lap"], 0)
    else:
        lap = sum(bit(row[f"lap{i}"]) << i for i in range(3))
    if not 0 <= samples < 1 << 16 or not 0 <= lap < 8:
        raise ValueError(f"samples {samples} or lap {lap} out of range")
    return bit(row["sign"]), samples, lap, bit(row["done"])


def bit(text):
    value = int(text)
    if value not in (0, 1):
        raise ValueError(f"{text!r} is not a bit")
    return value


@cocotb.test()
async def captured_words_match_the_copy(dut):
    path = os.environ["BLARE_CAPTURES"]
    words = captured_words(path)
    for sign, samples, lap, done in words:
        for offset in (0, 6):
            await matches_copy(dut, sign, samples, lap, done, offset)
    dut._log.info(f"{path}: {len(words)} captured words compared at two offsets")
