# ---------------------------------------------------------------------------
# test_model.py   Tests of the loop model against blare.logic and theory
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.signal import welch

from blare import logic, measure, model_linear, model_loop
from blare import model_logic as compiled
from blare.model_plant import (CoarseBank, DcoBand, DcoNoise, TdcCurve, carry_codes, flicker_density, tdc_convert,
                               tdc_word, temperature_fit, word_of)

from bench_module import load

F0 = 16 * model_loop.F_REFERENCE
FINE_GAIN = 0.69e6


def plant_for(step, offset=7.4, noise=None, ratio=16, fine=32.3, fine_gain=FINE_GAIN):
    band = model_loop.linear_band(ratio * model_loop.F_REFERENCE, fine_gain, 22 * fine_gain, 128, fine)
    plant = model_loop.Plant(band=band, tdc=TdcCurve.constant(step, offset), ratio=ratio)
    return plant if noise is None else model_loop.replace(plant, noise=noise)


def nominal_g(step, ratio=16, fine_gain=FINE_GAIN):
    return fine_gain * model_loop.T_REFERENCE ** 2 / (ratio * step)


# ---------------------------------------------------------------------------
# Compiled logic against blare.logic
# ---------------------------------------------------------------------------

def random_word(rng):
    choice = rng.integers(6)
    sign = int(rng.integers(2))
    if choice <= 2:
        return (sign, *logic.word_for(int(rng.integers(0, 48))), 1)
    if choice == 3:
        return sign, int(rng.integers(0, 1 << 16)), int(rng.integers(0, 16)), int(rng.integers(2))
    if choice == 4:
        raw = int(rng.integers(48, 112))
        return (sign, *logic.word_for(raw), int(raw < 64))
    return sign, (1 << 16) - 1, 15, 1


@pytest.mark.parametrize("seed", [1, 2, 3, 4])
def test_compiled_logic_is_bit_true(seed):
    rng = np.random.default_rng(seed)
    registers = logic.Registers(kp=int(rng.integers(0, 40000)), ki=int(rng.integers(0, 2000)),
                                medium_step=int(rng.integers(10, 30)) * model_loop.SCALE,
                                offset=int(rng.integers(0, 12)), lock_cycles=int(rng.integers(1, 20)),
                                medium=int(rng.integers(0, 256)), fine_start=int(rng.integers(0, 65)) << 16,
                                trim_enable=int(rng.integers(2)), step_bound=int(rng.integers(1, 3 << 16)),
                                start_delay=int(rng.integers(0, 4)))
    registers.loop_enable = 1
    python = logic.Logic(registers)
    array = compiled.registers_array(registers)
    state = compiled.new_state(registers)
    for cycle in range(6000):
        if cycle % 1499 == 900:
            registers.start ^= 1
            array[compiled.START] = registers.start
        if rng.random() < 0.3:
            word = random_word(rng)
        else:
            word = (int(rng.random() < 0.5), *logic.word_for(int(rng.integers(3, 16))), 1)
        python.edge(*word)
        compiled.edge(state, array, *word)
        assert compiled.medium(state, array) == python.medium, cycle
        assert compiled.fine(state, array) == python.fine, cycle
        assert state[compiled.LOCK] == python.lock, cycle
        assert state[compiled.LOSS] == python.loss_of_lock, cycle
        assert state[compiled.CODE] == python.code, cycle
        assert state[compiled.KIND] == python.capture_class, cycle
        assert state[compiled.STEP] == python.r_measured, cycle
        assert compiled.offset(state, array) == python.offset, cycle
    assert [state[compiled.TALLY + i] for i in range(4)] == [python.counts[kind] for kind in logic.KINDS]


def test_trim_registers_known_answer():
    assert model_loop.trim_registers(2.5, 0.25) == {"trim_level": 40, "units_per_lsb": 64}
    assert model_loop.trim_registers(9.0, 0.2) == {"trim_level": logic.TRIM_LEVEL_MAX, "units_per_lsb": 80}
    with pytest.raises(ValueError):
        model_loop.trim_registers(2.5, 0.0)


def test_loop_converts_with_the_units_that_the_logic_dithers():
    plant = model_loop.replace(plant_for(2.3e-12, offset=6.9), tdc=TdcCurve.constant(2.3e-12, 6.9, unit=0.25))
    registers = model_loop.loop_registers(nominal_g(2.3e-12), 22, 128, 32.3, 7, crossing_enable=0,
                                          **model_loop.trim_registers(2.5, 0.25))
    fast = model_loop.run(plant, registers, 600, [25.0], start_error=10e-12)
    slow = model_loop.python_run(plant, registers, 600, [25.0], start_error=10e-12)
    assert np.array_equal(fast.units, slow.units)
    assert set(fast.units[10:]) == {2, 3}
    assert np.mean(fast.units[10:]) == pytest.approx(2.5, abs=0.01)

    # the dithered words are the ones that a conversion at those units gives
    words = model_loop.words(plant, fast, 25.0)
    curve = plant.tdc.coefficients()
    for k in (100, 101, 102):
        assert words[k] == tdc_convert(model_loop.wrapped(fast.errors[k])[0], curve, 25.0, fast.units[k])


def test_compiled_logic_refuses_the_sequencer():
    with pytest.raises(ValueError):
        compiled.registers_array(logic.Registers())


def test_compiled_loop_matches_python_loop():
    plant = plant_for(2.3e-12)
    registers = model_loop.loop_registers(nominal_g(2.3e-12), 22, 128, 32.3, 7)
    fast = model_loop.run(plant, registers, 400, [25.0], start_error=30e-12)
    slow = model_loop.python_run(plant, registers, 400, [25.0], start_error=30e-12)
    assert np.array_equal(fast.fine, slow.fine)
    assert np.array_equal(fast.medium, slow.medium)
    assert np.array_equal(fast.kind, slow.kind)
    assert np.max(np.abs(fast.errors - slow.errors)) < 1e-18


