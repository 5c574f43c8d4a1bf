# ---------------------------------------------------------------------------
# test_waveform.py   Tests of the wrdata reader and crossings
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from blare.waveform import crossings, read_wrdata

CASES = Path(__file__).parent / "cases"
TWO = CASES / "wrdata_two.txt"


# ---------------------------------------------------------------------------
# read_wrdata
# ---------------------------------------------------------------------------

def test_read_two_vectors():
    waves = read_wrdata(TWO, ["v(a)", "v(b)"])
    assert list(waves) == ["v(a)", "v(b)"]
    t, a = waves["v(a)"]
    _, b = waves["v(b)"]
    assert len(t) == len(a) == len(b) == 68
    assert t[0] == 0 and t[-1] == pytest.approx(400e-12)
    assert a.max() == pytest.approx(0.7)
    assert b.max() < 0.69


def test_read_keeps_column_order():
    waves = read_wrdata(TWO, ["first", "second"])
    t, first = waves["first"]
    _, second = waves["second"]

    # the source reaches 0.7 V at 40 ps while the RC node lags
    at_40ps = np.argmin(np.abs(t - 40e-12))
    assert first[at_40ps] == pytest.approx(0.7)
    assert second[at_40ps] < 0.3


def test_read_named_header(tmp_path):
    named = tmp_path / "named.txt"
    named.write_text(" time v(a) time v(b)\n" + TWO.read_text())
    waves = read_wrdata(named, ["v(a)", "v(b)"])
    assert len(waves["v(b)"][0]) == 68
    with pytest.raises(ValueError, match="header"):
        read_wrdata(named, ["v(b)", "v(a)"])


def test_read_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)", "v(b)"])


def test_read_wrong_column_count():
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(TWO, ["v(a)"])
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(TWO, ["v(a)", "v(b)", "v(c)"])


def test_read_ragged_line(tmp_path):
    ragged = tmp_path / "ragged.txt"
    lines = TWO.read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:3])
    ragged.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=":11:"):
        read_wrdata(ragged, ["v(a)", "v(b)"])


def test_read_unparsed_value(tmp_path):
    garbled = tmp_path / "garbled.txt"
    lines = TWO.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="unparsed"):
        read_wrdata(garbled, ["v(a)", "v(b)"])


def test_read_nan(tmp_path):
    nan_file = tmp_path / "nan.txt"
    lines = TWO.read_text().splitlines()
    fields = lines[20].split()
    fields[3] = "nan"
    lines[20] = " ".join(fields)
    nan_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="non-finite"):
        read_wrdata(nan_file, ["v(a)", "v(b)"])


def test_read_time_not_increasing(tmp_path):
    swapped = tmp_path / "swapped.txt"
    lines = TWO.read_text().splitlines()
    lines[30], lines[31] = lines[31], lines[30]
    swapped.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="does not increase"):
        read_wrdata(swapped, ["v(a)", "v(b)"])


def test_read_empty_file(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError, match="data rows"):
        read_wrdata(empty, ["v(a)", "v(b)"])


# ---------------------------------------------------------------------------
# crossings
# ---------------------------------------------------------------------------

def test_crossings_of_simulated_pulse():
    waves = read_wrdata(TWO, ["v(a)", "v(b)"])

    # source edges are 40 ps ramps starting at 0 and 200 ps
    t, a = waves["v(a)"]
    assert crossings(t, a, 0.35, "rise") == pytest.approx([20e-12], abs=1e-15)
    assert crossings(t, a, 0.35, "fall") == pytest.approx([220e-12], abs=1e-15)

    # RC of 50 ps driven by a 40 ps ramp reaches half swing at 56.0 ps
    t, b = waves["v(b)"]
    assert crossings(t, b, 0.35, "rise") == pytest.approx([56.0e-12], abs=0.5e-12)
    assert crossings(t, b, 0.35, "fall")[0] > 220e-12


def test_crossings_interpolate_both_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0, 2.0])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 4.125])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([2.75])
    assert crossings(t, v, 0.75) == pytest.approx([0.75, 4.375])


def test_crossings_touching_level_alternate():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([-1.0, 0.0, -1.0])
    assert crossings(t, v, 0.0, "rise") == pytest.approx([1.0])
    assert crossings(t, v, 0.0, "fall") == pytest.approx([1.0])


def test_crossings_none_found():
    t = np.linspace(0, 1, 11)
    assert len(crossings(t, np.zeros(11), 0.5)) == 0


@pytest.mark.parametrize(
    "t, v, level, edge",
    [
        ([0.0, 1.0], [0.0, 1.0], 0.5, "up"),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise"),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise"),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.5, "rise"),
        ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise"),
        ([0.0], [0.0], 0.5, "rise"),
        ([0.0, 1.0], [0.0, 1.0], np.nan, "rise"),
        ([[0.0, 1.0]], [[0.0, 1.0]], 0.5, "rise"),
    ],
)
def test_crossings_garbled_input(t, v, level, edge):
    with pytest.raises(ValueError):
        crossings(t, v, level, edge)
