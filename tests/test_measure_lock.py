# ---------------------------------------------------------------------------
# test_measure_lock.py   Tests of the count, sign and spur figures
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from blare.measure import correction_sign, count_check, reference_spur

F_REF = 312.5e6
N     = 16
T_DCO = 1 / (N * F_REF)


def clock_edges(cycles=10, tie_peak=0.0, rate=F_REF, offset_hz=0.0, start=1e-9):
    """Rising edges of a 5 GHz clock with sinusoidal TIE at a given rate."""
    period = 1 / (N * F_REF + offset_hz)
    ideal = start + period * np.arange(cycles * N)
    return ideal + tie_peak * np.sin(2 * np.pi * rate * (ideal - start) + 0.3)


# ---------------------------------------------------------------------------
# count_check
# ---------------------------------------------------------------------------

def test_count_held():
    result = count_check([16] * 10, 16)
    assert result.held
    assert result.worst == 16


@pytest.mark.parametrize("counts, worst", [([16, 15, 17, 18], 18), ([16, 18, 17, 15], 18), ([16, 14, 17], 14),
                                           ([17, 16, 14], 14)])
def test_count_worst_either_order(counts, worst):
    result = count_check(counts, 16)
    assert not result.held
    assert result.worst == worst


@pytest.mark.parametrize("counts, expected", [([], 16), ([16, np.nan], 16), ([16, 15.5], 16), ([[16]], 16),
                                              ("16", 16), ([16], 0), ([16], 16.0)])
def test_count_garbled_input(counts, expected):
    with pytest.raises(ValueError):
        count_check(counts, expected)


# ---------------------------------------------------------------------------
# correction_sign
# ---------------------------------------------------------------------------

def decay(first, cycles=11, ratio=0.9):
    return first * ratio ** np.arange(cycles)


@pytest.mark.parametrize("first", [20.0, -20.0])
def test_sign_right_either_way(first):
    errors = decay(first)
    codes = 40 + np.sign(first) * np.minimum(np.arange(11), 4)
    result = correction_sign(errors, codes)
    assert result.correct
    assert result.code_moves == pytest.approx(np.mean(np.minimum(np.arange(1, 11), 4)))
    assert result.shrink == pytest.approx(0.9 ** 8)


@pytest.mark.parametrize("first", [20.0, -20.0])
def test_sign_codes_swapped(first):
    codes = 40 - np.sign(first) * np.minimum(np.arange(11), 4)
    result = correction_sign(decay(first), codes)
    assert result.code_moves < 0
    assert not result.correct


@pytest.mark.parametrize("ratio", [1.0, 1.05, -1.0])
def test_sign_error_not_shrinking(ratio):
    codes = 40 + np.minimum(np.arange(11), 4)
    assert not correction_sign(decay(20.0, ratio=ratio), codes).correct


def test_sign_still_codes():
    assert not correction_sign(decay(20.0), np.full(11, 40.0)).correct


@pytest.mark.parametrize("errors, codes", [([], []), ([0.0, 1.0, 2.0, 3.0, 4.0], [1, 2, 3, 4, 5]),
                                           ([20.0, np.nan, 5.0, 4.0, 3.0], [1, 2, 3, 4, 5]),
                                           ([20.0, 10.0, 5.0, 4.0, 3.0], [1, 2, 3]),
                                           ([20.0, 10.0, 5.0], [1, 2, 3]), ("abc", "abc")])
def test_sign_garbled_input(errors, codes):
    with pytest.raises(ValueError):
        correction_sign(errors, codes)


# ---------------------------------------------------------------------------
# reference_spur
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("tie_peak", [0.5e-12, 1.0e-12, 2.0e-12])
def test_spur_known_answer(tie_peak):
    # 1 ps of TIE at 5 GHz is 0.0314 rad, a spur of -36.08 dBc
    result = reference_spur(clock_edges(tie_peak=tie_peak), F_REF)
    expected = 20 * np.log10(np.pi * tie_peak / T_DCO)
    assert result.tie_peak_s == pytest.approx(tie_peak, rel=1e-6)
    assert result.spur_dbc == pytest.approx(expected, abs=0.01)


def test_spur_one_picosecond():
    assert reference_spur(clock_edges(tie_peak=1e-12), F_REF).spur_dbc == pytest.approx(-36.08, abs=0.01)


def test_spur_ignores_frequency_offset_and_phase():
    plain = reference_spur(clock_edges(tie_peak=1e-12), F_REF).spur_dbc
    shifted = reference_spur(clock_edges(tie_peak=1e-12, offset_hz=3e6, start=1.37e-9), F_REF).spur_dbc
    assert shifted == pytest.approx(plain, abs=0.05)


def test_spur_other_rate_rejected():
    result = reference_spur(clock_edges(tie_peak=1e-12, rate=2 * F_REF), F_REF)
    assert result.spur_dbc < -80


def test_spur_clean_clock():
    assert reference_spur(clock_edges(), F_REF).spur_dbc < -150


@pytest.mark.parametrize("edges", [np.array([]), clock_edges()[:5], clock_edges()[::-1],
                                   np.append(clock_edges(), np.nan), clock_edges()[:-8],
                                   np.array(["a"] * 20)])
def test_spur_garbled_input(edges):
    with pytest.raises(ValueError):
        reference_spur(edges, F_REF)


def test_spur_refuses_bad_rate():
    with pytest.raises(ValueError):
        reference_spur(clock_edges(), 0.0)