def test_compiled_loop_matches_through_lock_trim_and_carries():
    # The period rises 2 % over the ramp, which needs several medium carries.
    plant = plant_for(2.3e-12, offset=7.6)
    band = plant.band.copy()
    band[1, 0] = 0.02 * band[0, 0] / 100
    plant = model_loop.replace(plant, band=band)
    temperatures = np.concatenate([np.zeros(1200), np.linspace(0, 100, 3000)])
    registers = model_loop.loop_registers(nominal_g(2.3e-12), 22, 128, 32.3, 7)
    fast = model_loop.run(plant, registers, len(temperatures), temperatures, start_error=10e-12)
    slow = model_loop.python_run(plant, registers, len(temperatures), temperatures, start_error=10e-12)
    assert np.array_equal(fast.fine, slow.fine)
    assert np.array_equal(fast.medium, slow.medium)
    assert np.array_equal(fast.lock, slow.lock)
    assert np.max(np.abs(fast.errors - slow.errors)) < 1e-18
    assert len(np.unique(fast.medium)) >= 3
    assert fast.state[compiled.TRIMMED] == 1
    assert fast.state[compiled.STEP] != registers.medium_step


# ---------------------------------------------------------------------------
# Plant
# ---------------------------------------------------------------------------

def test_tdc_word_decodes_to_floor_of_error_plus_offset():
    step, offset = 2.0e-12, 7.3
    for error_ps, code in [(0.0, 0), (1.3, 0), (1.5, 1), (-1.3, 0), (-1.5, -1), (20.0, 10), (-20.0, -10)]:
        word = tdc_word(error_ps * 1e-12, step, offset, offset)
        assert logic.classify(*word, 7).code == code, error_ps


def test_tdc_word_takes_the_offset_of_its_sign():
    step = 2.0e-12
    assert logic.classify(*tdc_word(0.3e-12, step, 7.3, 8.2), 7).code == 0
    assert logic.classify(*tdc_word(-0.3e-12, step, 7.3, 8.2), 7).code == -1
    assert logic.classify(*tdc_word(-0.3e-12, step, 8.2, 7.3), 7).code == 0
    assert logic.classify(*tdc_word(0.3e-12, step, 8.2, 7.3), 7).code == 1


def test_word_copy_is_word_for_at_every_raw_code():
    for raw in range(7 * logic.STAGES):
        assert tuple(word_of(raw)) == logic.word_for(raw), raw


def test_tdc_word_is_the_word_of_blare_logic():
    step = 1e-12
    for raw in range(48):
        assert tdc_word((raw + 0.5) * step, step, 0.0, 0.0) == (1, *logic.word_for(raw), 1)
        assert tdc_word(-(raw + 0.5) * step, step, 0.0, 0.0) == (0, *logic.word_for(raw), 1)


def test_tdc_word_saturates_with_the_sign():
    # a pulse that dies in lap 3 leaves its word, a longer one holds the line
    assert tdc_word(50.5e-12, 1e-12, 0.0, 0.0) == (1, *logic.word_for(50), 1)
    assert tdc_word(-70.5e-12, 1e-12, 0.0, 0.0) == (0, *logic.word_for(70), 0)
    assert tdc_word(900e-12, 1e-12, 0.0, 0.0) == (1, *logic.word_for(111), 0)
    for error, code in ((100e-12, 48), (-100e-12, -48), (200e-12, 48), (-200e-12, -48), (2e-9, 48)):
        assert logic.classify(*tdc_word(error, 2e-12, 7.3, 7.3), 7) == logic.Capture(logic.SATURATED, None, code)


def test_conversion_takes_the_trim_units():
    # late: 6.4 + 3 x 0.25 + 0.5 = 7.65 reads raw 7, 6.9 with no unit 6 and 8.4 with six 8
    # early: 7.0 + 0.5 reads 7 with no unit or one, and 8 with two
    curve = TdcCurve.constant(2e-12, 6.4, 7.0, 0.0, unit=0.25).coefficients()
    for units, raw in ((3, 7), (0, 6), (6, 8)):
        assert logic.classify(*tdc_convert(1e-12, curve, 25.0, units), 0).raw == raw, units
    for units, raw in ((0, 7), (1, 7), (2, 8)):
        assert logic.classify(*tdc_convert(-1e-12, curve, 25.0, units), 0).raw == raw, units
    assert tdc_convert(1e-12, curve, 25.0, 3) == tdc_word(1e-12, 2e-12, 7.15, 7.75)


def test_trim_unit_moves_with_temperature_and_shift():
    curve = TdcCurve.from_points([-40.0, 125.0], [3e-12, 3e-12], [8.8, 9.8], [9.9, 10.5], [-1e-12, -1e-12],
                                 units=[0.2, 0.3])
    assert curve.trim_unit(42.5) == pytest.approx(0.25)
    assert curve.offsets(42.5, 2.0) == pytest.approx((9.3 + 0.5, 10.2 + 0.5))
    assert curve.shifted(2.0).offsets(125.0) == pytest.approx(curve.offsets(125.0, 2.0))
    with pytest.raises(ValueError):
        TdcCurve.constant(3e-12, 8.8, 9.9, unit=-0.1)


def test_centring_level_known_answer():
    # sharp V at 6.2: code 0 is 2 (1 - frac(6.2 + 0.25 L)) wide, one LSB at L = 1.2 and 5.2
    curve = TdcCurve.constant(2e-12, 6.2, 6.2, unit=0.25)
    assert curve.zero_code_width(25.0, 0.0) == pytest.approx(1.6)
    assert curve.centring_level(25.0) == pytest.approx(1.2, abs=0.01)
    assert curve.zero_code_width(25.0, 1.2) == pytest.approx(1.0, abs=0.01)
    assert curve.centring_level(25.0, 0.5) == pytest.approx(2.2, abs=0.01)
    assert TdcCurve.constant(2e-12, 6.2, 6.2, unit=0.04).centring_level(25.0) is None


