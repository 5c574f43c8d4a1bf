# ---------------------------------------------------------------------------
# test_dco.py   Tests of the DCO tuning analysis
# ---------------------------------------------------------------------------

import pytest

from blare import dco

MID_STEP = 100e6


def synthetic(dips=None):
    """Bands 100 MHz apart, each 200 MHz below and 150 MHz above its mid point.

    The overlap of c and c + 1 is 150 + 200 - 100 = 250 MHz, 250 % of the
    step, unless dips lowers the top of band c to give another share.
    """
    dips = dips or {}
    rows = []
    for coarse in range(dco.COARSE_CODES):
        mid = 4.0e9 + coarse * MID_STEP
        top = mid + 150e6
        if coarse in dips:
            top = mid + (dips[coarse] / 100 * MID_STEP - 100e6)
        rows += [(coarse, 0, 0, mid - 200e6), (coarse, 128, 32, mid), (coarse, 255, 64, top)]
    return dco.tuning_table(rows)


# ---------------------------------------------------------------------------
# Band overlap
# ---------------------------------------------------------------------------

def test_overlap_known_answer():
    result = dco.band_overlap(synthetic())
    assert result.worst_pct == pytest.approx(250.0, abs=1e-6)
    assert len(result.shares_pct) == dco.COARSE_CODES - 1


def test_overlap_worst_at_higher_code():
    result = dco.band_overlap(synthetic({3: 150.0, 20: 40.0}))
    assert result.worst_pct == pytest.approx(40.0, abs=1e-6)
    assert result.worst_coarse == 20


def test_overlap_worst_at_lower_code():
    result = dco.band_overlap(synthetic({3: 40.0, 20: 150.0}))
    assert result.worst_pct == pytest.approx(40.0, abs=1e-6)
    assert result.worst_coarse == 3


def test_overlap_gap_is_negative():
    result = dco.band_overlap(synthetic({7: -20.0}))
    assert result.worst_pct == pytest.approx(-20.0, abs=1e-6)


def test_overlap_rejects_falling_coarse_code():
    table = synthetic()
    table[(9, 128, 32)] = table[(8, 128, 32)] - 1e6
    with pytest.raises(ValueError, match="does not raise"):
        dco.band_overlap(table)


def test_overlap_rejects_missing_code():
    table = synthetic()
    del table[(12, 255, 64)]
    with pytest.raises(ValueError, match="no point"):
        dco.band_overlap(table)


# ---------------------------------------------------------------------------
# Range and steps
# ---------------------------------------------------------------------------

def test_range():
    low, high = dco.frequency_range(synthetic())
    assert low == pytest.approx(3.8e9)
    assert high == pytest.approx(4.0e9 + 31 * MID_STEP + 150e6)


def test_range_in_any_order():
    # the lowest and highest points sit in the middle of the table
    rows = [(9, 128, 32, 5.0e9), (2, 0, 0, 3.1e9), (20, 255, 64, 9.7e9), (30, 128, 32, 9.0e9), (0, 255, 64, 3.5e9)]
    for order in (rows, rows[::-1]):
        low, high = dco.frequency_range(dco.tuning_table(order))
        assert (low, high) == (pytest.approx(3.1e9), pytest.approx(9.7e9))


def test_code_step_either_order():
    table = dco.tuning_table([(5, 120, 32, 5.00e9), (5, 136, 32, 5.24e9)])
    assert dco.code_step(table, (5, 120, 32), (5, 136, 32)) == pytest.approx(15e6)
    assert dco.code_step(table, (5, 136, 32), (5, 120, 32)) == pytest.approx(15e6)


def test_code_step_keeps_sign():
    table = dco.tuning_table([(5, 128, 24, 5.00e9), (5, 128, 40, 4.99e9)])
    assert dco.code_step(table, (5, 128, 24), (5, 128, 40)) == pytest.approx(-0.625e6)


