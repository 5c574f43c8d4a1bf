# ---------------------------------------------------------------------------
# model_plant.py   DCO, TDC and divider of the loop model
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field, replace

import numpy as np
from numba import njit

from blare.clocking import phase_codes
from blare.dco import COARSE_CODES, FINE_CODES, MEDIUM_CODES
from blare.logic import LAP_LAST, STAGES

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
# edge start from different arbiter outputs, so each sign has its own. Near
# zero the tip of the pulse-width V is rounded, which the hyperbola
# offset + sqrt((|error - zero|/step)^2 + rounding^2) follows, with the
# rounding in LSB. Within a narrow band next to the zero, where both edges
# start the pulse generator almost together, the pulse is wider still and
# reads at least one code above the tip. Rounding and band of zero give the
# sharp V. Each trim unit switched in lengthens both offset pulses by the
# same unit, in LSB, since the units load the node that both signs share.

TDC_COLUMNS = 9
TRIM_UNITS  = 6
LINE_HELD   = (LAP_LAST + 2) * STAGES
RAW_TOP     = 7 * STAGES - 1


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
    unit: np.ndarray = field(default_factory=lambda: np.zeros(3))

    @classmethod
    def from_points(cls, temperatures, steps, lates, earlies, zeros, rounds_late=None, rounds_early=None,
                    bands_late=None, bands_early=None, units=None):
        """Curve through the fits at each temperature; lates and earlies are the offsets with no unit in."""
        steps = np.asarray(steps, dtype=float)
        if not np.all(steps > 0) or not np.all(np.asarray(lates) > 0) or not np.all(np.asarray(earlies) > 0):
            raise ValueError("TDC step and offset pulses must be positive")
        shapes = [np.zeros(len(steps)) if values is None else np.asarray(values, dtype=float)
                  for values in (rounds_late, rounds_early, bands_late, bands_early, units)]
        if any(np.any(values < 0) for values in shapes):
            raise ValueError("the rounding and band of the tip and the trim unit must not be negative")
        return cls(step=temperature_fit(temperatures, steps), late=temperature_fit(temperatures, lates),
                   early=temperature_fit(temperatures, earlies), zero=temperature_fit(temperatures, zeros),
                   **{name: temperature_fit(temperatures, values) for name, values in
                      zip(("round_late", "round_early", "band_late", "band_early", "unit"), shapes)})

    @classmethod
    def constant(cls, step, late, early=None, zero=0.0, round_late=0.0, round_early=0.0, band_late=0.0,
                 band_early=0.0, unit=0.0):
        return cls.from_points([25.0], [step], [late], [late if early is None else early], [zero], [round_late],
                               [round_early], [band_late], [band_early], [unit])

    def coefficients(self):
        return np.column_stack([self.step, self.late, self.early, self.zero, self.round_late, self.round_early,
                                self.band_late, self.band_early, self.unit])

    def shifted(self, units):
        """The curve with both offset pulses longer by units trim units at every temperature."""
        return replace(self, late=self.late + units * self.unit, early=self.early + units * self.unit)

    def trim_unit(self, temperature):
        return max(0.0, float(at_temperature(self.unit, temperature)))

    def offsets(self, temperature, level=0.0):
        """Offset pulses of each sign, late then early, with level trim units in."""
        trim = level * self.trim_unit(temperature)
        return (float(at_temperature(self.late, temperature)) + trim,
                float(at_temperature(self.early, temperature)) + trim)

    def roundings(self, temperature):
        return (max(0.0, float(at_temperature(self.round_late, temperature))),
                max(0.0, float(at_temperature(self.round_early, temperature))))

    def bands(self, temperature):
        return (max(0.0, float(at_temperature(self.band_late, temperature))),
                max(0.0, float(at_temperature(self.band_early, temperature))))

    def raw_of_size(self, sizes, temperature, level=0.0):
        """Raw codes of each sign, late then early, at distances from the zero given in LSB."""
        sizes = np.asarray(sizes, dtype=float)
        codes = []
        for offset, rounding, band in zip(self.offsets(temperature, level), self.roundings(temperature),
                                          self.bands(temperature)):
            raw = np.floor(offset + np.hypot(sizes, rounding))
            codes.append(np.where(sizes < band, np.maximum(raw, math.floor(offset + rounding) + 1), raw))
        return codes

    def tips(self, temperature, level=0.0):
        """Smallest raw code near zero of each sign, late then early: at the band's edge, or just inside it."""
        tips = []
        for offset, rounding, band in zip(self.offsets(temperature, level), self.roundings(temperature),
                                          self.bands(temperature)):
            tip = math.floor(offset + math.hypot(band, rounding))
            tips.append(min(tip, math.floor(offset + rounding) + 1) if band > 0 else tip)
        return tuple(tips)

    def register(self, temperature, level=0.0):
        """The offset register after trim, the smallest raw code near zero error."""
        return min(self.tips(temperature, level))

    def zero_code_width(self, temperature, level=0.0):
        """Width of code 0 in LSB with the register trimmed and level trim units in."""
        register = self.register(temperature, level)
        return float(sum(np.count_nonzero(codes == register) for codes in self.raw_of_size(SIZES, temperature, level))
                     * SIZE_STEP)

    def centring_level(self, temperature, width=1.0):
        """Trim level, in units, at which code 0 is width LSB wide, the one nearest mid-trim.

        Code 0 narrows as the offset pulses grow and widens again where the
        register steps, so each crossing of the width from above is a
        candidate. None when the trim never reaches the width.
        """
        levels = np.linspace(0.0, TRIM_UNITS, LEVEL_POINTS)
        widths = np.array([self.zero_code_width(temperature, level) for level in levels])
        crossings = np.flatnonzero((widths[:-1] >= width) & (widths[1:] < width))
        if not len(crossings):
            return None
        found = []
        for index in crossings:
            low, high = levels[index], levels[index + 1]
            for _ in range(LEVEL_BISECTIONS):
                middle = 0.5 * (low + high)
                low, high = (middle, high) if self.zero_code_width(temperature, middle) >= width else (low, middle)
            found.append(0.5 * (low + high))
        return min(found, key=lambda level: abs(level - 0.5 * TRIM_UNITS))