@pytest.mark.parametrize("late, early, width", [(7.5, 7.5, 1.0), (7.2, 7.2, 1.6), (7.9, 7.9, 0.2), (7.3, 8.4, 0.7),
                                                (8.4, 7.3, 0.7), (7.3, 7.8, 0.9)])
def test_zero_code_width(late, early, width):
    step = 2e-12
    curve = TdcCurve.constant(step, late, early)
    errors = np.linspace(-5e-12, 5e-12, 10001)
    register = curve.register(25.0)
    codes = np.array([logic.classify(*tdc_word(e, step, late, early), register).code for e in errors])
    measured = np.count_nonzero(codes == 0) * (errors[1] - errors[0]) / step
    assert measured == pytest.approx(width, abs=0.01)
    assert curve.zero_code_width(25.0) == pytest.approx(width)


# Known answers: a rounding of 0.8 LSB on 6.4 lifts the tip to raw 7 and
# widens code 0 to sqrt(1.6^2 - 0.8^2) = 1.386 LSB on that side.
@pytest.mark.parametrize("late, early, round_late, round_early, width, register", [
    (6.4, 7.3, 0.8, 0.0, 1.386 + 0.7, 7), (7.3, 6.4, 0.0, 0.8, 1.386 + 0.7, 7), (6.4, 6.4, 0.5, 0.5, 0.0, 6),
    (6.4, 7.6, 0.8, 0.6, 1.386 + 0.0, 7), (9.6, 10.3, 0.5, 0.5, 0.0 + 0.0, 10)])
def test_zero_code_width_with_a_rounded_tip(late, early, round_late, round_early, width, register):
    step = 2e-12
    curve = TdcCurve.constant(step, late, early, 0.0, round_late, round_early)
    assert curve.register(25.0) == register
    errors = np.linspace(-6e-12, 6e-12, 24001)
    words = [tdc_convert(e, curve.coefficients(), 25.0) for e in errors]
    codes = np.array([logic.classify(*word, register).code for word in words])
    measured = np.count_nonzero(codes == 0) * (errors[1] - errors[0]) / step
    assert curve.zero_code_width(25.0) == pytest.approx(measured, abs=0.01)
    if width:
        assert measured == pytest.approx(width, abs=0.01)


def test_four_column_curve_converts_as_a_sharp_v():
    step = 2e-12
    curve = TdcCurve.constant(step, 7.3, 7.8, 0.0, 0.9, 0.9)
    sharp = curve.coefficients()[:, :4].copy()
    for error in (0.3e-12, -0.3e-12, 5e-12):
        assert tdc_convert(error, sharp, 25.0) == tdc_word(error, step, 7.3, 7.8)
    assert tdc_convert(0.3e-12, curve.coefficients(), 25.0) != tdc_word(0.3e-12, step, 7.3, 7.8)


def test_rounding_moves_with_temperature():
    curve = TdcCurve.from_points([-40.0, 125.0], [3e-12, 3e-12], [8.8, 9.8], [9.9, 10.5], [-1e-12, -1e-12],
                                 [0.4, 0.6], [0.4, 0.6])
    assert curve.roundings(42.5) == pytest.approx((0.5, 0.5))
    assert curve.tips(-40.0) == (9, 10)
    assert curve.tips(125.0) == (10, 11)
    with pytest.raises(ValueError):
        TdcCurve.constant(3e-12, 8.8, 9.9, 0.0, -0.1, 0.0)


def polynomial(coefficients, t):
    return coefficients[0] + t * coefficients[1] + t * t * coefficients[2]


def test_temperature_fit_through_its_points():
    coefficients = temperature_fit([-40, 25, 125], [1.0, 2.0, 5.0])
    assert [polynomial(coefficients, t) for t in (-40, 25, 125)] == pytest.approx([1.0, 2.0, 5.0])
    line = temperature_fit([-40, 125], [1.0, 4.3])
    assert polynomial(line, 25.0) == pytest.approx(1.0 + 3.3 * 65 / 165)
    assert polynomial(temperature_fit([25], [2.0]), 100.0) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        temperature_fit([25, 25, 125], [1.0, 2.0, 5.0])
    with pytest.raises(ValueError):
        temperature_fit([25, 125], [1.0, np.nan])


def band_table(period, reference):
    """Periods of a band given as period(medium, fine) at the points that the band fit reads."""
    codes = {reference} | {code - shift for code in carry_codes(reference) for shift in (0, 1)}
    table = {(code, 32): period(code, 32) for code in codes}
    return table | {(reference, code): period(reference, code) for code in (0, 64)}


def linear(base, fine, bits):
    return lambda medium, code: base + sum(bits[b] for b in range(8) if (medium >> b) & 1) + code * fine


def test_carry_codes_known_answer():
    assert carry_codes(123) == [123, 122, 124, 120, 112, 96, 64, 128]
    assert carry_codes(0) == [1, 2, 4, 8, 16, 32, 64, 128]
    assert carry_codes(255) == [255, 254, 252, 248, 240, 224, 192, 128]
    with pytest.raises(ValueError):
        carry_codes(256)


@pytest.mark.parametrize("reference", [0, 113, 128, 255])
def test_dco_band_of_a_linear_bank(reference):
    base, fine, bits = 300e-12, -0.02e-12, [-0.6e-12 * (1 << b) * (1 + 0.01 * b) for b in range(8)]
    band = DcoBand.from_periods(3, [-40, 25, 125], [band_table(linear(base, fine, bits), reference)] * 3, reference)
    assert band.period(0b10100101, 17, 60.0) == pytest.approx(base + bits[0] + bits[2] + bits[5] + bits[7] + 17 * fine)
    assert band.medium_step(127, 32, 0.0) > 0


def test_dco_band_of_a_curved_unit_bank_has_no_false_carry():
    # equal units whose step shrinks by 10 % across the bank, locked at 120
    def period(medium, code):
        return 300e-12 - 0.6e-12 * (medium - 0.05 * medium * medium / 255) - 0.02e-12 * code
    band = DcoBand.from_periods(3, [-40, 25, 125], [band_table(period, 120)] * 3, 120)
    for code in (119, 123, 127):
        model = band.period(code, 32, 25.0) - band.period(code + 1, 32, 25.0)
        circuit = period(code, 32) - period(code + 1, 32)
        assert model == pytest.approx(circuit, rel=0.01)
    assert band.period(120, 32, 25.0) == pytest.approx(period(120, 32))


