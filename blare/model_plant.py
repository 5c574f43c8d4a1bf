# ---------------------------------------------------------------------------
# model_plant.py   DCO, TDC and divider of the loop model
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np
from numba import njit

from blare.clocking import phase_codes
from blare.dco import COARSE_CODES, FINE_CODES, MEDIUM_CODES
from blare.logic import FULL_SCALE, LAP_LAST, STAGES

MEDIUM_BITS = 8
COARSE_BITS = 5
TEMPERATURES = (-40.0, 25.0, 125.0)


# ---------------------------------------------------------------------------
# Temperature axis
# ---------------------------------------------------------------------------
def temperature_fit(temperatures, values):
    """Coefficients c0, c1, c2 of the polynomial through one to three (T, value) points, per column.

    One point gives a constant and two a straight line.
    """
    temperatures = np.asarray(temperatures, dtype=float)
    values = np.asarray(values, dtype=float)
    count = len(temperatures)
    if temperatures.ndim != 1 or not 1 <= count <= 3 or len(set(temperatures)) != count:
        raise ValueError(f"one to three distinct temperatures are needed, not {temperatures}")
    if values.shape[0] != count or not np.all(np.isfinite(values)):
        raise ValueError("one finite value a temperature is needed")
    vandermonde = np.vander(temperatures, count, increasing=True)
    fitted = np.linalg.solve(vandermonde, values.reshape(count, -1))
    coefficients = np.zeros((3, fitted.shape[1]))
    coefficients[:count] = fitted
    return coefficients.reshape((3,) + values.shape[1:])


@njit(cache=False)
def at_temperature(coefficients, temperature):
    return coefficients[0] + temperature * (coefficients[1] + temperature * coefficients[2])


# ---------------------------------------------------------------------------
# DCO
# ---------------------------------------------------------------------------
# The ring's period is close to linear in its load, so each bank bit adds a
# fixed period at a given coarse code, supply and temperature. The bank's step
# drifts slowly along the code and each carry has its own size, and bits
# measured from medium 0 would give the carries far from lock. Each bit is
# therefore set so that the model's carry into it equals the circuit's carry
# nearest the lock code.

def carry_codes(reference):
    """Code of the carry into each medium bit nearest the reference, an odd multiple of 2^bit."""
    if not 0 <= reference < MEDIUM_CODES:
        raise ValueError(f"reference medium code {reference} lies outside the bank")
    codes = []
    for bit in range(MEDIUM_BITS):
        size = 1 << bit
        odd = [code for code in range(size, MEDIUM_CODES, 2 * size)]
        codes.append(min(odd, key=lambda code: (abs(code - 0.5 - reference), code)))
    return codes


@dataclass(frozen=True)
class DcoBand:
    coarse: int
    base: np.ndarray
    medium: np.ndarray
    fine: np.ndarray

    @classmethod
    def from_periods(cls, coarse, temperatures, periods, reference):
        """Band of one coarse code from periods at each temperature.

        periods[i] maps (medium, fine) to the period in s at temperatures[i].
        It holds the reference medium code at fine 0, 32 and 64, and both
        codes of each carry of carry_codes(reference) at fine 32.
        """
        carries = carry_codes(reference)
        base, medium, fine = [], [], []
        for table in periods:
            step = (table[(reference, FINE_CODES - 1)] - table[(reference, 0)]) / (FINE_CODES - 1)
            bits = []
            for bit, code in enumerate(carries):
                carry = table[(code, 32)] - table[(code - 1, 32)]
                bits.append(carry + sum(bits))
            medium.append(bits)
            fine.append(step)
            base.append(table[(reference, 32)] - sum(bits[bit] for bit in range(MEDIUM_BITS) if (reference >> bit) & 1)
                        - 32 * step)
        if not all(np.all(np.asarray(row) < 0) for row in medium) or not all(step < 0 for step in fine):
            raise ValueError(f"coarse {coarse}: a bank bit does not shorten the period")
        return cls(coarse=int(coarse), base=temperature_fit(temperatures, base), medium=temperature_fit(temperatures, medium),
                   fine=temperature_fit(temperatures, fine))

    def coefficients(self):
        """One row a temperature coefficient: base, medium bits 0 to 7, fine."""
        return np.column_stack([self.base, self.medium, self.fine])

    def period(self, medium, fine, temperature):
        return band_period(self.coefficients(), medium, fine, temperature)

    def frequency(self, medium, fine, temperature):
        return 1.0 / self.period(medium, fine, temperature)

    def medium_step(self, medium, fine, temperature):
        """Frequency step of medium code medium to medium + 1."""
        return self.frequency(medium + 1, fine, temperature) - self.frequency(medium, fine, temperature)

    def fine_gain(self, medium, fine, temperature):
        return self.frequency(medium, fine + 1, temperature) - self.frequency(medium, fine, temperature)


