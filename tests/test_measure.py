# ---------------------------------------------------------------------------
# test_measure.py   Tests of the linearity, lock and power figures
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from blare.measure import average_power, dnl_inl, edge_errors, fitted_step, lock_figures, lock_flag_held

GRID_PS = 0.01
LSB_POINTS = 300
END_POINTS = 450


def ramp(widths_lsb):
    """Ramp on a 0.01 ps grid through end code 0, interior codes 1..M and end code M + 1."""
    interior = np.rint(np.asarray(widths_lsb) * LSB_POINTS).astype(int)
    transitions = END_POINTS + np.concatenate(([0], np.cumsum(interior)))
    points = np.arange(transitions[-1] + END_POINTS)
    codes = np.searchsorted(transitions, points, side="right")
    return points * GRID_PS, codes


# ---------------------------------------------------------------------------
# dnl_inl
# ---------------------------------------------------------------------------

def test_ideal_ramp():
    inputs, codes = ramp(np.ones(30))
    result = dnl_inl(inputs, codes)
    assert result.step_ps == pytest.approx(3.0, abs=1e-9)
    assert list(result.codes) == list(range(1, 31))
    assert result.widths_ps == pytest.approx(np.full(30, 3.0), abs=1e-9)
    assert result.worst_dnl < 1e-9
    assert result.worst_inl < 1e-9
    assert result.missing_codes == ()


def test_uneven_ramp_resolution():
    spacing = np.random.default_rng(7).uniform(0.05, 0.15, 1000)
    inputs = np.cumsum(spacing)
    codes = np.clip(np.floor((inputs - 4.5) / 3.0).astype(int) + 1, 0, 31)
    result = dnl_inl(inputs, codes)
    assert result.step_ps == pytest.approx(3.0, abs=0.01)
    assert result.worst_dnl < 0.05
    assert result.worst_inl < 0.05