def test_dco_band_takes_the_carry_nearest_the_reference():
    # the carry 111 to 112 is 1.5 units and bit 4's other carries are binary
    base, fine, bits = 300e-12, -0.02e-12, [-0.6e-12 * (1 << b) for b in range(8)]
    table = band_table(linear(base, fine, bits), 113)
    table[(112, 32)] = table[(111, 32)] + 1.5 * bits[0]
    band = DcoBand.from_periods(3, [-40, 25, 125], [table] * 3, 113)
    assert band.period(112, 32, 25.0) - band.period(111, 32, 25.0) == pytest.approx(1.5 * bits[0])
    assert band.period(80, 32, 25.0) - band.period(79, 32, 25.0) == pytest.approx(1.5 * bits[0])
    assert band.period(114, 32, 25.0) - band.period(113, 32, 25.0) == pytest.approx(bits[0])


def test_dco_band_rejects_bad_bits_and_missing_points():
    base, fine, bits = 300e-12, -0.02e-12, [-0.6e-12 * (1 << b) for b in range(8)]
    broken = band_table(linear(base, fine, bits), 0)
    broken[(4, 32)] = broken[(3, 32)] + 5e-12
    with pytest.raises(ValueError):
        DcoBand.from_periods(3, [-40, 25, 125], [broken] * 3, 0)
    with pytest.raises(KeyError):
        DcoBand.from_periods(3, [-40, 25, 125], [band_table(linear(base, fine, bits), 0)] * 3, 128)
    with pytest.raises(ValueError):
        DcoBand.from_periods(3, [-40, 25, 125], [band_table(linear(base, fine, bits), 0)] * 3, 256)


def test_white_dco_noise_level():
    thermal = 10 ** (-90 / 10) * 1e12
    noise = DcoNoise.from_phase_noise(thermal, 0.0, F0, model_loop.T_REFERENCE)
    samples = noise.white * np.random.default_rng(4).normal(size=1 << 18)
    frequencies, density = welch(samples, fs=model_loop.F_REFERENCE, nperseg=4096)
    inside = (frequencies > 1e6) & (frequencies < 100e6)
    assert np.mean(density[inside]) == pytest.approx(2 * thermal / F0 ** 2, rel=0.03)


def test_flicker_bank_follows_one_over_f():
    flicker = 1e3
    noise = DcoNoise.from_phase_noise(0.0, flicker, F0, model_loop.T_REFERENCE)
    frequencies = np.logspace(4, 7, 31)
    density = flicker_density(noise.poles, noise.gains, frequencies, model_loop.T_REFERENCE)
    target = 2 * flicker / (F0 ** 2 * frequencies)
    assert np.max(np.abs(10 * np.log10(density / target))) < 1.0


def test_white_dco_noise_has_no_flicker_sections():
    noise = DcoNoise.from_phase_noise(1e3, 0.0, F0, model_loop.T_REFERENCE)
    assert len(noise.poles) == len(noise.gains) == 0
    assert np.all(flicker_density(noise.poles, noise.gains, [1e4, 1e6], model_loop.T_REFERENCE) == 0)
    assert len(DcoNoise.from_phase_noise(1e3, 1.0, F0, model_loop.T_REFERENCE).poles) > 10
    with pytest.raises(ValueError):
        DcoNoise.from_phase_noise(1e3, -1.0, F0, model_loop.T_REFERENCE)


# ---------------------------------------------------------------------------
# Loop against the linear response
# ---------------------------------------------------------------------------

def test_linear_loop_at_the_plan_gains():
    frequencies = np.logspace(5, 8, 3000)
    figures = measure.closed_loop_figures(frequencies, model_linear.closed_loop(frequencies, 1.0, 0.07, 0.07 ** 2 / 6))
    assert figures.bandwidth == pytest.approx(4.77e6, rel=0.01)
    assert figures.peaking_db == pytest.approx(0.99, abs=0.03)


# A TDC step and a fine step far below the tone leave the loop linear.
FINE_STEP_SMALL = 15.6e3
TDC_STEP_SMALL  = 0.05e-12


def test_time_domain_transfer_matches_linear_response():
    step = TDC_STEP_SMALL
    plant = plant_for(step, offset=7.5, fine_gain=FINE_STEP_SMALL)
    g = nominal_g(step, fine_gain=FINE_STEP_SMALL)
    registers = model_loop.loop_registers(g, 22, 128, 32.3, 7)
    tones, response, _ = model_loop.transfer(plant, registers, [0.5e6, 1e6, 2e6, 3e6, 4e6, 5e6, 6e6, 8e6, 12e6],
                                             0.5e-12, 1 << 14, 2000, 25.0)
    kp, ki = registers.kp / model_loop.SCALE, registers.ki / model_loop.SCALE
    expected = model_linear.closed_loop(tones, g, kp, ki)
    assert np.max(np.abs(np.abs(response) / np.abs(expected) - 1)) < 0.05
    measured = measure.closed_loop_figures(tones, response)
    dense = np.logspace(5, 8, 3000)
    linear = measure.closed_loop_figures(dense, model_linear.closed_loop(dense, g, kp, ki))
    assert measured.bandwidth == pytest.approx(linear.bandwidth, rel=0.07)
    assert measured.peaking_db == pytest.approx(linear.peaking_db, abs=0.3)


