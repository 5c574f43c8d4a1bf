# ---------------------------------------------------------------------------
# test_tdc_figures.py   Tests of the zero-code width and offset pulse
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from blare.measure import dnl_inl
from blare.tdc_figures import code_width_lsb, offset_pulse_lsb

STEP_PS = 2.5


def bipolar(offset_lsb, skew_ps=0.0, points=8001, reach_lsb=20):
    """Errors on a fine grid and the raw and signed codes of an ideal bipolar TDC."""
    errors = np.linspace(-reach_lsb * STEP_PS, reach_lsb * STEP_PS, points)
    raws = np.floor(np.abs(errors - skew_ps) / STEP_PS + offset_lsb).astype(int)
    floor = int(np.floor(offset_lsb))
    codes = np.where(errors - skew_ps >= 0, raws - floor, floor - raws)
    return errors, raws, codes, floor


# ---------------------------------------------------------------------------
# code_width_lsb
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset, width", [(6.5, 1.0), (6.1, 1.8), (6.9, 0.2), (7.0, 2.0)])
def test_zero_code_width_known_answer(offset, width):
    errors, _, codes, _ = bipolar(offset)
    linearity = dnl_inl(errors, codes)
    assert code_width_lsb(linearity, 0) == pytest.approx(width * STEP_PS / linearity.step_ps, abs=0.02)
    assert linearity.step_ps == pytest.approx(STEP_PS, rel=0.03)


def test_zero_code_width_not_confused_with_neighbour():
    errors, _, codes, _ = bipolar(6.25)
    linearity = dnl_inl(errors, codes)
    scale = STEP_PS / linearity.step_ps
    assert code_width_lsb(linearity, 0) == pytest.approx(1.5 * scale, abs=0.02)
    assert code_width_lsb(linearity, 1) == pytest.approx(scale, abs=0.02)
    assert code_width_lsb(linearity, -1) == pytest.approx(scale, abs=0.02)


def test_zero_code_width_missing_code():
    errors, _, codes, _ = bipolar(6.5)
    linearity = dnl_inl(errors, codes)
    with pytest.raises(ValueError, match="not an interior code"):
        code_width_lsb(linearity, 40)


# ---------------------------------------------------------------------------
# offset_pulse_lsb
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [6.5, 6.2, 13.8])
def test_offset_pulse_known_answer(offset):
    errors, raws, _, floor = bipolar(offset)
    assert offset_pulse_lsb(errors, raws, STEP_PS, floor) == pytest.approx(offset, abs=0.02)


@pytest.mark.parametrize("skew", [1.2, -1.2])
def test_offset_pulse_skew_cancels(skew):
    errors, raws, _, floor = bipolar(6.5, skew_ps=skew)
    assert offset_pulse_lsb(errors, raws, STEP_PS, floor) == pytest.approx(6.5, abs=0.03)


def test_offset_pulse_doubled_step_caught():
    errors, raws, _, floor = bipolar(6.5)
    assert offset_pulse_lsb(errors, raws, 2 * STEP_PS, floor) != pytest.approx(6.5, abs=0.5)


def test_offset_pulse_order_of_conversions():
    errors, raws, _, floor = bipolar(6.3)
    order = np.random.default_rng(3).permutation(len(errors))
    assert offset_pulse_lsb(errors[order], raws[order], STEP_PS, floor) == pytest.approx(6.3, abs=0.02)


def test_offset_pulse_one_side_missing():
    errors, raws, _, floor = bipolar(6.5)
    keep = errors > 0
    with pytest.raises(ValueError, match="negative side"):
        offset_pulse_lsb(errors[keep], raws[keep], STEP_PS, floor)


@pytest.mark.parametrize("errors, raws, step", [
    ([], [], STEP_PS),
    ([1.0, 2.0], [7], STEP_PS),
    ([1.0, float("nan"), 3.0], [7, 8, 8], STEP_PS),
    ([1.0, 2.0, 3.0], [7, 8, 8], 0.0),
])
def test_offset_pulse_garbled_input(errors, raws, step):
    with pytest.raises(ValueError):
        offset_pulse_lsb(errors, raws, step, 6)