def test_code_step_needs_one_changed_code():
    table = dco.tuning_table([(5, 120, 32, 5.0e9), (6, 136, 32, 5.3e9)])
    with pytest.raises(ValueError, match="exactly one"):
        dco.code_step(table, (5, 120, 32), (6, 136, 32))


def test_nearest_coarse_either_side():
    table = synthetic()
    assert dco.nearest_coarse(table, 4.0e9 + 10 * MID_STEP + 30e6) == 10
    assert dco.nearest_coarse(table, 4.0e9 + 10 * MID_STEP - 30e6) == 10
    assert dco.nearest_coarse(table, 4.0e9 + 10 * MID_STEP + 70e6) == 11


# ---------------------------------------------------------------------------
# Code search
# ---------------------------------------------------------------------------

def linear_period(medium):
    return 1.0 / (250e-12 - medium * 0.2e-12)


def test_medium_for_interpolates_period():
    points = [(m, linear_period(m)) for m in (0, 64, 128, 192, 255)]
    assert dco.medium_for(linear_period(100), points) == 100
    assert dco.medium_for(linear_period(200), list(reversed(points))) == 200


def test_medium_for_clips_to_bank():
    points = [(0, linear_period(0)), (255, linear_period(255))]
    assert dco.medium_for(linear_period(255) * 1.2, points) == 255
    assert dco.medium_for(linear_period(0) * 0.8, points) == 0


def test_medium_for_rejects_falling_bank():
    with pytest.raises(ValueError, match="does not rise"):
        dco.medium_for(5e9, [(0, 5.1e9), (255, 4.9e9)])


def test_fine_for_above_and_below():
    assert dco.fine_for(5.0107e9, 5.0e9, 1e6) == 43
    assert dco.fine_for(4.9893e9, 5.0e9, 1e6) == 21


def test_fine_for_rejects_bad_gain():
    with pytest.raises(ValueError):
        dco.fine_for(5e9, 5e9, 0.0)
    with pytest.raises(ValueError):
        dco.fine_for(5e9, 5e9, -1e6)


# ---------------------------------------------------------------------------
# Table input
# ---------------------------------------------------------------------------

def test_csv_round_trip(tmp_path):
    table = synthetic()
    path = tmp_path / "dco_tuning.csv"
    dco.write_csv(path, table)
    assert dco.read_csv(path) == pytest.approx(table)


@pytest.mark.parametrize("body", [
    "coarse,medium,fine,frequency_hz\n1,2,3,four\n",
    "coarse,medium,fine,frequency_hz\n1,2,3\n",
    "coarse,medium,fine\n1,2,3\n",
    "coarse,medium,fine,frequency_hz\n40,2,3,5e9\n",
    "coarse,medium,fine,frequency_hz\n1,2,3,-5e9\n",
    "coarse,medium,fine,frequency_hz\n1,2,3,5e9\n1,2,3,6e9\n",
    "coarse,medium,fine,frequency_hz\n",
    "",
])
def test_garbled_csv_fails(tmp_path, body):
    path = tmp_path / "bad.csv"
    path.write_text(body)
    with pytest.raises(ValueError):
        dco.read_csv(path)