@pytest.mark.parametrize("fraction", [0.0, 0.25, 0.5, 0.75])
def test_transfer_at_each_lock_point_with_the_real_fine_step(fraction):
    # The fine-code modulator leaves the loop linear wherever the lock
    # point falls within a fine code of 0.69 MHz.
    step = TDC_STEP_SMALL
    plant = model_loop.moved_lock_point(plant_for(step, offset=7.5), fraction, 25.0)
    g = nominal_g(step)
    registers = model_loop.loop_registers(g, 22, 128, 32.3, 7)
    tones, response, _ = model_loop.transfer(plant, registers, [0.5e6, 1e6, 2e6, 3e6, 4e6, 5e6, 6e6, 8e6, 12e6, 20e6],
                                             1e-12, 1 << 14, 2000, 25.0)
    kp, ki = registers.kp / model_loop.SCALE, registers.ki / model_loop.SCALE
    dense = np.logspace(5, 8, 3000)
    linear = measure.closed_loop_figures(dense, model_linear.closed_loop(dense, g, kp, ki))
    measured = measure.closed_loop_figures(tones, response)
    assert measured.bandwidth == pytest.approx(linear.bandwidth, rel=0.05)
    assert measured.peaking_db == pytest.approx(linear.peaking_db, abs=0.2)


def test_time_domain_jitter_of_white_dco_noise():
    step = TDC_STEP_SMALL
    thermal = 10 ** (-100 / 10) * 1e12
    noise = DcoNoise.from_phase_noise(thermal, 0.0, F0, model_loop.T_REFERENCE)
    plant = plant_for(step, offset=7.5, noise=noise, fine_gain=FINE_STEP_SMALL)
    g = nominal_g(step, fine_gain=FINE_STEP_SMALL)
    registers = model_loop.loop_registers(g, 22, 128, 32.3, 7)
    result = model_loop.run(plant, registers, 2000 + (1 << 17), [25.0], seed=3)
    frequencies, density = welch(result.outputs[2000:], fs=model_loop.F_REFERENCE, nperseg=1 << 15)
    measured = measure.integrated_jitter(frequencies[1:], density[1:], 1e5, 100e6)

    kp, ki = registers.kp / model_loop.SCALE, registers.ki / model_loop.SCALE
    grid = np.logspace(5, 8, 4000)
    shaped = 2 * thermal / grid ** 2 / (2 * math.pi * F0) ** 2 * np.abs(model_linear.error_transfer(grid, g, kp, ki)) ** 2
    expected = measure.integrated_jitter(grid, shaped, 1e5, 100e6)
    assert measured == pytest.approx(expected, rel=0.1)


def test_gain_measurement_sees_the_mean_slope():
    step = 2.3e-12
    plant = plant_for(step)
    assert model_loop.measured_gain(plant, 128, 25.0, 7) == pytest.approx(nominal_g(step), rel=0.05)


def test_moved_lock_point_lowers_the_fine_code_by_its_fraction():
    plant = plant_for(2.3e-12, offset=7.5)
    moved = model_loop.moved_lock_point(plant, 0.25, 25.0)
    assert moved.frequency(128, 32.0, 25.0) == pytest.approx(plant.frequency(128, 32.25, 25.0), rel=1e-12)
    registers = model_loop.loop_registers(nominal_g(2.3e-12), 22, 128, 32.3, 7)
    settled = [model_loop.run(model_loop.moved_lock_point(plant, fraction, 25.0), registers, 6000, [25.0])
               for fraction in (0.0, 0.5)]
    means = [np.mean(result.fine[3000:]) for result in settled]
    assert means[0] - means[1] == pytest.approx(0.5, abs=0.2)


def test_ramp_profile_from_either_end():
    for start, turn in ((-40.0, 125.0), (125.0, -40.0)):
        profile = model_loop.ramp_profile(start, turn, 10e3, 100)
        leg = int(round(165 / 10e3 / model_loop.T_REFERENCE))
        assert len(profile) == 100 + 2 * leg + 1
        assert profile[0] == start and profile[-1] == start
        assert profile[100 + leg] == pytest.approx(turn)
        assert np.max(np.abs(np.diff(profile))) == pytest.approx(10e3 * model_loop.T_REFERENCE, rel=1e-3)


def test_phase_step_errors_start_at_the_step_and_settle():
    g = nominal_g(2.3e-12)
    kp = 0.07 / g
    errors = model_loop.phase_step_errors({"kdco_hz": FINE_GAIN, "r_fine_per_medium": 22.0},
                                          {"step_ps": 2.3, "offset_code": 7}, 16, {"medium": 128, "fine": 32.0},
                                          (g, kp, kp ** 2 * g / 6), 20e-12, 60)
    assert len(errors) == 60
    assert errors[0] == pytest.approx(20e-12, abs=1e-15)
    assert np.all(np.diff(errors[:20]) <= 1e-15)
    # the crossing of code 0 starts after 32 captures near zero and moves the phase again
    assert np.max(np.abs(errors[26:40])) < 1.5 * 2.3e-12


# ---------------------------------------------------------------------------
# TDC fit of the bench
# ---------------------------------------------------------------------------

def rounded_tdc(step, zero, late, early, rounding, band=0.0, unit=0.0):
    """Conversions of a pulse-width V whose tip is rounded over rounding LSB, as the circuit's is.

    Within band LSB of the zero a late conversion reads one code above its
    tip, and each trim unit lengthens both offsets by unit LSB.
    """
    def convert(errors, units=0):
        errors = np.asarray(errors, dtype=float)
        units = np.broadcast_to(np.asarray(units, dtype=float), errors.shape)
        signs = (errors >= zero).astype(int)
        offsets = np.where(signs == 1, late, early) + units * unit
        sizes = np.abs(errors - zero) / step
        raws = np.floor(offsets + np.hypot(sizes, rounding))
        lifted = (signs == 1) & (sizes < band)
        return signs, np.where(lifted, np.maximum(raws, np.floor(offsets + rounding) + 1), raws)
    return convert


def deck_of(convert):
    """convert() of the bench's bisection for a TDC given as a function."""
    def deck(requests):
        errors = np.array([error for error, _ in requests])
        units = np.array([count for _, count in requests])
        signs, raws = convert(errors, units)
        return list(zip(errors, signs, raws, units))
    return deck