@njit(cache=False)
def band_period(coefficients, medium, fine, temperature):
    period = at_temperature(coefficients[:, 0], temperature)
    for bit in range(MEDIUM_BITS):
        if (medium >> bit) & 1:
            period += at_temperature(coefficients[:, 1 + bit], temperature)
    return period + fine * at_temperature(coefficients[:, 1 + MEDIUM_BITS], temperature)


@dataclass(frozen=True)
class CoarseBank:
    """Period of every coarse code at medium 128 and fine 32, at one temperature."""
    temperature: float
    base: float
    bits: np.ndarray

    @classmethod
    def from_periods(cls, temperature, periods):
        """periods maps coarse code 0 and each single coarse bit to its period in s."""
        bits = np.array([periods[1 << bit] - periods[0] for bit in range(COARSE_BITS)])
        if not np.all(bits < 0):
            raise ValueError("a coarse bit does not shorten the period")
        return cls(temperature=float(temperature), base=float(periods[0]), bits=bits)

    def period(self, coarse):
        return self.base + sum(self.bits[bit] for bit in range(COARSE_BITS) if (coarse >> bit) & 1)

    def frequency(self, coarse):
        return 1.0 / self.period(coarse)

    def nearest(self, target):
        """Coarse code whose mid point lies nearest the target, as the band search leaves it."""
        return min(range(COARSE_CODES), key=lambda code: abs(self.frequency(code) - target))


# ---------------------------------------------------------------------------
# TDC
# ---------------------------------------------------------------------------
# A pulse of |error - zero| plus the offset pulse survives about
# |error - zero|/step + offset stages, where zero is the error at which the
# arbiter changes its decision. The offset pulses of a late and an early FB
# edge take different paths, so each sign has its own. Near zero the tip of
# the pulse-width V is rounded, which the hyperbola
# offset + sqrt((|error - zero|/step)^2 + rounding^2) follows, with the
# rounding in LSB. Within a narrow band next to the zero, where both edges
# start the pulse generator almost together, the pulse is wider still and
# reads at least one code above the tip. Rounding and band of zero give the
# sharp V.

TDC_COLUMNS = 8