SIZE_STEP = 1e-4
SIZES = (np.arange(int(8 / SIZE_STEP)) + 0.5) * SIZE_STEP
LEVEL_POINTS = 61
LEVEL_BISECTIONS = 14


@njit(cache=False)
def word_of(raw):
    """Toggle flops and counter bits of a conversion that ends at raw = 16 M + e, as blare.logic.word_for."""
    lap = raw // STAGES
    last = raw - lap * STAGES
    samples = 0
    for stage in range(STAGES):
        passes = lap + 1 if stage <= last else lap
        samples |= ((passes + 1) & 1) << stage
    lap_a = lap % 8
    lap_b = (lap if last >= 8 else lap - 1) % 8
    return samples, (lap_a >> 1) | ((lap_b >> 1) << 2)


@njit(cache=False)
def tdc_raw(error, step, offset, rounding=0.0, band=0.0):
    """Raw code of a conversion, at most RAW_TOP."""
    size = abs(error) / step
    if size > RAW_TOP:
        return RAW_TOP
    raw = math.floor(offset + math.hypot(size, rounding))
    if size < band:
        raw = max(raw, math.floor(offset + rounding) + 1)
    return min(raw, RAW_TOP)


@njit(cache=False)
def tdc_word(error, step, late, early, round_late=0.0, round_early=0.0, band_late=0.0, band_early=0.0):
    """Arbiter sign, toggle flops, lap counter bits and DONE of one conversion, error from the arbiter's zero.

    A pulse that dies in lap 3 leaves its lap-3 word with DONE high. A
    longer one is still on the line, or has latched the ring, when CKR
    captures, so DONE is low over the word of where it stands.
    """
    sign = 1 if error >= 0.0 else 0
    if sign:
        raw = tdc_raw(error, step, late, round_late, band_late)
    else:
        raw = tdc_raw(error, step, early, round_early, band_early)
    samples, laps = word_of(raw)
    return sign, samples, laps, 0 if raw >= LINE_HELD else 1


@njit(cache=False)
def tdc_convert(error, tdc, temperature, units=0):
    """The word of a conversion from the curve's coefficients at a temperature, units trim units in.

    A curve of four columns has no rounding, band or trim and converts as a
    sharp V.
    """
    trim = units * tip_shape(tdc, 8, temperature)
    return tdc_word(error - at_temperature(tdc[:, 3], temperature), at_temperature(tdc[:, 0], temperature),
                    at_temperature(tdc[:, 1], temperature) + trim, at_temperature(tdc[:, 2], temperature) + trim,
                    tip_shape(tdc, 4, temperature), tip_shape(tdc, 5, temperature), tip_shape(tdc, 6, temperature),
                    tip_shape(tdc, 7, temperature))


@njit(cache=False)
def tip_shape(tdc, column, temperature):
    if tdc.shape[1] <= column:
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