def bisected(bench, convert, guess):
    return bench.bisect_tdc(deck_of(convert), guess)


def zero_code_of(convert, step, zero, register, units=0.0):
    errors = np.linspace(zero - 6 * step, zero + 6 * step, 120001)
    signs, raws = convert(errors, units)
    return np.count_nonzero(raws == register) * (errors[1] - errors[0]) / step


def tips_of(convert, step, zero, units):
    errors = zero + np.linspace(-3, 3, 6001) * step
    signs, raws = convert(errors, units)
    return int(raws[signs == 1].min()), int(raws[signs == 0].min())


# Transfers shaped as the tdc bench measured them: typical with code 0
# about 2 LSB wide, slow with the early tip one code above the late one,
# fast with a rounding of two LSB. The fit is held to the tips and code 0
# at the lower trim count, where its conversions lie, and at the level
# that centres code 0.
ROUNDED = [(2.42e-12, -1.74e-12, 6.34, 6.92, 0.9, 0.27, 2.3e-12, (7, 8), 1.06),
           (3.3e-12, -2.5e-12, 9.45, 10.5, 0.7, 0.22, 3.4e-12, (10, 11), None),
           (1.87e-12, -1.0e-12, 3.2, 3.9, 2.0, 0.2, 1.6e-12, (5, 6), None)]


@pytest.mark.parametrize("step, zero, late, early, rounding, unit, guess, tips, width", ROUNDED)
def test_bench_tdc_fit_of_a_rounded_tip(step, zero, late, early, rounding, unit, guess, tips, width):
    bench = load("model_bench", "benches", "model", "run.py")
    convert = rounded_tdc(step, zero, late, early, rounding, unit=unit)
    assert tips_of(convert, step, zero, 1) == tips
    found = bisected(bench, convert, guess)
    assert len(found.errors) <= 40
    fit = bench.characterised_tdc(found)
    curve = TdcCurve.constant(*fit.curve_point())
    assert curve.tips(25.0, 1) == tips
    assert fit.step == pytest.approx(step, rel=0.06)
    assert fit.zero == pytest.approx(zero, abs=0.2 * step)
    assert fit.unit == pytest.approx(unit, abs=0.03)
    assert -fit.resolution <= fit.margin < 0.5
    assert fit.resolution < 0.25

    register = min(tips)
    truth = zero_code_of(convert, step, zero, register, 1)
    if width is not None:
        assert truth == pytest.approx(width, abs=0.05)
    assert curve.register(25.0, 1) == register
    assert curve.zero_code_width(25.0, 1) == pytest.approx(truth, abs=0.2)

    # code 0 at the level that the fitted curve centres lies in the target
    level = bench.trim_level(curve, 25.0)
    assert curve.zero_code_width(25.0, level) == pytest.approx(1.0, abs=0.01)
    assert 0.75 <= zero_code_of(convert, step, zero, curve.register(25.0, level), level) <= 1.25


def test_bench_tdc_edges_close_to_their_resolution():
    bench = load("model_bench", "benches", "model", "run.py")
    step, zero = 2.42e-12, -1.74e-12
    convert = rounded_tdc(step, zero, 6.34, 6.92, 0.9, unit=0.27)
    found = bisected(bench, convert, 2.3e-12)
    edges = bench.edges_of(found)
    assert sorted(edges) == [(1, 0), (1, 1), (5, 0), (5, 1)]
    for (units, sign), (boundary, error, width) in edges.items():
        assert width <= bench.TDC_EDGE_LSB * step * 1.1
        # the code reaches the boundary between the bracket's ends
        signs, raws = convert([error - 0.6 * width * (1 if sign else -1), error + 0.6 * width * (1 if sign else -1)],
                              units)
        assert list(raws) == [boundary - 1, boundary], (units, sign)
    assert np.count_nonzero(np.asarray(found.units) == 5) <= 14


@pytest.mark.xfail(strict=True, reason="known miss: with the lifted band the edges pull the late rounding to 0, "
                                       "so the curve shows a code below the tip at one unit")
def test_bench_tdc_fit_of_a_lifted_band_next_to_the_zero():
    # As at typical, 0.665 V and 125 C: a late conversion just past the zero reads raw 8 above the tip of 7.
    bench = load("model_bench", "benches", "model", "run.py")
    step, zero = 2.32e-12, -2.1e-12
    convert = rounded_tdc(step, zero, 6.1, 7.7, 1.0, band=0.3, unit=0.25)
    found = bisected(bench, convert, 2.3e-12)
    signs, raws = convert([zero + 0.1 * step])
    found.add([(zero + 0.1 * step, signs[0], raws[0], 1)])
    assert raws[0] == 8
    fit = bench.characterised_tdc(found)
    assert fit.margin > -0.25
    assert fit.band_late > 0 and fit.band_early == 0
    curve = TdcCurve.constant(*fit.curve_point())
    assert curve.register(25.0, 1) == 7
    assert curve.zero_code_width(25.0, 1) == pytest.approx(zero_code_of(convert, step, zero, 7, 1), abs=0.25)


def test_bench_tdc_fit_of_a_sharp_v_matches_the_old_width():
    bench = load("model_bench", "benches", "model", "run.py")
    convert = rounded_tdc(2.3e-12, -1.0e-12, 7.3, 7.8, 0.0, unit=0.25)
    fit = bench.characterised_tdc(bisected(bench, convert, 2.3e-12))
    assert TdcCurve.constant(*fit.curve_point()).zero_code_width(25.0) == pytest.approx(0.9, abs=0.2)


def test_bench_tdc_fit_refuses_bad_conversions():
    bench = load("model_bench", "benches", "model", "run.py")
    found = bisected(bench, rounded_tdc(2.3e-12, -1e-12, 6.4, 6.6, 0.9, unit=0.25), 2.3e-12)
    errors, signs, raws = found.arrays(1)
    with pytest.raises(bench.BenchError):
        bench.fit_tdc(errors[:3], signs[:3], raws[:2])
    with pytest.raises(bench.BenchError):
        bench.fit_tdc(errors, np.ones(len(errors), dtype=int), raws)
    with pytest.raises(bench.BenchError):
        bench.fit_tdc(errors, 1 - signs, raws)
    with pytest.raises(bench.BenchError):
        bench.fit_tdc(errors, signs, np.full(len(raws), 7.0))