@dataclass(frozen=True)
class TdcCurve:
    step: np.ndarray
    late: np.ndarray
    early: np.ndarray
    zero: np.ndarray
    round_late: np.ndarray = field(default_factory=lambda: np.zeros(3))
    round_early: np.ndarray = field(default_factory=lambda: np.zeros(3))
    band_late: np.ndarray = field(default_factory=lambda: np.zeros(3))
    band_early: np.ndarray = field(default_factory=lambda: np.zeros(3))

    @classmethod
    def from_points(cls, temperatures, steps, lates, earlies, zeros, rounds_late=None, rounds_early=None,
                    bands_late=None, bands_early=None):
        steps = np.asarray(steps, dtype=float)
        if not np.all(steps > 0) or not np.all(np.asarray(lates) > 0) or not np.all(np.asarray(earlies) > 0):
            raise ValueError("TDC step and offset pulses must be positive")
        shapes = [np.zeros(len(steps)) if values is None else np.asarray(values, dtype=float)
                  for values in (rounds_late, rounds_early, bands_late, bands_early)]
        if any(np.any(values < 0) for values in shapes):
            raise ValueError("the rounding and band of the tip must not be negative")
        return cls(step=temperature_fit(temperatures, steps), late=temperature_fit(temperatures, lates),
                   early=temperature_fit(temperatures, earlies), zero=temperature_fit(temperatures, zeros),
                   **{name: temperature_fit(temperatures, values) for name, values in
                      zip(("round_late", "round_early", "band_late", "band_early"), shapes)})

    @classmethod
    def constant(cls, step, late, early=None, zero=0.0, round_late=0.0, round_early=0.0, band_late=0.0,
                 band_early=0.0):
        return cls.from_points([25.0], [step], [late], [late if early is None else early], [zero], [round_late],
                               [round_early], [band_late], [band_early])

    def coefficients(self):
        return np.column_stack([self.step, self.late, self.early, self.zero, self.round_late, self.round_early,
                                self.band_late, self.band_early])

    def offsets(self, temperature):
        return float(at_temperature(self.late, temperature)), float(at_temperature(self.early, temperature))

    def roundings(self, temperature):
        return (max(0.0, float(at_temperature(self.round_late, temperature))),
                max(0.0, float(at_temperature(self.round_early, temperature))))

    def bands(self, temperature):
        return (max(0.0, float(at_temperature(self.band_late, temperature))),
                max(0.0, float(at_temperature(self.band_early, temperature))))

    def raw_of_size(self, sizes, temperature):
        """Raw codes of each sign, late then early, at distances from the zero given in LSB."""
        sizes = np.asarray(sizes, dtype=float)
        codes = []
        for offset, rounding, band in zip(self.offsets(temperature), self.roundings(temperature),
                                          self.bands(temperature)):
            raw = np.floor(offset + np.hypot(sizes, rounding))
            codes.append(np.where(sizes < band, np.maximum(raw, math.floor(offset + rounding) + 1), raw))
        return codes

    def tips(self, temperature):
        """Smallest raw code near zero of each sign, late then early: at the band's edge, or just inside it."""
        tips = []
        for offset, rounding, band in zip(self.offsets(temperature), self.roundings(temperature),
                                          self.bands(temperature)):
            tip = math.floor(offset + math.hypot(band, rounding))
            tips.append(min(tip, math.floor(offset + rounding) + 1) if band > 0 else tip)
        return tuple(tips)

    def register(self, temperature):
        """The offset register after trim, the smallest raw code near zero error."""
        return min(self.tips(temperature))

    def zero_code_width(self, temperature):
        """Width of code 0 in LSB with the register trimmed."""
        register = self.register(temperature)
        return float(sum(np.count_nonzero(codes == register) for codes in self.raw_of_size(SIZES, temperature))
                     * SIZE_STEP)


SIZE_STEP = 1e-4
SIZES = (np.arange(int(8 / SIZE_STEP)) + 0.5) * SIZE_STEP


@njit(cache=False)
def tdc_raw(error, step, offset, rounding=0.0, band=0.0):
    """Raw code of a conversion, FULL_SCALE or more when it saturates."""
    size = abs(error) / step
    raw = math.floor(offset + math.hypot(size, rounding))
    if size < band:
        raw = max(raw, math.floor(offset + rounding) + 1)
    return min(raw, FULL_SCALE)


@njit(cache=False)
def tdc_word(error, step, late, early, round_late=0.0, round_early=0.0, band_late=0.0, band_early=0.0):
    """Arbiter sign, sampler word, LAP and DONE of one conversion, error measured from the arbiter's zero.

    The furthest sampler and the one behind it are set, as the line leaves
    them. Past full scale the counter reaches LAP 3 and DONE stays low.
    """
    sign = 1 if error >= 0.0 else 0
    if sign:
        raw = tdc_raw(error, step, late, round_late, band_late)
    else:
        raw = tdc_raw(error, step, early, round_early, band_early)
    if raw >= FULL_SCALE:
        return sign, 0, LAP_LAST + 1, 0
    position = raw % STAGES
    samples = 1 << position
    if raw > 0:
        samples |= 1 << ((position - 1) % STAGES)
    return sign, samples, raw // STAGES, 1


