# ---------------------------------------------------------------------------
# test_clocking.py   Tests of the divider map and clock measurements
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from blare.clocking import (
    HOLD_CODE,
    cycle_counts,
    cycles_between,
    division_ratio,
    duty_cycle,
    launch_edges,
    nearest_counts,
    phase_code,
    phase_codes,
    phase_count,
    transition_times,
    worst_duty_error,
    wrap_word,
)

# Cycle index from PH2..PH0 and phase from PH4 PH3, as the divider header gives them
CYCLE_OF = {7: 0, 1: 1, 2: 2, 4: 3, 5: 4, 3: 5, 0: 6}
PHASE_OF = {0b00: 0, 0b11: 1, 0b01: 2}


def header_count(code, swallow):
    s0, s1, s2 = swallow & 1, swallow >> 1 & 1, swallow >> 2 & 1
    lengths = [2 + s0 * (j == 1) + s1 * (j in (3, 6)) + s2 * (j in (1, 3, 4, 6)) for j in range(7)]
    cycle, phase = CYCLE_OF[code & 0b111], PHASE_OF[code >> 3]
    return (sum(lengths[:cycle]) + phase - 2) % (14 + swallow)


# ---------------------------------------------------------------------------
# Divider map
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("swallow", range(5))
def test_ratio_and_sequence_length(swallow):
    assert division_ratio(swallow) == 14 + swallow
    assert len(phase_codes(swallow)) == 14 + swallow


@pytest.mark.parametrize("swallow", range(5))
def test_codes_match_header_formula(swallow):
    codes = phase_codes(swallow)
    assert len(set(codes)) == len(codes)
    for count, code in enumerate(codes):
        assert header_count(code, swallow) == count
        assert phase_count(code, swallow) == count


def test_known_codes():
    # lock reads 1 and the count before lock reads 31
    for swallow in range(5):
        assert phase_codes(swallow)[0] == 1
        assert phase_codes(swallow)[-1] == 31
    assert phase_count(8, 4) == 15
    assert phase_count(13, 4) == 10
    assert phase_count(9, 1) == 2


def test_bad_codes_fail():
    with pytest.raises(ValueError):
        phase_count(16, 0)
    with pytest.raises(ValueError):
        phase_count(8, 0)
    with pytest.raises(ValueError):
        phase_count("1", 0)
    with pytest.raises(ValueError):
        phase_codes(5)
    with pytest.raises(ValueError):
        division_ratio(True)


def test_hold_code():
    # counter state of cycle 1 (PH2..PH0 = 1) with X high and Y high
    assert HOLD_CODE == 17
    for swallow in range(5):
        assert HOLD_CODE not in phase_codes(swallow)
    with pytest.raises(ValueError):
        phase_count(HOLD_CODE, 2)


def test_phase_code_levels():
    assert phase_code([1, 0, 0, 0, 1]) == 17
    assert phase_code([0, 0, 0, 1, 0]) == 8
    with pytest.raises(ValueError):
        phase_code([1, 0, 1])
    with pytest.raises(ValueError):
        phase_code([2, 0, 0, 0, 0])


def test_wrap_word_levels():
    assert wrap_word([1, 0, 0, 0]) == 1
    assert wrap_word([0, 0, 0, 1]) == 8
    assert wrap_word([1, 1, 0, 1]) == 11
    with pytest.raises(ValueError):
        wrap_word([1, 0, 1])
    with pytest.raises(ValueError):
        wrap_word([0, 1, 2, 0])


def capture(count, wrap, swallow):
    return phase_codes(swallow)[count], wrap


def test_cycles_between_known_answers():
    # N = 16: two wraps from count 14 to count 2 is 2 * 16 + 2 - 14
    assert cycles_between(capture(14, 3, 2), capture(2, 5, 2), 2) == 20
    # no wrap in between, later count larger
    assert cycles_between(capture(3, 7, 2), capture(10, 7, 2), 2) == 7
    # W rolls over from 15 to 0, N = 18
    assert cycles_between(capture(10, 15, 4), capture(3, 0, 4), 4) == 11
    # a whole REF period in lock at N = 14
    assert cycles_between(capture(0, 9, 0), capture(0, 10, 0), 0) == 14


def test_cycles_between_order():
    earlier, later = capture(14, 3, 2), capture(2, 5, 2)
    assert cycles_between(earlier, later, 2) == 20
    assert cycles_between(later, earlier, 2) == 14 * 16 + 12