def test_missing_csv_fails(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        dco.read_csv(tmp_path / "none.csv")


def test_table_rejects_fractional_code():
    with pytest.raises(ValueError, match="whole number"):
        dco.tuning_table([(1.5, 0, 0, 5e9)])


# ---------------------------------------------------------------------------
# Simulation log
# ---------------------------------------------------------------------------

def log_entry(index, codes, ta, tb, high=0.70, low=0.01, cycles=5):
    return (f"point {index} {codes[0]} {codes[1]} {codes[2]}\n"
            f"cycles = {cycles:.11e}\nta = {ta:.12e}\ntb = {tb:.12e}\nhigh = {high:.12e}\nlow = {low:.12e}\n")


def test_log_known_answer():
    text = "noise line\n" + log_entry(0, (3, 128, 32), 100e-12, 1100e-12) \
        + log_entry(1, (4, 128, 32), 90e-12, 890e-12, cycles=2) + "dco bench complete\n"
    result = dco.parse_log(text, [(3, 128, 32), (4, 128, 32)], 0.5)
    assert result[(3, 128, 32)] == pytest.approx(5e9)
    assert result[(4, 128, 32)] == pytest.approx(2.5e9)


def test_log_failed_measure_fails():
    text = log_entry(0, (3, 128, 32), 100e-12, -1.0)
    with pytest.raises(ValueError, match="did not oscillate"):
        dco.parse_log(text, [(3, 128, 32)], 0.5)


def test_log_small_swing_fails():
    text = log_entry(0, (3, 128, 32), 100e-12, 1100e-12, high=0.40, low=0.30)
    with pytest.raises(ValueError, match="swings only"):
        dco.parse_log(text, [(3, 128, 32)], 0.5)


def test_log_missing_point_fails():
    text = log_entry(0, (3, 128, 32), 100e-12, 1100e-12)
    with pytest.raises(ValueError, match="point 1"):
        dco.parse_log(text, [(3, 128, 32), (4, 128, 32)], 0.5)


def test_log_wrong_codes_fail():
    text = log_entry(0, (3, 128, 33), 100e-12, 1100e-12)
    with pytest.raises(ValueError, match="reports codes"):
        dco.parse_log(text, [(3, 128, 32)], 0.5)


def test_log_missing_cycle_count_fails():
    text = log_entry(0, (3, 128, 32), 100e-12, 1100e-12).replace("cycles =", "cycle =")
    with pytest.raises(ValueError, match="no measures"):
        dco.parse_log(text, [(3, 128, 32)], 0.5)


def test_log_garbled_measure_fails():
    text = log_entry(0, (3, 128, 32), 100e-12, 1100e-12).replace("tb = 1.1", "tb = x1.1")
    with pytest.raises(ValueError):
        dco.parse_log(text, [(3, 128, 32)], 0.5)


# ---------------------------------------------------------------------------
# Control levels
# ---------------------------------------------------------------------------

def test_levels_known_point():
    bits = dco.bank_levels(5, 130, 3)
    assert list(bits)[:3] == ["EN", "C0", "C1"]
    assert bits["EN"] == 1
    assert [bits[f"C{i}"] for i in range(5)] == [1, 0, 1, 0, 0]
    assert [bits[f"M{i}"] for i in range(8)] == [0, 1, 0, 0, 0, 0, 0, 1]
    assert [bits[f"F{i}"] for i in range(64)] == [1] * 3 + [0] * 61
    assert len(bits) == 1 + 5 + 8 + 64


@pytest.mark.parametrize("coarse, medium", [(1, 128), (16, 1)])
def test_levels_least_bit_first(coarse, medium):
    # a single set bit lands on the lowest or the highest wire, never mirrored
    bits = dco.bank_levels(coarse, medium, 0)
    assert sum(bits[f"C{i}"] << i for i in range(5)) == coarse
    assert sum(bits[f"M{i}"] << i for i in range(8)) == medium


@pytest.mark.parametrize("fine", [0, 1, 63, 64])
def test_levels_fine_is_thermometer(fine):
    bits = dco.bank_levels(0, 0, fine, enable=0)
    assert bits["EN"] == 0
    assert all(bits[f"F{i}"] == int(i < fine) for i in range(64))


@pytest.mark.parametrize("coarse, medium, fine, enable",
                         [(32, 0, 0, 1), (0, 256, 0, 1), (0, 0, 65, 1), (0, 0, 41.4, 1), (-1, 0, 0, 1), (0, 0, 0, 2)])
def test_levels_refuse_codes_out_of_range(coarse, medium, fine, enable):
    with pytest.raises(ValueError):
        dco.bank_levels(coarse, medium, fine, enable)
