# ---------------------------------------------------------------------------
# test_tdc_code.py   TDC decoding, raw reading and bench figures
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from blare.tdc_code import decode, full_scale, position, read_raw, signed_code

ROOT = Path(__file__).resolve().parents[1]


def samplers(*high):
    return [1 if i in high else 0 for i in range(16)]


def bench():
    spec = importlib.util.spec_from_file_location("tdc_bench", ROOT / "benches" / "tdc" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---------------------------------------------------------------------------
# Sampler position
# ---------------------------------------------------------------------------

def test_position_takes_the_furthest_of_two():
    assert position(samplers(5, 6)) == (6, True)
    assert position(samplers(9)) == (9, True)


def test_position_wraps_from_15_to_0():
    assert position(samplers(15, 0)) == (0, True)
    assert position(samplers(14, 15)) == (15, True)


def test_position_marks_broken_patterns():
    assert position(samplers(2, 9)) == (2 | 9, False)
    assert position(samplers()) == (0, False)


@pytest.mark.parametrize("bad", [[0] * 15, [0] * 15 + [2], "0101"])
def test_position_rejects_garbled_samplers(bad):
    with pytest.raises(ValueError):
        position(bad)


# ---------------------------------------------------------------------------
# Raw and signed codes
# ---------------------------------------------------------------------------

def test_raw_code_counts_laps_lsb_first():
    assert decode(1, samplers(3, 4), (1, 0, 0), 1).raw == 20
    assert decode(1, samplers(3, 4), (0, 1, 0), 1).raw == 36
    assert decode(1, samplers(3, 4), (1, 1, 0), 1).raw == 52


def test_signed_code_is_mid_tread():
    offset = 7
    assert signed_code(decode(1, samplers(9, 10), (0, 0, 0), 1), offset) == 3
    assert signed_code(decode(0, samplers(9, 10), (0, 0, 0), 1), offset) == -3
    assert signed_code(decode(0, samplers(6, 7), (0, 0, 0), 1), offset) == 0
    assert signed_code(decode(1, samplers(0, 1), (0, 1, 0), 1), offset) == 26


def test_signed_code_saturates_with_the_sign_when_not_done():
    assert full_scale(7) == 41
    assert signed_code(decode(1, samplers(4), (1, 1, 0), 0), 7) == 41
    assert signed_code(decode(0, samplers(4), (1, 1, 0), 0), 7) == -41


@pytest.mark.parametrize("args", [(2, samplers(1), (0, 0, 0), 1), (1, samplers(1), (0, 0), 1),
                                  (1, samplers(1), (0, 0, 3), 1), (1, samplers(1), (0, 0, 0), None)])
def test_decode_rejects_garbled_outputs(args):
    with pytest.raises(ValueError):
        decode(*args)


def test_signed_code_needs_an_integer_offset():
    with pytest.raises(ValueError):
        signed_code(decode(1, samplers(3), (0, 0, 0), 1), 7.5)


# ---------------------------------------------------------------------------
# Binary raw files
# ---------------------------------------------------------------------------

def write_raw(path, names, table, points=None):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(table)}",
              "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(table, dtype="<f8").tobytes())


def test_read_raw_known_values(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(Q0)", "v(done)"], [[0, 0.1, 0.7], [1e-12, 0.6, 0.0], [2e-12, 0.7, 0.2]])
    waves = read_raw(path)
    assert list(waves) == ["time", "v(q0)", "v(done)"]
    assert waves["v(q0)"][1] == pytest.approx(0.6)
    assert waves["v(done)"][2] == pytest.approx(0.2)


def test_read_raw_rejects_short_and_missing_files(tmp_path):
    path = tmp_path / "short.raw"
    write_raw(path, ["time", "v(q0)"], [[0, 0.1], [1e-12, 0.6]], points=5)
    with pytest.raises(ValueError):
        read_raw(path)
    with pytest.raises(ValueError):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(ValueError):
        read_raw(tmp_path / "text.raw")


# ---------------------------------------------------------------------------
# Bench figures
# ---------------------------------------------------------------------------

def row(error_ps, sign, laps, done, clean=True):
    lap = laps[0] + 2 * laps[1] + 4 * laps[2]
    return {"error_ps": error_ps, "sign": sign, "lap": lap, "done": done,
            "samplers": "".join(map(str, samplers(5, 6))), "reset_clean": clean}


def ramp(flip=False, clean=True):
    # offset 7: in range up to 10 ps on each side, saturated beyond
    rows = []
    for error in (2.0, 6.0, 10.0, 14.0, 18.0):
        done = 0 if error > 12 else 1
        rows.append(row(error, 1, (0, 0, 0), done))
        rows.append(row(-error, 0, (0, 0, 0), done, clean))
    if flip:
        rows[-1]["sign"] = 1
    return rows


def test_saturation_known_range():
    range_lsb, ok = bench().saturation(ramp(), 7, 2.0)
    assert ok == 1
    assert range_lsb == pytest.approx(6.0)


def test_saturation_catches_a_wrong_sign_and_a_latched_line():
    tdc = bench()
    assert tdc.saturation(ramp(flip=True), 7, 2.0)[1] == 0
    assert tdc.saturation(ramp(clean=False), 7, 2.0)[1] == 0


def test_saturation_needs_both_sides():
    rows = [r for r in ramp() if r["error_ps"] > 0]
    range_lsb, ok = bench().saturation(rows, 7, 2.0)
    assert ok == 0


def test_first_crossing_interpolates_rising_edges_only():
    tdc = bench()
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.7, 0.0, 0.0, 0.7])
    assert tdc.first_crossing(t, v, 0.35, 0.0) == pytest.approx(0.5)
    assert tdc.first_crossing(t, v, 0.35, 1.5) == pytest.approx(3.5)
    assert tdc.first_crossing(t, v, 0.35, 4.5) is None