def test_cycles_between_bad_input():
    good = capture(1, 2, 1)
    with pytest.raises(ValueError):
        cycles_between((HOLD_CODE, 2), good, 1)
    with pytest.raises(ValueError):
        cycles_between(good, (phase_codes(1)[0], 16), 1)
    with pytest.raises(ValueError):
        cycles_between(good, (phase_codes(1)[0], -1), 1)
    with pytest.raises(ValueError):
        cycles_between(good, (phase_codes(1)[0], True), 1)
    with pytest.raises(ValueError):
        cycles_between(good, (phase_codes(1)[0],), 1)
    with pytest.raises(ValueError):
        cycles_between(good, good, 5)


# ---------------------------------------------------------------------------
# Edge sequences
# ---------------------------------------------------------------------------

def test_cycle_counts():
    clock = np.arange(100) + 0.25
    assert list(cycle_counts(clock, [3.5, 17.5, 35.5])) == [14, 18]
    assert list(cycle_counts(clock[::2], [3.5, 17.5, 35.5])) == [7, 9]


def test_cycle_counts_bad_input():
    clock = np.arange(20) + 0.25
    with pytest.raises(ValueError):
        cycle_counts(clock, [3.5, 30.5])
    with pytest.raises(ValueError):
        cycle_counts(clock, [5.5, 3.5])
    with pytest.raises(ValueError):
        cycle_counts(clock, [5.5])
    with pytest.raises(ValueError):
        cycle_counts(clock, [5.5, float("nan")])


def test_launch_edges():
    assert list(launch_edges([0.0, 1.0, 2.0, 3.0], [1.5, 2.9])) == [1, 2]
    with pytest.raises(ValueError):
        launch_edges([1.0, 2.0], [0.5])


def test_nearest_counts():
    clock = np.arange(41.0)
    counts, margins = nearest_counts(clock, [2, 18], [5.2, 17.6, 20.3], 16)
    assert list(counts) == [3, 0, 2]
    assert margins == pytest.approx([0.3, 0.1, 0.2])


def test_nearest_counts_wraps_at_the_modulus():
    clock = np.arange(41.0)
    counts, _ = nearest_counts(clock, [2], [20.1], 14)
    assert list(counts) == [4]


def test_nearest_counts_bad_input():
    clock = np.arange(41.0)
    with pytest.raises(ValueError):
        nearest_counts(clock, [10], [5.2], 16)
    with pytest.raises(ValueError):
        nearest_counts(clock, [2], [45.0], 16)
    with pytest.raises(ValueError):
        nearest_counts(clock, [18, 2], [20.0], 16)


# ---------------------------------------------------------------------------
# Edge shape and duty cycle
# ---------------------------------------------------------------------------

def trapezoid():
    """Rise over 10 ps at 100 ps, fall over 20 ps at 300 ps, on a 0.1 ps grid."""
    t = np.arange(0, 500e-12, 0.1e-12)
    v = np.interp(t, [0, 100e-12, 110e-12, 300e-12, 320e-12, 500e-12], [0, 0, 1, 1, 0, 0])
    return t, v


def test_transition_times():
    t, v = trapezoid()
    assert transition_times(t, v, 0.2, 0.8, "rise") == pytest.approx([6e-12], abs=1e-14)
    assert transition_times(t, v, 0.2, 0.8, "fall") == pytest.approx([12e-12], abs=1e-14)


def test_transition_times_bad_input():
    t, v = trapezoid()
    with pytest.raises(ValueError):
        transition_times(t, v, 0.8, 0.2)
    with pytest.raises(ValueError):
        transition_times(t, v, 0.2, 0.8, "up")
    with pytest.raises(ValueError):
        transition_times(t, np.zeros_like(t), 0.2, 0.8)


def test_duty_cycle():
    assert duty_cycle([0, 10, 20, 30], [4, 14, 24]) == pytest.approx(0.4)
    assert duty_cycle([10, 20, 30], [4, 14, 24, 34]) == pytest.approx(0.4)
    assert duty_cycle([0, 10, 20], [6, 16]) == pytest.approx(0.6)


def test_duty_cycle_bad_input():
    with pytest.raises(ValueError):
        duty_cycle([0, 10, 20], [4, 6, 14])
    with pytest.raises(ValueError):
        duty_cycle([0], [4])


def test_worst_duty_error_either_order():
    assert worst_duty_error([0.49, 0.52]) == pytest.approx(0.02)
    assert worst_duty_error([0.52, 0.49]) == pytest.approx(0.02)
    with pytest.raises(ValueError):
        worst_duty_error([])
    with pytest.raises(ValueError):
        worst_duty_error([0.5, 1.2])