class FakeTdcBench:
    """The tdc bench's deck calls, answered by a TDC given as a function, with one deck left corrupt."""

    def __init__(self, convert, corrupt_at=None, skew=0.3e-12):
        self.convert, self.corrupt_at, self.skew, self.decks = convert, corrupt_at, skew, []
        tdc = load("tdc_bench", "benches", "tdc", "run.py")
        self.PERIOD, self.EDGE, self.pwl, self.reference_edges = tdc.PERIOD, tdc.EDGE, tdc.pwl, tdc.reference_edges

    def environment(self):
        return {"vdd": 0.7}

    def conversion_deck(self, local, requested, raw, units):
        sources = [f"Vtrim{pin} T{pin} 0 {{{'vdd' if pin < units else 0}}}" for pin in range(6)]
        return "\n".join(["* errors " + " ".join(repr(float(error)) for error in requested)] + sources)

    def simulate(self, text, folder, name, careful=False):
        errors = [float(value) for value in text.splitlines()[0].split()[2:]]
        moments = self.reference_edges(len(errors))
        units = np.zeros(len(errors), dtype=int)
        for line in text.splitlines()[1:]:
            if "PWL(" not in line:
                units += line.endswith("{vdd}")
                continue
            values = line[line.index("PWL(") + 4:-1].split()
            times = np.array([float(value[:-1]) * 1e-12 for value in values[::2]])
            levels = np.array([value == "{vdd}" for value in values[1::2]])
            units += [levels[np.flatnonzero(times <= moment)[-1]] for moment in moments]
        self.decks.append((errors, list(units)))
        return errors, units

    def capture(self, waves, requested, vdd, name):
        errors, units = waves
        signs, raws = self.convert(np.asarray(errors) + self.skew, units)
        rows = []
        for sign, raw in zip(signs, raws):
            samples, laps = logic.word_for(int(raw))
            if len(self.decks) == self.corrupt_at:
                samples ^= 0x0F0
            rows.append({"sign": int(sign), "samples": samples, "lap": laps, "done": 1})
        for row, error in zip(rows, errors):
            row["error_ps"] = (error + self.skew) * 1e12
        return rows


def bowed_tdc(step, zero, late, early, rounding, unit, bow):
    """A rounded V whose code grows by bow size^2 more, which no hyperbola follows."""
    def convert(errors, units=0):
        errors = np.asarray(errors, dtype=float)
        units = np.broadcast_to(np.asarray(units, dtype=float), errors.shape)
        signs = (errors >= zero).astype(int)
        offsets = np.where(signs == 1, late, early) + units * unit
        sizes = np.abs(errors - zero) / step
        return signs, np.floor(offsets + np.hypot(sizes, rounding) + bow * sizes ** 2)
    return convert


def test_bench_tdc_fit_accepts_a_conversion_inside_its_resolution(tmp_path, capsys):
    # The bow leaves one conversion near zero 0.018 LSB outside the curve,
    # inside the resolution of 0.125 LSB, so the bench goes on without a note.
    bench = load("model_bench", "benches", "model", "run.py")
    convert = bowed_tdc(2.3e-12, -1e-12, 6.4, 6.6, 0.9, 0.25, 0.004)
    fit = bench.characterised_tdc(bisected(bench, convert, 2.3e-12))
    assert -fit.resolution < fit.margin < 0
    assert fit.unit == pytest.approx(0.25, abs=0.02)

    fake = FakeTdcBench(convert, skew=0.0)
    env = {"corner": "typical", "dir": tmp_path, "SIGNOFF_HEADER": str(tmp_path / "header.spice")}
    assert bench.tdc_run(env, fake, 25.0).margin == pytest.approx(fit.margin)
    assert capsys.readouterr().err == ""


def test_bench_tdc_run_through_the_deck_calls(tmp_path):
    bench = load("model_bench", "benches", "model", "run.py")
    fake = FakeTdcBench(rounded_tdc(2.42e-12, -1.74e-12, 6.34, 6.92, 0.9, unit=0.27))
    env = {"corner": "typical", "dir": tmp_path, "SIGNOFF_HEADER": str(tmp_path / "header.spice")}
    fit = bench.tdc_run(env, fake, 25.0)
    assert fit.unit == pytest.approx(0.27, abs=0.02)
    assert fit.conversions == sum(len(deck[0]) for deck in fake.decks)

    assert fake.decks[0][1] == [1] * 10
    assert {units for deck in fake.decks for units in deck[1]} == {1, 5}
    assert any(len(set(deck[1])) == 2 for deck in fake.decks)

    # the skew of 0.3 ps that the first deck shows moves every later probe back
    assert fit.zero == pytest.approx(-1.74e-12, abs=0.2 * 2.42e-12)


def test_bench_tdc_run_stops_on_an_invalid_conversion(tmp_path):
    bench = load("model_bench", "benches", "model", "run.py")
    fake = FakeTdcBench(rounded_tdc(2.42e-12, -1.74e-12, 6.34, 6.92, 0.9, unit=0.27), corrupt_at=2)
    env = {"corner": "typical", "dir": tmp_path, "SIGNOFF_HEADER": str(tmp_path / "header.spice")}
    with pytest.raises(bench.BenchError, match="corrupt"):
        bench.tdc_run(env, fake, 25.0)


def test_bench_worse_ramp_in_either_order():
    bench = load("model_bench", "benches", "model", "run.py")

    class Ramp:
        def __init__(self, slips, losses, peak):
            self.slips, self.losses, self.peak = slips, losses, peak

    cold, hot = Ramp(0, 1, 12e-12), Ramp(2, 0, 30e-12)
    assert bench.worse_ramp([cold, hot]) == (2, 1, 30e-12)
    assert bench.worse_ramp([hot, cold]) == (2, 1, 30e-12)
    with pytest.raises(bench.BenchError):
        bench.worse_ramp([])