def test_doubled_step():
    widths = np.ones(30)
    widths[9] = 2
    result = dnl_inl(*ramp(widths))

    # 31 LSB of span over 30 codes
    expected = np.full(30, 30 / 31 - 1)
    expected[9] = 60 / 31 - 1
    assert result.step_ps == pytest.approx(3.0 * 31 / 30, abs=1e-9)
    assert result.dnl == pytest.approx(expected, abs=1e-9)
    assert result.worst_dnl == pytest.approx(29 / 31, abs=1e-9)

    # end-point INL rises by the doubled step and returns to zero
    assert result.inl[8] == pytest.approx(-9 / 31, abs=1e-9)
    assert result.inl[9] == pytest.approx(20 / 31, abs=1e-9)
    assert result.inl[-1] == pytest.approx(0, abs=1e-9)
    assert result.worst_inl == pytest.approx(20 / 31, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("position", [0, 19])
def test_worst_dnl_either_end_either_sign(position, sign):
    other = 19 - position
    widths = np.ones(20)
    widths[position] = 1 + 0.6 * sign
    widths[other] = 1 - 0.2 * sign
    result = dnl_inl(*ramp(widths))

    step = 1 + 0.4 * sign / 20
    assert result.dnl[position] == pytest.approx((1 + 0.6 * sign) / step - 1, abs=1e-9)
    assert result.dnl[other] == pytest.approx((1 - 0.2 * sign) / step - 1, abs=1e-9)
    assert result.worst_dnl == pytest.approx(abs((1 + 0.6 * sign) / step - 1), abs=1e-9)
    assert int(np.argmax(np.abs(result.dnl))) == position


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_inl_either_sign(sign):
    # a wide code early lifts the INL, a narrow one later brings it back
    widths = np.ones(20)
    widths[4] = 1 + 0.8 * sign
    widths[14] = 1 - 0.3 * sign
    result = dnl_inl(*ramp(widths))

    step = 1 + 0.5 * sign / 20
    peak = 5 * (1 / step - 1) + 0.8 * sign / step
    assert result.inl[4] == pytest.approx(peak, abs=1e-9)
    assert result.worst_inl == pytest.approx(abs(peak), abs=1e-9)
    assert int(np.argmax(np.abs(result.inl))) == 4
    assert np.sign(result.inl[4]) == sign


@pytest.mark.parametrize("where", [3, 20])
def test_code_running_back_is_refused(where):
    inputs, codes = ramp(np.ones(12))
    crossing = int(np.flatnonzero(codes == where // 3 + 2)[0])
    codes = codes.copy()
    codes[crossing + 5] -= 1
    with pytest.raises(ValueError, match=f"at input {inputs[crossing + 5]:g} ps runs back"):
        dnl_inl(inputs, codes)


def test_missing_code_reported():
    widths = np.ones(30)
    widths[5] = 0
    result = dnl_inl(*ramp(widths))
    assert result.missing_codes == (6,)
    assert result.dnl[5] == -1
    assert result.dnl[0] == pytest.approx(30 / 29 - 1, abs=1e-9)
    assert result.worst_dnl == pytest.approx(1)


def test_signed_float_codes():
    inputs, codes = ramp(np.ones(12))
    reference = dnl_inl(inputs, codes)
    shifted = dnl_inl(inputs, (codes - 7).astype(float), code_min=-7, code_max=6)
    assert list(shifted.codes) == list(range(-6, 6))
    assert shifted.dnl == pytest.approx(reference.dnl)


def _garbled_ramps():
    inputs, codes = ramp(np.ones(10))
    nan_input = inputs.copy()
    nan_input[40] = np.nan
    nan_code = codes.astype(float)
    nan_code[40] = np.nan
    backwards = inputs.copy()
    backwards[[40, 41]] = backwards[[41, 40]]
    repeated = inputs.copy()
    repeated[41] = repeated[40]
    half_code = codes.astype(float)
    half_code[600] += 0.5
    return {
        "empty": ([], [], None, None),
        "length mismatch": (inputs, codes[:-1], None, None),
        "nan input": (nan_input, codes, None, None),
        "nan code": (inputs, nan_code, None, None),
        "non-monotonic input": (backwards, codes, None, None),
        "repeated input": (repeated, codes, None, None),
        "code below range": (inputs, codes, 1, None),
        "code above range": (inputs, codes, None, 10),
        "empty range": (inputs, codes, 5, 4),
        "non-integer code": (inputs, half_code, None, None),
        "text codes": (inputs, codes.astype(str), None, None),
        "two interior codes": (*ramp(np.ones(2)), None, None),
        "two-dimensional": (inputs[None, :], codes[None, :], None, None),
    }


@pytest.mark.parametrize("case", list(_garbled_ramps()))
def test_dnl_inl_garbled_input(case):
    inputs, codes, code_min, code_max = _garbled_ramps()[case]
    with pytest.raises(ValueError):
        dnl_inl(inputs, codes, code_min, code_max)


# ---------------------------------------------------------------------------
# edge_errors
# ---------------------------------------------------------------------------

PERIOD = 3.2e-9
REF = 1e-9 + PERIOD * np.arange(10)


@pytest.mark.parametrize("offset", [5e-12, -7e-12])
def test_edge_errors_sign(offset):
    errors, slips = edge_errors(REF, REF + offset, PERIOD)
    assert errors == pytest.approx(np.full(10, offset), abs=1e-18)
    assert slips == 0


def test_edge_errors_keep_order():
    offsets = np.array([20, -12, 6, -3, 1.5, -0.5, 0.2, 0, 0, 0]) * 1e-12
    errors, slips = edge_errors(REF, REF + offsets, PERIOD)
    assert errors == pytest.approx(offsets, abs=1e-18)
    assert slips == 0


def test_edge_errors_pair_nearest_within_half_period():
    late = REF + 0.45 * PERIOD
    errors, slips = edge_errors(REF, late, PERIOD)
    assert errors == pytest.approx(np.full(10, 0.45 * PERIOD), rel=1e-9)
    assert slips == 0

    early = REF - 0.45 * PERIOD
    errors, slips = edge_errors(REF, early, PERIOD)
    assert errors == pytest.approx(np.full(10, -0.45 * PERIOD), rel=1e-9)
    assert slips == 0


def test_edge_errors_missing_fb_edge():
    fb = np.delete(REF + 3e-12, 4)
    errors, slips = edge_errors(REF, fb, PERIOD)
    assert np.isnan(errors[4])
    assert np.delete(errors, 4) == pytest.approx(np.full(9, 3e-12), abs=1e-18)
    assert slips == 1


def test_edge_errors_extra_fb_edge():
    fb = np.sort(np.append(REF + 3e-12, REF[4] + 0.4 * PERIOD))
    errors, slips = edge_errors(REF, fb, PERIOD)
    assert errors == pytest.approx(np.full(10, 3e-12), abs=1e-18)
    assert slips == 1


def test_edge_errors_extra_fb_edge_farther_first():
    # the extra edge comes before the true one and is farther from REF
    fb = np.sort(np.append(REF + 3e-12, REF[4] - 0.4 * PERIOD))
    errors, slips = edge_errors(REF, fb, PERIOD)
    assert errors == pytest.approx(np.full(10, 3e-12), abs=1e-18)
    assert slips == 1


@pytest.mark.parametrize("near, far", [(2e-12, -9e-12), (-2e-12, 9e-12)])
def test_edge_errors_nearest_of_two_either_order(near, far):
    fb = np.sort(np.concatenate((REF + near, [REF[6] + far])))
    errors, slips = edge_errors(REF, fb, PERIOD)
    assert errors == pytest.approx(np.full(10, near), abs=1e-18)
    assert slips == 1


def test_edge_errors_drift_past_half_period():
    drift = 0.12 * PERIOD * np.arange(10)
    errors, slips = edge_errors(REF, REF - drift, PERIOD)
    assert slips >= 1
    assert errors[0] == 0


def test_edge_errors_ignore_fb_outside_run():
    fb = np.concatenate(([REF[0] - 2 * PERIOD], REF + 2e-12, [REF[-1] + 2 * PERIOD]))
    errors, slips = edge_errors(REF, fb, PERIOD)
    assert errors == pytest.approx(np.full(10, 2e-12), abs=1e-18)
    assert slips == 0


@pytest.mark.parametrize(
    "ref, fb, period",
    [
        ([], REF, PERIOD),
        (REF, [], PERIOD),
        (REF[::-1], REF, PERIOD),
        (REF, np.where(np.arange(10) == 3, np.nan, REF), PERIOD),
        (REF, REF, 0.0),
        (REF, REF, -PERIOD),
        (REF, REF, "period"),
        (REF[None, :], REF, PERIOD),
    ],
)
def test_edge_errors_garbled_input(ref, fb, period):
    with pytest.raises(ValueError):
        edge_errors(ref, fb, period)


# ---------------------------------------------------------------------------
# lock_figures
# ---------------------------------------------------------------------------

def settling(final=1.5, tail=32):
    transient = np.array([8, -4, 2, -1, 0.6, -0.45, 0.3, -0.2])
    ripple = 0.2 * (-1) ** np.arange(tail + 8)
    return final + np.concatenate((transient, ripple))


@pytest.mark.parametrize("final", [1.5, -1.5])
def test_lock_figures_known_sequence(final):
    figures = lock_figures(settling(final), tail=32, bound=0.5)
    assert figures.static == pytest.approx(final, abs=1e-12)
    assert figures.residual == pytest.approx(0.2, abs=1e-12)
    assert figures.settle_index == 5
    assert figures.locked


@pytest.mark.parametrize("step", [0.32, -0.32])
@pytest.mark.parametrize("where", [0, -1])
def test_lock_figures_residual_either_end_either_sign(where, step):
    errors = np.full(50, 1.5)
    tail = errors[-32:]
    tail[where] += step
    figures = lock_figures(errors, tail=32, bound=0.5)
    assert figures.static == pytest.approx(1.5 + step / 32, abs=1e-12)
    assert figures.residual == pytest.approx(abs(step) * 31 / 32, abs=1e-12)


def test_lock_figures_late_excursion_not_locked():
    errors = settling()
    errors[-3] += 2.0
    figures = lock_figures(errors, tail=32, bound=0.5)
    assert figures.settle_index == len(errors) - 2
    assert not figures.locked


def test_lock_figures_last_error_outside():
    errors = settling()
    errors[-1] += 3.0
    figures = lock_figures(errors, tail=32, bound=0.5)
    assert figures.settle_index == len(errors)
    assert not figures.locked


def test_lock_figures_slip_stops_lock():
    assert not lock_figures(settling(), tail=32, bound=0.5, slips=1).locked


def test_lock_figures_missing_edge_before_tail():
    errors = settling()
    errors[6] = np.nan
    figures = lock_figures(errors, tail=32, bound=0.5)
    assert figures.settle_index == 7
    assert not figures.locked


@pytest.mark.parametrize(
    "errors, tail, bound, slips",
    [
        ([], 32, 0.5, 0),
        (np.where(np.arange(40) == 30, np.nan, 1.0), 32, 0.5, 0),
        (np.where(np.arange(40) == 3, np.inf, 1.0), 32, 0.5, 0),
        (np.ones(40), 41, 0.5, 0),
        (np.ones(40), 0, 0.5, 0),
        (np.ones(40), 2.5, 0.5, 0),
        (np.ones(40), 32, 0.0, 0),
        (np.ones(40), 32, np.nan, 0),
        (np.ones(40), 32, 0.5, -1),
        (["a"] * 40, 32, 0.5, 0),
        (np.ones((2, 40)), 32, 0.5, 0),
    ],
)
def test_lock_figures_garbled_input(errors, tail, bound, slips):
    with pytest.raises(ValueError):
        lock_figures(errors, tail=tail, bound=bound, slips=slips)


# ---------------------------------------------------------------------------
# lock_flag_held
# ---------------------------------------------------------------------------

def test_lock_flag_set_and_held():
    flag = [0] * 10 + [1] * 20
    assert lock_flag_held(flag, 4) == (10, True)


def test_lock_flag_dropped_after_setting():
    flag = [0] * 10 + [1] * 8 + [0] + [1] * 11
    set_at, held = lock_flag_held(flag, 4)
    assert set_at == 10
    assert not held


@pytest.mark.parametrize("flag, set_at", [([0] * 30, 30), ([0] * 27 + [1] * 3, 27)])
def test_lock_flag_never_or_too_late(flag, set_at):
    assert lock_flag_held(flag, 4) == (set_at, False)


def test_lock_flag_exactly_held_cycles():
    assert lock_flag_held([0] * 26 + [1] * 4, 4) == (26, True)


def test_lock_flag_boolean_input():
    assert lock_flag_held(np.array([False, True, True, True]), 3) == (1, True)


@pytest.mark.parametrize(
    "flag, held_cycles",
    [([], 4), ([0, 1, 2, 1], 2), ([0, 1, np.nan, 1], 2), ([[0, 1], [1, 1]], 1), ([0, 1, 1], 0), ([0, 1, 1], 4),
     ([0, 1, 1], 1.5), (["a", "b"], 1)],
)
def test_lock_flag_garbled_input(flag, held_cycles):
    with pytest.raises(ValueError):
        lock_flag_held(flag, held_cycles)


# ---------------------------------------------------------------------------
# fitted_step
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("lsb", [2.2, 4.4])
def test_fitted_step_known_answer(lsb):
    inputs = np.linspace(-33, 33, 661)
    codes = np.floor(inputs / lsb) + 7
    assert fitted_step(inputs, codes) == pytest.approx(lsb, rel=0.01)


def test_fitted_step_order_of_conversions():
    inputs = np.linspace(-20, 20, 201)
    codes = np.floor(inputs / 2.5)
    order = np.random.default_rng(3).permutation(len(inputs))
    assert fitted_step(inputs[order], codes[order]) == pytest.approx(fitted_step(inputs, codes), rel=1e-12)


def test_fitted_step_refuses_swapped_sign():
    inputs = np.linspace(-20, 20, 201)
    with pytest.raises(ValueError, match="falls"):
        fitted_step(inputs, -np.floor(inputs / 2.5))


@pytest.mark.parametrize(
    "inputs, codes",
    [([], []), ([1.0, 2.0], [0, 1]), ([1.0, 2.0, 3.0], [0, 1]), ([1.0, 1.0, 1.0], [0, 1, 2]),
     ([1.0, np.nan, 3.0], [0, 1, 2]), ([1.0, 2.0, 3.0], ["a", "b", "c"]), ([1.0, 2.0, 3.0], [0, 0, 0])],
)
def test_fitted_step_garbled_input(inputs, codes):
    with pytest.raises(ValueError):
        fitted_step(inputs, codes)


# ---------------------------------------------------------------------------
# average_power
# ---------------------------------------------------------------------------

def test_power_sign_conventions():
    t = np.linspace(0, 10e-9, 11)
    v = np.full(11, 0.7)
    drawn = np.full(11, 2e-3)
    assert average_power(t, v, -drawn, 0, 10e-9) == pytest.approx(1.4e-3)
    assert average_power(t, v, drawn, 0, 10e-9, branch_current=False) == pytest.approx(1.4e-3)
    assert average_power(t, v, drawn, 0, 10e-9) == pytest.approx(-1.4e-3)


def test_power_window_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    v = np.ones(5)
    drawn = np.array([0.0, 0.0, 4.0, 4.0, 0.0]) * 1e-3
    assert average_power(t, v, -drawn, 1.5e-9, 3.5e-9) == pytest.approx(3.5e-3)
    assert average_power(t, v, -drawn, 0.0, 4.0e-9) == pytest.approx(2.0e-3)


def test_power_mean_of_product():
    t = np.linspace(0, 2e-9, 20001)
    phase = 2 * np.pi * t / 0.4e-9
    v = 0.7 + 0.1 * np.sin(phase)
    branch = -(1e-3 + 0.5e-3 * np.sin(phase))
    assert average_power(t, v, branch, 0, 2e-9) == pytest.approx(0.725e-3, rel=1e-6)


@pytest.mark.parametrize(
    "t, v, i, start, stop",
    [
        (np.arange(5.0), np.ones(5), np.ones(5), 3.0, 1.0),
        (np.arange(5.0), np.ones(5), np.ones(5), 2.0, 2.0),
        (np.arange(5.0), np.ones(5), np.ones(5), -1.0, 2.0),
        (np.arange(5.0), np.ones(5), np.ones(5), 1.0, 5.0),
        (np.arange(5.0), np.ones(5), np.ones(4), 1.0, 2.0),
        (np.arange(5.0), np.ones(5), np.array([1, 1, np.nan, 1, 1]), 1.0, 2.0),
        (np.array([0.0, 1, 3, 2, 4]), np.ones(5), np.ones(5), 1.0, 2.0),
        ([], [], [], 0.0, 1.0),
    ],
)
def test_power_garbled_input(t, v, i, start, stop):
    with pytest.raises(ValueError):
        average_power(t, v, i, start, stop)
