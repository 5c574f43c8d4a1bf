# ---------------------------------------------------------------------------
# closed_loop.py   Fitted model plant around the logic
# ---------------------------------------------------------------------------
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from blare.dco import COARSE_CODES, FINE_CODES, MEDIUM_CODES
from blare.logic import FULL_SCALE, LAP_IDLE, STAGES, classify, word_for
from blare.model_loop import T_REFERENCE, WholeDco
from blare.model_plant import CoarseBank, TdcCurve, at_temperature, divider_capture, phase_table, tdc_raw

MEDIUM_LOW  = 96
MEDIUM_HIGH = 160
BAND_SHAPE  = (3, 10)
TDC_SHAPES  = ((3, 4), (3, 8))  # sharp V, or with the rounded tip and the band beside zero
COARSE_BITS = 5
DIVIDER_TOP = 7.3e9  # fastest clock that the divider bench divides, at slow
FIELDS      = ("generated", "corner", "vdd", "temperature", "bank", "bands", "choice", "tdc")
TRIM_UNIT   = 0.25  # LSB a trim unit, until the plants are fitted with the trim
TRIM_MID    = 3
IDLE_WORD   = (1, 0xFFFF, 0xF, 1)


class FitError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Fitted parameters
# ---------------------------------------------------------------------------
def _array(value, shape, what):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{what} is not numeric") from None
    if array.shape != shape:
        raise FitError(f"{what} has shape {array.shape}, not {shape}")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{what} holds a value that is not finite")
    return array


@dataclass(frozen=True)
class Fit:
    """One corner's plant as a model bench run fitted it."""
    corner: str
    vdd: float
    temperature: float
    bank: CoarseBank
    bands: dict
    choice: dict
    tdc: TdcCurve
    trim_unit: float = TRIM_UNIT

    @classmethod
    def from_dict(cls, data, fields=FIELDS):
        if not isinstance(data, dict):
            raise FitError("the fit is not a table")
        missing = [key for key in fields if key not in data]
        if missing:
            raise FitError(f"the fit lacks {', '.join(missing)}")
        try:
            corner, vdd, temperature = str(data["corner"]), float(data["vdd"]), float(data["temperature"])
        except (TypeError, ValueError):
            raise FitError("the corner, supply or temperature does not parse") from None

        bank = data["bank"]
        if not isinstance(bank, dict) or not {"temperature", "base", "bits"} <= set(bank):
            raise FitError("the coarse bank needs temperature, base and bits")
        base = float(_array(bank["base"], (), "the coarse bank base"))
        bits = _array(bank["bits"], (COARSE_BITS,), "the coarse bank bits")
        if not base > 0 or not np.all(bits < 0) or base + bits.sum() <= 0:
            raise FitError("the coarse bank's periods are not positive and falling with the code")
        bank = CoarseBank(temperature=float(_array(bank["temperature"], (), "the bank temperature")), base=base,
                          bits=bits)

        if not isinstance(data["bands"], dict) or not data["bands"]:
            raise FitError("the fit holds no DCO band")
        bands = {}
        for coarse, coefficients in data["bands"].items():
            if not str(coarse).isdigit() or not 0 <= int(coarse) < COARSE_CODES:
                raise FitError(f"band {coarse!r} is not a coarse code")
            bands[int(coarse)] = _array(coefficients, BAND_SHAPE, f"band {coarse}")
        if not isinstance(data["choice"], dict):
            raise FitError("the coarse choice is not a table")
        try:
            choice = {int(ratio): int(coarse) for ratio, coarse in data["choice"].items()}
        except (TypeError, ValueError):
            raise FitError("the coarse choice does not parse") from None
        if sorted(choice) != [14, 16, 18] or any(coarse not in bands for coarse in choice.values()):
            raise FitError(f"the coarse choice {choice} does not name a fitted band for N = 14, 16 and 18")

        try:
            coefficients = _array(data["tdc"], TDC_SHAPES[1], "the TDC curve")
        except FitError:
            coefficients = _array(data["tdc"], TDC_SHAPES[0], "the TDC curve")
        tdc = TdcCurve(*coefficients.T)
        try:
            trim_unit = float(data.get("trim_unit", TRIM_UNIT))
        except (TypeError, ValueError):
            raise FitError("the trim unit does not parse") from None
        if not 0 < trim_unit < 1:
            raise FitError(f"a trim unit of {trim_unit} LSB is not a fraction of an LSB")
        fit = cls(corner=corner, vdd=vdd, temperature=temperature, bank=bank, bands=bands, choice=choice, tdc=tdc,
                  trim_unit=trim_unit)

        for ratio in choice:
            low, high = fit.frequency(ratio, 0, 0, 0), fit.frequency(ratio, COARSE_CODES - 1, MEDIUM_CODES - 1,
                                                                     FINE_CODES - 1)
            if not 0 < low < high:
                raise FitError(f"N = {ratio}: the DCO spans {low:.4g} to {high:.4g} Hz")
        if not fit.step > 0 or min(fit.offsets) <= 0:
            raise FitError("the TDC step and offset pulses must be positive")
        return fit

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise FitError(f"{path}: {error}") from None
        return cls.from_dict(data)

    def dco(self, ratio):
        return WholeDco(bank=self.bank, band=self.bands[self.choice[ratio]], temperature=self.bank.temperature)

    def frequency(self, ratio, coarse, medium, fine):
        return self.dco(ratio).frequency(coarse, medium, fine, self.temperature)

    @property
    def step(self):
        return float(at_temperature(self.tdc.step, self.temperature))

    @property
    def offsets(self):
        return self.tdc.offsets(self.temperature)

    @property
    def register(self):
        """The offset register after trim, the smallest raw code at zero error."""
        return self.tdc.register(self.temperature)

    # loop figures
    def calibrated(self, ratio):
        """Coarse and medium codes, medium within 96 to 160, that put fine 32 nearest the target."""
        target = ratio / T_REFERENCE
        codes = [(coarse, medium) for coarse in range(COARSE_CODES) for medium in range(MEDIUM_LOW, MEDIUM_HIGH + 1)]
        return min(codes, key=lambda pair: abs(self.frequency(ratio, *pair, 32) - target))

    def phase_gain(self, ratio, coarse, medium, fine=32):
        """g in LSB a reference cycle per fine code, K Tref^2 / (N step)."""
        gain = self.frequency(ratio, coarse, medium, fine + 1) - self.frequency(ratio, coarse, medium, fine)
        return gain * T_REFERENCE ** 2 / (ratio * self.step)

    def medium_ratio(self, ratio, coarse, medium, fine=32):
        """r, the step from medium code medium to medium + 1 in fine codes."""
        fine_gain = self.frequency(ratio, coarse, medium, fine + 1) - self.frequency(ratio, coarse, medium, fine)
        medium_step = self.frequency(ratio, coarse, medium + 1, fine) - self.frequency(ratio, coarse, medium, fine)
        return medium_step / fine_gain