@njit(cache=False)
def tdc_convert(error, tdc, temperature):
    """The word of a conversion from the curve's coefficients at a temperature.

    A curve of four columns has no rounding or band and converts as a sharp V.
    """
    return tdc_word(error - at_temperature(tdc[:, 3], temperature), at_temperature(tdc[:, 0], temperature),
                    at_temperature(tdc[:, 1], temperature), at_temperature(tdc[:, 2], temperature),
                    tip_shape(tdc, 4, temperature), tip_shape(tdc, 5, temperature), tip_shape(tdc, 6, temperature),
                    tip_shape(tdc, 7, temperature))


@njit(cache=False)
def tip_shape(tdc, column, temperature):
    if tdc.shape[1] < TDC_COLUMNS:
        return 0.0
    return max(0.0, at_temperature(tdc[:, column], temperature))


# ---------------------------------------------------------------------------
# Divider
# ---------------------------------------------------------------------------
def phase_table(swallow):
    return np.array(phase_codes(swallow), dtype=np.int64)


@njit(cache=False)
def divider_capture(count, ratio, table):
    """PH code and 4-bit wrap count captured on the DCO edge of the given count."""
    wraps = count // ratio
    return table[count - wraps * ratio], wraps % 16


# ---------------------------------------------------------------------------
# DCO noise
# ---------------------------------------------------------------------------
# Fractional frequency noise a reference cycle: white (L = a/f^2) and flicker
# (L = b/f^3), the latter as a bank of first-order sections whose corners are
# spaced a third of a decade apart and whose sum is scaled to the target at
# 1 MHz.

FLICKER_LOW_HZ   = 300.0
FLICKER_PER_DECADE = 3
FLICKER_CHECK_HZ = 1e6


@dataclass(frozen=True)
class DcoNoise:
    white: float
    poles: np.ndarray
    gains: np.ndarray

    @classmethod
    def from_phase_noise(cls, thermal, flicker, frequency, period):
        """thermal = a and flicker = b of L(f) = a/f^2 + b/f^3 in 1/Hz, at DCO frequency, sampled each period."""
        if thermal < 0 or flicker < 0:
            raise ValueError("phase noise coefficients must not be negative")
        white = math.sqrt(thermal / (frequency ** 2 * period))

        # No flicker leaves no sections, since each one draws a sample every
        # cycle and the draws are most of the cost of a long run.
        if flicker == 0:
            return cls(white=white, poles=np.zeros(0), gains=np.zeros(0))
        nyquist = 0.5 / period
        decades = math.log10(nyquist / FLICKER_LOW_HZ)
        corners = FLICKER_LOW_HZ * 10.0 ** (np.arange(int(decades * FLICKER_PER_DECADE) + 1) / FLICKER_PER_DECADE)
        poles = np.exp(-2 * np.pi * corners * period)
        unit = flicker_density(poles, np.ones_like(poles), FLICKER_CHECK_HZ, period)
        target = 2 * flicker / (frequency ** 2 * FLICKER_CHECK_HZ)
        return cls(white=white, poles=poles, gains=np.full_like(poles, math.sqrt(target / unit)))

    @classmethod
    def silent(cls):
        return cls(white=0.0, poles=np.zeros(1), gains=np.zeros(1))


def flicker_density(poles, gains, frequency, period):
    """One-sided density in 1/Hz of the section bank, each section driven by unit white noise."""
    z = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float)[..., None] * period)
    sections = (np.asarray(gains) ** 2) * (1 - np.asarray(poles) ** 2) / np.abs(1 - np.asarray(poles) * z) ** 2
    return 2 * period * sections.sum(axis=-1)
