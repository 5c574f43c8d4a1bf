# ---------------------------------------------------------------------------
# test_dco_medium.py   Medium steps over the ramp's codes
# ---------------------------------------------------------------------------
import pytest

from bench_module import load

bench = load("dco_bench", "benches", "dco", "run.py")

PERIOD = 200e-12
UNIT = 0.67e-12


def periods(steps, first=100):
    """Periods of consecutive codes from first, falling by each step in units."""
    table = {first: PERIOD}
    for index, step in enumerate(steps):
        table[first + index + 1] = table[first + index] - step * UNIT
    return table


# ---------------------------------------------------------------------------
# Ramp codes
# ---------------------------------------------------------------------------
def test_cold_ramp_climbs_from_the_lock_code():
    codes = bench.ramp_codes(120, -40.0)
    assert codes[0] == 120 and codes[-1] == 120 + bench.RAMP_CODES


def test_hot_ramp_falls_from_the_lock_code():
    codes = bench.ramp_codes(120, 125.0)
    assert codes[0] == 120 - bench.RAMP_CODES and codes[-1] == 120


def test_ramp_codes_stay_in_the_bank():
    assert bench.ramp_codes(250, -40.0)[-1] == 255
    assert bench.ramp_codes(10, 125.0)[0] == 0


@pytest.mark.parametrize("lock", [-1, 256])
def test_lock_code_outside_the_bank_fails(lock):
    with pytest.raises(bench.BenchError):
        bench.ramp_codes(lock, 25.0)


# ---------------------------------------------------------------------------
# Steps and worst carry
# ---------------------------------------------------------------------------
def test_steps_known_answer():
    # codes 100 to 104: a step of two units at the carry 101 to 102 and half a unit after it
    steps = bench.medium_steps(periods([1, 2, 0.5, 0.5]))
    assert steps == pytest.approx({100: 1 / 1, 101: 2 / 1, 102: 0.5 / 1, 103: 0.5 / 1})


def test_steps_of_a_uniform_bank_are_one():
    steps = bench.medium_steps(periods([1.0] * 8))
    assert all(step == pytest.approx(1.0) for step in steps.values())


def test_period_rising_with_code_fails():
    table = periods([1.0] * 4)
    table = {code: 2 * PERIOD - period for code, period in table.items()}
    with pytest.raises(bench.BenchError):
        bench.medium_steps(table)


@pytest.mark.parametrize("table", [
    {100: PERIOD, 101: PERIOD - UNIT},
    {100: PERIOD, 101: PERIOD - UNIT, 103: PERIOD - 3 * UNIT},
    {100: PERIOD, 101: float("nan"), 102: PERIOD - 2 * UNIT},
    {100: PERIOD, 101: -1.0, 102: PERIOD - 2 * UNIT},
])
def test_short_gapped_or_garbled_periods_fail(table):
    with pytest.raises(bench.BenchError):
        bench.medium_steps(table)


def test_carry_over_its_unit_neighbours():
    # codes 100 to 105: the carry 101 to 102 is 1.5 units while the steps drift from 1.0 to 1.2
    steps = {100: 1.0, 101: 1.65, 102: 1.2, 103: 1.1, 104: 1.0}
    assert bench.carry_steps(steps) == pytest.approx({101: 1.65 / 1.1, 103: 1.1 / 1.1})


def test_carry_without_both_neighbours_is_left_out():
    assert bench.carry_steps({100: 1.0, 101: 1.4, 102: 1.0, 103: 2.0}) == pytest.approx({101: 1.4})
    with pytest.raises(bench.BenchError):
        bench.carry_steps({101: 1.0, 102: 1.0})


def test_worst_carry_heavy_and_light_in_either_order():
    assert bench.worst_carry({101: 1.4, 103: 0.7}) == (101, 1.4)
    assert bench.worst_carry({101: 0.7, 103: 1.4}) == (103, 1.4)
    assert bench.worst_carry({101: 0.7, 103: 1.2}) == (101, 0.7)
