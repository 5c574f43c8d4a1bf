# ---------------------------------------------------------------------------
# test_phase_noise.py   Tests of the ISF and phase noise arithmetic
# ---------------------------------------------------------------------------

import math
import os
import re

import numpy as np
import pytest
from scipy import signal

from blare import phase_noise as pn
from blare.phase_noise import NoiseError

SNAPSHOTS = 64
PHASES    = np.arange(SNAPSHOTS) / SNAPSHOTS
CHARGE    = 10e-15
PERIOD    = 200e-12


def one_node(isf, white=0.0, flicker=0.0):
    """Sensitivity, white and flicker tables of one node with one source."""
    sensitivity = {"ckp": np.asarray(isf, dtype=float) / CHARGE}
    white = {"ckp": np.broadcast_to(np.asarray(white, dtype=float), (1, SNAPSHOTS))}
    flicker = {"ckp": np.broadcast_to(np.asarray(flicker, dtype=float), (1, SNAPSHOTS))}
    return sensitivity, white, flicker


# ---------------------------------------------------------------------------
# ISF to phase noise
# ---------------------------------------------------------------------------

def test_sinusoidal_isf_white_noise_known_answer():
    # Gamma = cos x, Gamma_rms^2 = 1/2, 1e-22 A^2/Hz single-sided, q_max 10 fC:
    # L(1 MHz) = 0.5e-22 / (2 (10 fC)^2 (2 pi 1 MHz)^2) = 6.333e-9, -81.98 dBc/Hz
    thermal, flicker = pn.noise_coefficients(*one_node(np.cos(2 * math.pi * PHASES), white=1e-22))
    assert flicker == 0.0
    level = pn.phase_noise_dbc_hz({"thermal_coefficient_hz": thermal, "flicker_coefficient_hz2": flicker}, [1e6])
    assert level[0] == pytest.approx(-81.984, abs=0.01)


def test_white_noise_adds_over_nodes_and_sources():
    isf = np.cos(2 * math.pi * PHASES)
    single, _ = pn.noise_coefficients(*one_node(isf, white=1e-22))
    sensitivity = {"ckp": isf / CHARGE, "ckn": -isf / CHARGE}
    white = {"ckp": np.full((2, SNAPSHOTS), 1e-22), "ckn": np.full((1, SNAPSHOTS), 1e-22)}
    flicker = {"ckp": np.zeros((2, SNAPSHOTS)), "ckn": np.zeros((1, SNAPSHOTS))}
    total, _ = pn.noise_coefficients(sensitivity, white, flicker)
    assert total == pytest.approx(3 * single, rel=1e-12)


def test_flicker_corner_follows_isf_dc():
    # Gamma_dc 0.1 and a unit cosine: Gamma_rms^2 = 0.51, the current's own
    # corner is 1 MHz, so the 1/f^3 corner is 1 MHz * 0.01 / 0.51
    isf = 0.1 + np.cos(2 * math.pi * PHASES)
    thermal, flicker = pn.noise_coefficients(*one_node(isf, white=1e-22, flicker=1e-16))
    assert flicker / thermal == pytest.approx(1e6 * 0.01 / 0.51, rel=1e-9)


