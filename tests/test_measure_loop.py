# ---------------------------------------------------------------------------
# test_measure_loop.py   Tests of the loop response and jitter figures
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from blare.measure import closed_loop_figures, integrated_jitter, model_error_pct

FREQUENCIES = np.logspace(5, 8, 601)


def first_order(corner):
    return 1 / (1 + 1j * FREQUENCIES / corner)


# ---------------------------------------------------------------------------
# closed_loop_figures
# ---------------------------------------------------------------------------

def test_first_order_bandwidth():
    figures = closed_loop_figures(FREQUENCIES, first_order(4e6))
    assert figures.bandwidth == pytest.approx(4e6 * np.sqrt(10 ** 0.3 - 1), rel=1e-3)
    assert figures.peaking_db == 0.0


def test_second_order_peaking():
    # a second-order low pass with damping 0.3 peaks at 1/(2 z sqrt(1 - z^2))
    natural, damping = 3e6, 0.3
    s = 1j * FREQUENCIES / natural
    figures = closed_loop_figures(FREQUENCIES, 1 / (s ** 2 + 2 * damping * s + 1))
    assert figures.peaking_db == pytest.approx(20 * np.log10(1 / (2 * damping * np.sqrt(1 - damping ** 2))), abs=0.02)
    assert 3e6 < figures.bandwidth < 6e6


def test_peaking_found_wherever_it_lies():
    gain = np.full(len(FREQUENCIES), 1.0)
    gain[-1] = 0.1
    early, late = gain.copy(), gain.copy()
    early[1], late[-3] = 1.26, 1.26
    assert closed_loop_figures(FREQUENCIES, early).peaking_db == pytest.approx(2.007, abs=0.01)
    assert closed_loop_figures(FREQUENCIES, late).peaking_db == pytest.approx(2.007, abs=0.01)


def test_bandwidth_takes_the_first_crossing():
    gain = np.ones(len(FREQUENCIES))
    gain[200:300] = 0.5
    gain[400:] = 0.5
    figures = closed_loop_figures(FREQUENCIES, gain)
    assert FREQUENCIES[199] < figures.bandwidth < FREQUENCIES[200]


@pytest.mark.parametrize("frequencies, transfer", [
    (FREQUENCIES[::-1], first_order(4e6)),
    (FREQUENCIES, first_order(4e6)[:-1]),
    (FREQUENCIES, np.where(FREQUENCIES > 1e6, np.nan, 1.0)),
    (FREQUENCIES, first_order(1e9)),
    (FREQUENCIES, first_order(1e4)),
    (FREQUENCIES, np.zeros(len(FREQUENCIES))),
])
def test_closed_loop_figures_refuse_bad_input(frequencies, transfer):
    with pytest.raises(ValueError):
        closed_loop_figures(frequencies, transfer)


# ---------------------------------------------------------------------------
# integrated_jitter
# ---------------------------------------------------------------------------

def test_flat_density_integrates_to_its_area():
    frequencies = np.linspace(1e3, 200e6, 20001)
    density = np.full(len(frequencies), 1e-32)
    assert integrated_jitter(frequencies, density, 10e3, 100e6) == pytest.approx(np.sqrt(1e-32 * (100e6 - 10e3)))


def test_band_edges_cut_the_density():
    frequencies = np.array([1e3, 1e5, 1e6, 1e8, 2e8])
    density = np.array([0.0, 0.0, 4e-30, 4e-30, 4e-30])
    expected = np.sqrt(4e-30 * (1e8 - 1e6) + 0.5 * 4e-30 * (1e6 - 1e5))
    assert integrated_jitter(frequencies, density, 1e4, 1e8) == pytest.approx(expected)


@pytest.mark.parametrize("frequencies, density, low, high", [
    (np.array([1e3, 1e6, 1e9]), np.array([1.0, -1.0, 1.0]), 1e4, 1e8),
    (np.array([1e3, 1e6, 1e9]), np.array([1.0, np.nan, 1.0]), 1e4, 1e8),
    (np.array([1e3, 1e6, 1e9]), np.array([1.0, 1.0]), 1e4, 1e8),
    (np.array([1e5, 1e6, 1e9]), np.array([1.0, 1.0, 1.0]), 1e4, 1e8),
    (np.array([1e9, 1e6, 1e3]), np.array([1.0, 1.0, 1.0]), 1e4, 1e8),
    (np.array([1e3, 1e6, 1e9]), np.array([1.0, 1.0, 1.0]), 1e8, 1e4),
])
def test_integrated_jitter_refuses_bad_input(frequencies, density, low, high):
    with pytest.raises(ValueError):
        integrated_jitter(frequencies, density, low, high)


# ---------------------------------------------------------------------------
# model_error_pct
# ---------------------------------------------------------------------------

def test_model_error_is_the_peak_deviation_over_the_step():
    measured = np.array([20.0, 15.0, 9.0, 4.0, 1.0, 0.0])
    model = np.array([20.0, 14.0, 10.0, 4.0, 1.0, 0.5])
    assert model_error_pct(model, measured, 20.0) == pytest.approx(5.0)
    assert model_error_pct(measured, model, -20.0) == pytest.approx(5.0)


def test_model_error_finds_the_worst_cycle_at_either_end():
    measured = np.zeros(10)
    first, last = measured.copy(), measured.copy()
    first[0], first[5] = 3.0, 1.0
    last[9], last[5] = -3.0, 1.0
    assert model_error_pct(first, measured, 10.0) == pytest.approx(30.0)
    assert model_error_pct(last, measured, 10.0) == pytest.approx(30.0)


@pytest.mark.parametrize("model, measured, step", [
    ([1.0, 2.0], [1.0], 1.0),
    ([1.0, np.nan], [1.0, 2.0], 1.0),
    ([], [], 1.0),
    ([1.0, 2.0], [1.0, 2.0], 0.0),
    ([1.0, 2.0], [1.0, 2.0], np.inf),
    (["a", "b"], [1.0, 2.0], 1.0),
])
def test_model_error_refuses_bad_input(model, measured, step):
    with pytest.raises(ValueError):
        model_error_pct(model, measured, step)