def test_bench_stage_split_goes_to_stderr_in_order(capsys):
    bench = load("model_bench", "benches", "model", "run.py")
    with bench.stage("first"):
        sum(range(100000))
    with bench.stage("second"):
        pass
    bench.print_stages()
    out, err = capsys.readouterr()
    assert out == ""
    names = [line.split()[2] for line in err.splitlines()]
    assert names == ["first", "second", "stages"]
    assert all(cpu >= 0 and wall >= 0 for _, cpu, wall in bench.STAGES)
    assert "=" not in err


def test_bench_jitter_follows_the_linear_sum_when_the_dco_dominates(tmp_path):
    bench = load("model_bench", "benches", "model", "run.py")
    thermal = 10 ** (-80 / 10) * 1e12
    flicker = 3e5 * thermal
    noise = DcoNoise.from_phase_noise(thermal, flicker, F0, model_loop.T_REFERENCE)
    plant = model_loop.replace(plant_for(2.3e-12, offset=7.6, noise=noise), reference_jitter=50e-15)
    g = nominal_g(2.3e-12)
    registers = model_loop.loop_registers(g, 22, 128, 32.3, 7)
    frequencies, density = bench.jitter_run(plant, registers, 25.0)
    jitter = measure.integrated_jitter(frequencies, density, *bench.JITTER_BAND)
    sources = bench.sources_by_transfer(frequencies, plant, registers, g, thermal, flicker, 25.0)
    linear = math.sqrt(sum(measure.integrated_jitter(frequencies, values, *bench.JITTER_BAND) ** 2
                           for values in sources.values()))
    assert jitter == pytest.approx(linear, rel=0.1)
    bench.noise_plot(tmp_path / "noise.png", frequencies, density, sources, F0, "test")
    assert (tmp_path / "noise.png").stat().st_size > 0


# TDCs with a rounded tip whose register lies below, at and above the reset value 6
COLD_TDCS = [(2.3e-12, 6.34, 6.92, -1.7e-12, 0.9), (1.6e-12, 3.6, 4.3, -0.9e-12, 0.6),
             (3.3e-12, 9.45, 10.5, -2.5e-12, 0.7)]


@pytest.mark.parametrize("step, late, early, zero, rounding", COLD_TDCS)
def test_cold_start_locks_from_reset_values(step, late, early, zero, rounding):
    # coarse codes 1.5 % apart at mid code, the band's own code in the middle
    band = model_loop.linear_band(F0, FINE_GAIN, 22 * FINE_GAIN, 128, 32)
    period = 1.0 / F0
    periods = {0: period * 1.24}
    periods |= {1 << bit: period * (1.24 - 0.015 * (1 << bit)) for bit in range(5)}
    bank = CoarseBank.from_periods(25.0, periods)
    dco = model_loop.WholeDco(bank=bank, band=band, temperature=25.0)
    tdc = TdcCurve.constant(step, late, early, zero, rounding, rounding)
    cycles, unit, states = model_loop.cold_start(dco, tdc, 16, 25.0, 3000, registers=logic.Registers())
    assert cycles is not None and cycles < 5e-6 / model_loop.T_REFERENCE
    assert unit.lock and unit.failure == 0
    assert unit.offset == tdc.register(25.0)
    assert abs(unit.coarse - 16) <= 1
    assert {logic.COARSE, logic.MEDIUM, logic.CLOSE, logic.MEASURE_G, logic.ACQUIRE} <= set(states)


def test_bench_takes_the_coarse_codes_of_the_nearer_calibration():
    bench = load("model_bench", "benches", "model", "run.py")
    bank = CoarseBank.from_periods(-40.0, {0: 250e-12} | {1 << bit: 250e-12 - (bit + 1) * 1e-12 for bit in range(5)})
    cold, hot = {14: 3, 16: 5, 18: 7}, {14: 4, 16: 6, 18: 8}
    for choices in ({-40.0: cold, 125.0: hot}, {125.0: hot, -40.0: cold}):
        found = bench.Characterisation(bank, {}, choices, [])
        assert found.choice == cold
        assert found.choice_at(25.0) == cold
        assert found.choice_at(100.0) == hot
        assert found.choice_at(-40.0) == cold


# ---------------------------------------------------------------------------
# Lock codes of the band fit
# ---------------------------------------------------------------------------
def test_bench_lock_code_of_each_ratio():
    bench = load("model_bench", "benches", "model", "run.py")
    reference = model_loop.F_REFERENCE

    # periods linear in the medium code, so that 16 x the reference lies at code 64 of coarse 20
    def period(coarse, medium):
        return 1 / (16 * reference) - (medium - 64) * 0.5e-12 + (coarse - 20) * 5e-12
    periods = {point: period(point[0], point[1]) for coarse in (20, 21) for point in bench.lock_points(coarse)}
    codes = bench.lock_codes(periods, {16: 20})
    assert codes == {16: 64}
    with pytest.raises(KeyError):
        bench.lock_codes(periods, {16: 22})


def test_bench_reference_is_the_mean_lock_code_in_either_order():
    bench = load("model_bench", "benches", "model", "run.py")
    choices = {-40.0: {14: 10, 16: 12, 18: 13}, 125.0: {14: 12, 16: 14, 18: 15}}
    codes = {-40.0: {14: 100, 16: 120, 18: 130}, 125.0: {14: 140, 16: 110, 18: 150}}
    assert bench.references(choices, codes, (14, 16, 18)) == {10: 100, 12: 130, 13: 130, 14: 110, 15: 150}
    swapped = {-40.0: {14: 140, 16: 120, 18: 130}, 125.0: {14: 100, 16: 110, 18: 150}}
    assert bench.references(choices, swapped, (14, 16, 18))[12] == 110
    assert bench.references(choices, codes, (16,)) == {12: 120, 14: 110}