def test_cyclostationary_flicker_weights_isf_by_amplitude():
    # flicker only within a quarter cycle of the rising edge, where the mean
    # of Gamma times the window is 1/pi, although Gamma itself has no DC
    isf = np.cos(2 * math.pi * PHASES)
    window = (np.abs(((PHASES + 0.5) % 1.0) - 0.5) < 0.25).astype(float)
    window[np.isclose(np.abs(((PHASES + 0.5) % 1.0) - 0.5), 0.25)] = 0.5
    _, flicker = pn.noise_coefficients(*one_node(isf, flicker=1e-16 * window))
    expected = (1 / math.pi / CHARGE) ** 2 * 1e-16 / (8 * math.pi ** 2)
    assert flicker == pytest.approx(expected, rel=5e-3)

    # the same window on the falling half gives the same flicker, with the
    # opposite sign inside the square
    _, falling = pn.noise_coefficients(*one_node(isf, flicker=1e-16 * np.roll(window, SNAPSHOTS // 2)))
    assert falling == pytest.approx(expected, rel=5e-3)


def test_period_jitter_known_answer():
    # -100 dBc/Hz at 1 MHz on 5 GHz: thermal 100 Hz, sqrt(100 / 1.25e29) = 28.28 fs
    assert pn.period_jitter(100.0, 5e9) == pytest.approx(28.284e-15, rel=1e-4)


def test_period_jitter_matches_simulated_phase_spectrum():
    # white period jitter of sigma a cycle, phase spectrum by Welch
    rng = np.random.default_rng(7)
    frequency, sigma = 5e9, 30e-15
    increments = 2 * math.pi * frequency * sigma * rng.standard_normal(2 ** 18)
    offsets, density = signal.welch(increments, fs=frequency, nperseg=4096)
    band = (offsets > 5e7) & (offsets < 5e8)
    # S_phi = S_increment / |1 - exp(-j 2 pi f / f0)|^2, L = S_phi / 2
    phase = density[band] / np.abs(1 - np.exp(-2j * math.pi * offsets[band] / frequency)) ** 2
    thermal = np.mean(phase / 2 * offsets[band] ** 2)
    assert pn.period_jitter(thermal, frequency) == pytest.approx(sigma, rel=0.03)


def test_phase_noise_table_adds_flicker():
    result = {"thermal_coefficient_hz": 100.0, "flicker_coefficient_hz2": 100.0 * 2e5}
    levels = pn.phase_noise_dbc_hz(result, [1e6, 2e5])
    assert levels[0] == pytest.approx(-100 + 10 * math.log10(1.2), abs=1e-9)
    assert levels[1] == pytest.approx(10 * math.log10(100 / 4e10 * 2), abs=1e-9)


def test_frequency_noise_is_white_and_flicker_fm():
    result = {"thermal_coefficient_hz": 100.0, "flicker_coefficient_hz2": 100.0 * 2e5}
    assert pn.frequency_noise_hz2_hz(result, [1e6, 2e5]) == pytest.approx([200 * 1.2, 400], rel=1e-9)


@pytest.mark.parametrize("result", [
    {},
    {"thermal_coefficient_hz": 100.0},
    {"thermal_coefficient_hz": -1.0, "flicker_coefficient_hz2": 0.0},
    {"thermal_coefficient_hz": "many", "flicker_coefficient_hz2": 0.0},
])
def test_phase_noise_rejects_bad_result(result):
    with pytest.raises(NoiseError):
        pn.phase_noise_dbc_hz(result, [1e6])


def test_noise_coefficients_reject_mismatched_tables():
    sensitivity, white, flicker = one_node(np.cos(2 * math.pi * PHASES), white=1e-22)
    with pytest.raises(NoiseError, match="snapshots"):
        pn.noise_coefficients(sensitivity, {"ckp": np.ones((1, SNAPSHOTS - 1))}, flicker)
    with pytest.raises(NoiseError, match="no flicker"):
        pn.noise_coefficients(sensitivity, white, {})
    with pytest.raises(NoiseError, match="negative"):
        pn.noise_coefficients(sensitivity, {"ckp": -np.ones((1, SNAPSHOTS))}, flicker)


# ---------------------------------------------------------------------------
# Kicks to ISF
# ---------------------------------------------------------------------------

def test_isf_from_shift_is_in_radians_with_advance_positive():
    # an advance of 1 ps in 200 ps is 2 pi / 200 rad; q / q_max = 0.01
    assert pn.isf_samples([-1e-12], PERIOD, 1e-15, 100e-15)[0] == pytest.approx(math.pi, rel=1e-12)
    assert pn.isf_samples([1e-12], PERIOD, 1e-15, 100e-15)[0] == pytest.approx(-math.pi, rel=1e-12)


def edge_trains(shifts, starts, count=40):
    reference = 20e-12 + PERIOD * np.arange(count)
    kicked = reference.copy()
    for shift, start in zip(shifts, starts):
        kicked[reference > start] += shift
    return reference, kicked


@pytest.mark.parametrize("shifts", [(300e-15, -500e-15, 80e-15), (-500e-15, 80e-15, 300e-15)])
def test_kick_shifts_known_answer_both_orders(shifts):
    starts = 1.07e-9 + 2 * PERIOD * np.arange(3)
    reference, kicked = edge_trains(shifts, starts)
    found, lags = pn.kick_shifts(reference, kicked, starts, 2e-12, PERIOD)
    assert found == pytest.approx(shifts, abs=1e-18)
    assert lags == pytest.approx(np.concatenate([[0.0], np.cumsum(shifts)[:-1]]), abs=1e-18)


def test_kick_shifts_need_an_edge_a_cycle_after():
    starts = np.array([1.07e-9, 1.17e-9])
    reference, kicked = edge_trains((300e-15, 300e-15), starts)
    with pytest.raises(NoiseError, match="a cycle after"):
        pn.kick_shifts(reference, kicked, starts, 2e-12, PERIOD)


def test_kick_shifts_reject_parted_trains():
    starts = np.array([1.07e-9])
    reference, kicked = edge_trains((80e-12,), starts)
    with pytest.raises(NoiseError, match="quarter"):
        pn.kick_shifts(reference, kicked, starts, 2e-12, PERIOD)


def test_rising_edges_refined_on_a_cubic():
    # an RC edge sampled every 1 ps, which linear interpolation misplaces by 11 fs
    times = np.arange(0, 40e-12, 1e-12)
    values = np.where(times > 5e-12, 0.7 * (1 - np.exp(-(times - 5e-12) / 6e-12)), 0.0)
    edges = pn.rising_edges(times, values, 0.7)
    assert edges == pytest.approx([5e-12 + 6e-12 * math.log(2)], abs=0.2e-15)
    assert len(pn.rising_edges(times, values[::-1], 0.7)) == 0


def test_kick_phases_from_reference_edges_and_lag():
    edges = 20e-12 + PERIOD * np.arange(10)
    starts = np.array([20e-12 + 3.25 * PERIOD - 1e-12, 20e-12 + 5.75 * PERIOD - 1e-12])
    phases = pn.kick_phases(edges, starts + 4e-12, 2e-12, [4e-12, 4e-12])
    assert phases == pytest.approx([0.25, 0.75], abs=1e-9)


def test_fit_isf_recovers_shape_and_node_offsets():
    rng = np.random.default_rng(3)
    nodes = [pn.RING_NODES[k % 6] for k in range(48)]
    phases = rng.uniform(0, 1, 48)
    offsets = dict(zip(pn.RING_NODES, [0.02, -0.01, 0.0, 0.01, -0.03, 0.01]))
    values = np.array([0.05 + offsets[node] + 0.3 * math.cos(2 * math.pi * x) - 0.1 * math.sin(4 * math.pi * x)
                       for node, x in zip(nodes, phases)])
    fit = pn.fit_isf(phases, values, nodes, harmonics=4)
    assert fit["residual_rms"] < 1e-12
    assert fit["mean"] == pytest.approx(0.05, abs=1e-9)
    assert fit["dc"]["p2"] == pytest.approx(0.05, abs=1e-9)
    assert fit["dc"]["ckp"] == pytest.approx(0.02, abs=1e-9)
    assert fit["rms"]["p2"] == pytest.approx(math.sqrt(0.05 ** 2 + (0.3 ** 2 + 0.1 ** 2) / 2), rel=1e-9)
    assert pn.isf_value(fit, "n1", [0.0])[0] == pytest.approx(0.04 + 0.3, abs=1e-9)


def test_fit_isf_needs_more_kicks_than_coefficients():
    with pytest.raises(NoiseError, match="cannot fit"):
        pn.fit_isf(np.linspace(0, 1, 10), np.zeros(10), ["ckp"] * 10, harmonics=6)


def test_node_capacitance_from_rail_kicks():
    times = np.linspace(0, 100e-12, 1001)
    reference = np.full_like(times, 0.69)
    kicked = reference + np.where(times > 50e-12, np.minimum(times - 50e-12, 2e-12) / 2e-12 * 0.05, 0.0)
    capacitance = pn.node_capacitance(times, reference, kicked, [50e-12], 2e-12, [0.0], 2e-15, 0.7)
    assert capacitance == pytest.approx(40e-15, rel=1e-6)


def test_node_capacitance_needs_a_rail_kick():
    times = np.linspace(0, 100e-12, 1001)
    middle = np.full_like(times, 0.35)
    with pytest.raises(NoiseError, match="near a rail"):
        pn.node_capacitance(times, middle, middle, [50e-12], 2e-12, [0.0], 2e-15, 0.7)


# ---------------------------------------------------------------------------
# Noise results and logs
# ---------------------------------------------------------------------------

FREQUENCIES = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9])


def spectra(white=1e-22, coefficient=1e-16):
    flicker = np.sqrt(coefficient / FREQUENCIES)
    device = np.sqrt(white + coefficient / FREQUENCIES)
    resistor = np.full_like(FREQUENCIES, 1e-12)
    return {
        "frequency": FREQUENCIES,
        "onoise_spectrum": np.sqrt(device ** 2 + resistor ** 2),
        "onoise_n.xdut.xstage2.n1": device,
        "onoise_n.xdut.xstage2.n1_1overf": flicker,
        "onoise_n.xdut.xstage2.n1_id": np.sqrt(white) + 0 * FREQUENCIES,
        "onoise_r.xdut.xbias.r1": resistor,
        "onoise_r.xdut.xbias.r1_1overf": 0 * FREQUENCIES,
        "onoise_r.xdut.xbias.r1_thermal": resistor,
    }


def test_device_noise_splits_white_and_flicker():
    devices = pn.device_noise(spectra())
    white, coefficient = devices["n.xdut.xstage2.n1"]
    assert white == pytest.approx(1e-22, rel=1e-9)
    assert coefficient == pytest.approx(1e-16, rel=1e-9)
    assert devices["r.xdut.xbias.r1"] == pytest.approx((1e-24, 0.0))


def test_device_noise_rejects_a_spectrum_that_does_not_add_up():
    vectors = spectra()
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.1
    with pytest.raises(NoiseError, match="add up"):
        pn.device_noise(vectors)


def test_device_noise_needs_its_frequencies():
    vectors = spectra()
    vectors["frequency"] = FREQUENCIES * 1.5
    with pytest.raises(NoiseError, match="no point"):
        pn.device_noise(vectors)
    del vectors["onoise_spectrum"]
    with pytest.raises(NoiseError, match="lack"):
        pn.device_noise(vectors)


RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_n.x1\tvoltage-density
Values:
 0\t1.0e+03
\t2.0e-12
\t2.0e-12

 1\t1.0e+09
\t1.0e-12
\t1.0e-12
"""


def test_read_ascii_raw(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    vectors = pn.read_ascii_raw(path)
    assert vectors["frequency"] == pytest.approx([1e3, 1e9])
    assert vectors["onoise_n.x1"] == pytest.approx([2e-12, 1e-12])


@pytest.mark.parametrize("text", [RAW.replace("\t2.0e-12\n\n", "\n\n", 1), RAW.replace("2.0e-12", "2.0e-1x", 1),
                                  RAW.replace("No. Points: 2", "No. Points: 3"), RAW.replace("Values:", "Data:"), ""])
def test_read_ascii_raw_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "noise.raw"
    path.write_text(text)
    with pytest.raises(NoiseError):
        pn.read_ascii_raw(path)


def test_read_ascii_raw_missing_file(tmp_path):
    with pytest.raises(NoiseError, match="no such"):
        pn.read_ascii_raw(tmp_path / "absent.raw")


def operating_raw(voltages):
    """An operating point as ngspice writes it, with no sweep vector."""
    names = list(voltages)
    kinds = ["current" if name.startswith("i(") else "voltage" for name in names]
    values = [f"{voltages[name]:.6e}" for name in names]
    lines = ["Title: test", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(zip(names, kinds))]
    lines += ["Values:", f" 0\t{values[0]}"] + [f"\t{value}" for value in values[1:]]
    return "\n".join(lines) + "\n"


GOOD_POINT = {"v(xdut.p1)": 0.672, "v(xdut.xstage1.enb)": 1e-6, "v(xdut.xstage1.xp)": 0.69999,
              "v(sense_n1)": -1.47e-3, "i(vhold_n1)": -1.47e-3}


def test_operating_point_check_passes_and_removes_files(tmp_path):
    for index in range(2):
        (tmp_path / f"operating_{index}.raw").write_text(operating_raw(GOOD_POINT))
    pn.operating_point_check(tmp_path, "operating", 2, 0.7)
    assert not list(tmp_path.glob("*.raw"))


@pytest.mark.parametrize("node, value", [("v(xdut.xstage1.enb)", -1.015e23), ("v(xdut.p1)", 0.81),
                                         ("v(xdut.xstage1.xp)", -0.11)])
def test_operating_point_check_rejects_a_node_off_the_rails(tmp_path, node, value):
    (tmp_path / "operating_0.raw").write_text(operating_raw(GOOD_POINT))
    (tmp_path / "operating_1.raw").write_text(operating_raw(GOOD_POINT | {node: value}))
    with pytest.raises(NoiseError, match=rf"snapshot 1 puts {re.escape(node)}"):
        pn.operating_point_check(tmp_path, "operating", 2, 0.7)


@pytest.mark.parametrize("first, second", [(-0.5, 0.9), (0.9, -0.5)])
def test_operating_point_check_names_the_worst_node_in_either_order(tmp_path, first, second):
    point = GOOD_POINT | {"v(xdut.n1)": first, "v(xdut.n2)": second}
    (tmp_path / "operating_0.raw").write_text(operating_raw(point))
    worst = "v(xdut.n1)" if first == -0.5 else "v(xdut.n2)"
    with pytest.raises(NoiseError, match=re.escape(worst)):
        pn.operating_point_check(tmp_path, "operating", 1, 0.7)


def test_operating_point_check_skips_sense_outputs_only(tmp_path):
    (tmp_path / "operating_0.raw").write_text(operating_raw(GOOD_POINT | {"v(sense_p1)": 2.0, "i(vhold_p1)": 2.0}))
    pn.operating_point_check(tmp_path, "operating", 1, 0.7)
    (tmp_path / "operating_0.raw").write_text(operating_raw({"v(sense_p1)": 0.0, "i(vhold_p1)": 0.0}))
    with pytest.raises(NoiseError, match="no node voltage"):
        pn.operating_point_check(tmp_path, "operating", 1, 0.7)


def test_operating_point_check_needs_every_snapshot(tmp_path):
    (tmp_path / "operating_0.raw").write_text(operating_raw(GOOD_POINT))
    with pytest.raises(NoiseError, match="no such raw file"):
        pn.operating_point_check(tmp_path, "operating", 2, 0.7)
    (tmp_path / "operating_0.raw").write_text(operating_raw(GOOD_POINT).replace("No. Points: 1", "No. Points: 2"))
    with pytest.raises(NoiseError, match="expected"):
        pn.operating_point_check(tmp_path, "operating", 1, 0.7)


def test_noise_deck_starts_the_enable_stage_and_writes_each_operating_point():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "assembly": "dco.spice", "vdd": 0.7}
    voltages = {node: np.full(3, 0.35) for node in pn.RING_NODES}
    deck = pn.noise_deck(env, (21, 126, 32), voltages)
    assert ".nodeset v(xdut.xstage1.enb)=0.0000 v(xdut.xstage1.xp)=0.7000 v(xdut.xstage1.xn)=0.0000" in deck
    lines = deck.splitlines()
    for index in range(3):
        at = lines.index(f"write operating_{index}.raw all")
        assert lines[at - 1] == "op"
        assert lines[at + 2].startswith("noise v(sense_p1)")
    assert deck.count("\nop\n") == 3


@pytest.mark.parametrize("text, returncode, match", [
    ("noise complete\n", 1, "exited"),
    ("doAnalyses: Too many iterations without convergence\nnoise complete\n", 0, "failed"),
    ("Error: unknown subckt: dco\nnoise complete\n", 0, "failed"),
    ("No. of Data Rows : 7\n", 0, "end"),
])
def test_check_log_failures(text, returncode, match):
    with pytest.raises(NoiseError, match=match):
        pn.check_log(text, "noise", returncode)


def test_check_log_clean():
    pn.check_log("No. of Data Rows : 7\nnoise complete\n", "noise")


def test_settings_need_the_environment(tmp_path):
    with pytest.raises(NoiseError, match="lacks"):
        pn.settings({"SIGNOFF_HEADER": str(tmp_path / "header.spice")})
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(NoiseError, match="missing file"):
        pn.settings({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                     "SIGNOFF_VDD": "0.7"})


def test_lock_codes_from_sequence_or_mapping():
    assert pn.lock_codes((21, 129, 41)) == (21, 129, 41)
    assert pn.lock_codes({"coarse": 21, "medium": 129, "fine": 41.37, "kdco_hz": 7e5}) == (21, 129, 41)
    with pytest.raises(NoiseError, match="lack"):
        pn.lock_codes({"coarse": 21, "medium": 129})
    with pytest.raises(ValueError, match="outside"):
        pn.lock_codes((32, 129, 41))


# ---------------------------------------------------------------------------
# Pilot cycle
# ---------------------------------------------------------------------------

def test_pilot_cycle_offsets_and_snapshots():
    times = np.linspace(0, 2e-9, 20001)
    waves = {node: (times, 0.35 + 0.35 * np.sin(2 * math.pi * (times / PERIOD - index / 6)))
             for index, node in enumerate(pn.RING_NODES)}
    waves["ckp"], waves["p1"] = waves["p1"], waves["ckp"]
    period, offsets, phases, voltages = pn.pilot_cycle(waves, 0.7, count=8)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert offsets["p1"] == pytest.approx(2 / 3, abs=1e-4)
    assert offsets["n1"] == pytest.approx(1 / 6, abs=1e-4)
    assert phases == pytest.approx(np.arange(8) / 8)
    assert voltages["ckp"][2] == pytest.approx(0.7, abs=1e-3)


def test_pilot_cycle_rejects_a_stalled_ring():
    times = np.linspace(0, 2e-9, 2001)
    waves = {node: (times, np.full_like(times, 0.35)) for node in pn.RING_NODES}
    with pytest.raises(NoiseError, match="rising edges"):
        pn.pilot_cycle(waves, 0.7)


# ---------------------------------------------------------------------------
# Reference buffer
# ---------------------------------------------------------------------------

def test_buffer_white_jitter_known_answer():
    # h = 10 ps/fC for 20 ps on a 1e-22 A^2/Hz source: (1e4)^2 * 0.5e-22 * 20e-12 = 1e-25 s^2,
    # 316 fs over the whole first Nyquist zone of the reference
    times = np.linspace(0, 40e-12, 81)
    inside = (times >= 10e-12) & (times <= 30e-12)
    sensitivity = {"ref": np.where(inside, 1e4, 0.0)}
    white = {"ref": np.where(inside, 1e-22, 0.0)[None, :]}
    flicker = {"ref": np.zeros((1, len(times)))}
    variance, flicker_variance = pn.buffer_jitter_variance(times, sensitivity, white, flicker,
                                                           band=(1.0, 156.25e6), reference_hz=312.5e6)
    assert variance == pytest.approx(1e-25, rel=0.03)
    assert flicker_variance == 0.0

    # a band of 1e4 to 1e8 Hz keeps 0.64 of it
    banded, _ = pn.buffer_jitter_variance(times, sensitivity, white, flicker)
    assert banded == pytest.approx(variance * (1e8 - 1e4) / 156.25e6, rel=1e-9)


def test_buffer_flicker_jitter_known_answer():
    # h sqrt(K) integrates to 1e4 * 1e-8 * 20e-12 = 2e-15 s; times ln(1e4) over the band
    times = np.linspace(0, 40e-12, 401)
    inside = (times >= 10e-12) & (times <= 30e-12)
    sensitivity = {"ref": np.where(inside, 1e4, 0.0)}
    flicker = {"ref": np.where(inside, 1e-16, 0.0)[None, :]}
    _, variance = pn.buffer_jitter_variance(times, sensitivity, {"ref": np.zeros((1, len(times)))}, flicker)
    assert variance == pytest.approx((2e-15) ** 2 * math.log(1e4), rel=0.02)


@pytest.mark.parametrize("delays", [(150e-15, -40e-15), (-40e-15, 150e-15)])
def test_buffer_shifts_known_answer_both_orders(delays):
    reference = 100e-12 + pn.BUFFER_PERIOD * np.arange(6)
    kicked = reference.copy()
    starts = reference[[1, 2]] - 20e-12
    kicked[[1, 2]] += delays
    assert pn.buffer_shifts(reference, kicked, starts) == pytest.approx(delays, abs=1e-20)


def test_buffer_shifts_need_copies_that_agree_again():
    reference = 100e-12 + pn.BUFFER_PERIOD * np.arange(6)
    kicked = reference + 5e-15
    with pytest.raises(NoiseError, match="part"):
        pn.buffer_shifts(reference, kicked, reference[[1, 2]] - 20e-12)
    with pytest.raises(NoiseError, match="edges but"):
        pn.buffer_shifts(reference, reference[:-1], reference[[1, 2]] - 20e-12)


# ---------------------------------------------------------------------------
# Runs that fail
# ---------------------------------------------------------------------------

@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """Header, cells and dco.spice files, and an ngspice on PATH that runs the script given to it."""
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "dco_stage.sp").write_text("* stage\n")
    (tmp_path / "cells" / "dco.spice").write_text("* dco\n")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(f'.include "{tmp_path / "cells" / "dco_stage.sp"}"\n')
    tools = tmp_path / "bin"
    tools.mkdir()
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
           "SIGNOFF_VDD": "0.7"}

    def simulator(body):
        path = tools / "ngspice"
        path.write_text("#!/bin/sh\n" + body)
        path.chmod(0o755)

    return tmp_path, env, simulator


@pytest.mark.parametrize("body, match", [
    ("echo 'No. of Data Rows : 7'\n", "did not reach its end"),
    ("echo 'pilot complete'\nexit 3\n", "exited with 3"),
    ("echo 'doAnalyses: Too many iterations without convergence'\necho 'pilot complete'\n", "failed"),
    ("echo 'pilot complete'\n", "no such wrdata file"),
    ("echo 'pilot complete'\necho '0 0 1e-12' > pilot.dat\n", "columns"),
])
def test_characterise_fails_on_a_bad_run(fake_kit, body, match):
    folder, env, simulator = fake_kit
    simulator(body)
    with pytest.raises(NoiseError, match=match):
        pn.characterise(folder / "run", env, (21, 128, 23))


def test_characterise_fails_without_its_files(fake_kit):
    folder, env, simulator = fake_kit
    simulator("echo 'pilot complete'\n")
    with pytest.raises(NoiseError, match="missing file"):
        pn.characterise(folder / "run", env | {"SIGNOFF_HEADER": str(folder / "absent.spice")}, (21, 128, 23))
    (folder / "cells" / "dco.spice").unlink()
    with pytest.raises(NoiseError, match="no dco.spice"):
        pn.characterise(folder / "run", env, (21, 128, 23))


def test_reference_buffer_jitter_fails_on_a_stopped_run(fake_kit):
    folder, env, simulator = fake_kit
    simulator("echo 'Error: unknown subckt: refbuf'\necho 'buffer_kicks complete'\n")
    with pytest.raises(NoiseError, match="failed"):
        pn.reference_buffer_jitter(folder / "run", env)