# ---------------------------------------------------------------------------
# Plant, one reference cycle a step
# ---------------------------------------------------------------------------
class Plant:
    """The model's cold-start plant, stepped by the bench from one CKR edge to the next.

    Each cycle repeats the body of blare.model_loop.cold_start, so that the
    RTL sees the DCO, divider and TDC that the model's own cold start sees.
    scale multiplies the DCO frequency, for frequency steps. Above
    divider_top the divider counts at divider_top, as the model's does.
    """

    def __init__(self, fit, ratio, divider_top=DIVIDER_TOP):
        self.fit = fit
        self.ratio = int(ratio)
        self.dco = fit.dco(self.ratio)
        self.tdc = fit.tdc.coefficients()
        self.table = phase_table(self.ratio - 14)
        self.scale = 1.0
        self.divider_top = divider_top
        self.theta = 0.0
        self.origin = None
        self.released = False

    def convert(self, error, trim_units=TRIM_MID):
        """TDC word of one conversion, error from the arbiter's zero.

        The fitted offsets hold at the trim's reset level, and each trim unit
        switched in beyond it lengthens both by the fit's trim unit.
        """
        temperature = self.fit.temperature
        tdc = self.fit.tdc
        error -= float(at_temperature(tdc.zero, temperature))
        shift = (trim_units - TRIM_MID) * self.fit.trim_unit
        late, early = (offset + shift for offset in tdc.offsets(temperature))
        (round_late, round_early), (band_late, band_early) = tdc.roundings(temperature), tdc.bands(temperature)
        sign = 1 if error >= 0 else 0
        if sign:
            raw = tdc_raw(error, self.fit.step, late, round_late, band_late)
        else:
            raw = tdc_raw(error, self.fit.step, early, round_early, band_early)
        if raw >= FULL_SCALE:
            return (sign, *word_for(STAGES * LAP_IDLE - 1), 0)
        return (sign, *word_for(raw), 1)

    def zero_width(self, level, offset, resolution=1e-3, span=4.0):
        """Width of code 0 in LSB at a trim level in sixteenths of a unit, weighted over its dither."""
        sizes = (np.arange(-round(span / resolution), round(span / resolution)) + 0.5) * resolution
        whole, fraction = level >> 4, (level & 15) / 16
        width = 0.0
        for units, weight in ((whole, 1 - fraction), (whole + 1, fraction)):
            if weight > 0:
                zero = sum(1 for size in sizes if classify(*self.convert(size * self.fit.step, units), offset).code == 0)
                width += weight * zero * resolution
        return width

    def cycle(self, enable, coarse, medium, fine, release, trim_units=TRIM_MID):
        """TDC word, PH code and wrap count that the next CKR edge registers, the cycle's frequency and error."""
        temperature = self.fit.temperature
        frequency = self.scale * self.dco.frequency(coarse, medium, fine, temperature) if enable else 0.0
        counted = min(frequency, self.divider_top)

        # divider release, retimed to REF
        if release and not self.released and enable:
            self.origin = math.ceil(self.theta + counted * 0.5 * T_REFERENCE)
            self.released = True
        elif not release:
            self.released, self.origin = False, None

        word, phase, wrap, error = IDLE_WORD, 0, 0, None
        if self.origin is not None and counted > 0:
            at_reference = self.theta + counted * 0.5 * T_REFERENCE - self.origin
            nearest = self.ratio * round(at_reference / self.ratio)
            if nearest > 0:
                error = (nearest - at_reference) / counted
                word = self.convert(error, trim_units)
            phase, wrap = (int(value) for value in divider_capture(max(math.ceil(at_reference), 0), self.ratio,
                                                                   self.table))
        self.theta += counted * T_REFERENCE
        return word, phase, wrap, frequency, error
