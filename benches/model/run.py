#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py   Loop model fitted to the blocks at the corner
# ---------------------------------------------------------------------------
import importlib.util
import json
import math
import os
import re
import sys
import time
from contextlib import contextmanager
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from blare import logic, measure, model_linear, model_loop  # noqa: E402
from blare.dco import FINE_CODES, medium_for  # noqa: E402
from blare.model_plant import (TEMPERATURES, TRIM_UNITS, CoarseBank, DcoBand, DcoNoise, TdcCurve,  # noqa: E402
                               at_temperature, carry_codes)
from blare.runtime import cpu_seconds  # noqa: E402

# ---------------------------------------------------------------------------
# Plan and run lengths
# ---------------------------------------------------------------------------
RATIOS           = (14, 16, 18)
TRANSFER_RATIO   = 16
DCO_CYCLES       = 3
LOCK_MEDIUM      = (0, 128, 255)
TDC_TEMPERATURES = (-40.0, 125.0)
LSB_GUESS_PS     = {"typical": 2.3, "slow": 3.4, "fast": 1.6}
TDC_FIRST_LSB    = (-0.85, -0.45, 0.6, 1.6, -1.6, -2.6)
TDC_FAR_LSB      = (3.3, -5.6, 9.45, -12.7)
TDC_DECKS        = 9
TDC_ZERO_LSB     = 0.2
TDC_EDGE_LSB     = 0.05
TDC_OUTER_LSB    = 0.3
TRIM_COUNTS      = (1, 5)
TRIM_UNIT_GRID   = np.linspace(0.05, 0.6, 111)
TDC_NEAR_LSB     = 3.0
TDC_GRID         = 401
TDC_ZEROS        = 20
TDC_ROUNDINGS    = 41
TDC_ROUNDING_MAX = 2.0
TDC_BANDS        = 11
TDC_BAND_MAX     = 1.0

TONES_HZ         = (0.3e6, 0.6e6, 1e6, 1.5e6, 2e6, 2.5e6, 3e6, 3.5e6, 4e6, 4.5e6, 5e6, 5.5e6, 6e6, 7e6, 8e6, 9e6,
                    10e6, 12e6, 15e6, 20e6, 25e6, 30e6, 40e6, 50e6, 70e6)
TONE_AMPLITUDE   = 1e-12
TONE_CYCLES      = 1 << 15
TONE_SETTLE      = 3000
ACQUIRE_CYCLES   = 3000

LOCK_POINTS      = (0.0, 0.25, 0.5, 0.75)
TRIM_WIDTHS      = (0.75, 1.0, 1.25)
RESET_LEVEL      = logic.TRIM_LEVEL_RESET / (1 << logic.TRIM_SHIFT)
TRANSFER_SEEDS   = (1, 2)

RAMP_LOW         = -40.0
RAMP_HIGH        = 125.0
RAMP_RATE        = 10e3
RAMP_SETTLE      = 5000

COLD_RATIOS      = (14, 18)
COLD_CYCLES      = 3000

JITTER_CYCLES    = 1 << 18
JITTER_SEGMENT   = 1 << 16
JITTER_BAND      = (10e3, 100e6)
REFERENCE_JITTER = 50e-15
PLAN_DCO_JITTER  = 1.2e-12
PLOT_RANGE_DB    = 70
SEED             = 1
NOMINAL_VDD      = 0.70


class BenchError(RuntimeError):
    pass


STAGES = []


@contextmanager
def stage(name):
    """CPU and wall seconds of one step, kept for the split on stderr, which signoff does not judge."""
    cpu, wall = cpu_seconds(), time.monotonic()
    yield
    STAGES.append((name, cpu_seconds() - cpu, time.monotonic() - wall))


def print_stages():
    total = sum(cpu for _, cpu, _ in STAGES)
    for name, cpu, wall in STAGES:
        print(f"model bench: {name:<28} {cpu:8.1f} CPU-s {wall:8.1f} s", file=sys.stderr)
    print(f"model bench: {'stages':<28} {total:8.1f} CPU-s, {cpu_seconds():.1f} CPU-s in all", file=sys.stderr)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    env = {name: os.environ[name] for name in names}
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(env[name]).is_file():
            raise BenchError(f"{name} names a missing file {env[name]}")
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["corner"] = env["SIGNOFF_CORNER"]
    env["dir"] = Path(env["SIGNOFF_DIR"]).resolve()
    return env


def bench_module(name, *parts):
    spec = importlib.util.spec_from_file_location(name, ROOT.joinpath(*parts))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_fit(path, bank, bands, choice, tdc):
    fit = {"choice": {ratio: coarse for ratio, coarse in choice.items() if coarse in bands},
           "bank": {"temperature": bank.temperature, "base": bank.base, "bits": bank.bits.tolist()},
           "tdc": tdc.coefficients()[:, :8].tolist(), "tdc_trim_unit": tdc.unit.tolist(),
           "bands": {str(coarse): band.coefficients().tolist() for coarse, band in bands.items()}}
    path.write_text(json.dumps(fit, indent=1) + "\n")


def temperature_header(env, temperature):
    """The corner's header with the temperature of this deck after it, since the later .temp wins."""
    path = env["dir"] / f"header_{temperature:+.0f}.spice"
    path.write_text(f'.include "{env["SIGNOFF_HEADER"]}"\n.temp {temperature:g}\n')
    return path


def label(temperature):
    return f"{'m' if temperature < 0 else 'p'}{abs(temperature):.0f}c"


# ---------------------------------------------------------------------------
# DCO at three temperatures
# ---------------------------------------------------------------------------
def coarse_points():
    return [(0, 128, 32)] + [(1 << bit, 128, 32) for bit in range(5)]


def band_points(coarse, reference):
    codes = {reference} | {code - shift for code in carry_codes(reference) for shift in (0, 1)}
    medium = [(coarse, code, 32) for code in sorted(codes)]
    return medium + [(coarse, reference, 0), (coarse, reference, FINE_CODES - 1)]


def lock_points(coarse):
    return [(coarse, medium, 32) for medium in LOCK_MEDIUM]


def dco_run(dco_bench, env, temperature, name, points):
    folder = env["dir"] / name
    folder.mkdir(exist_ok=True)
    local = {"SIGNOFF_HEADER": str(temperature_header(env, temperature)), "SIGNOFF_NETLIST": env["SIGNOFF_NETLIST"],
             "vdd": env["vdd"], "assembly": dco_bench.assembly(env["SIGNOFF_NETLIST"])}
    try:
        table = dco_bench.simulate(folder, name, local, sorted(points, key=dco_bench.loading), cycles=DCO_CYCLES,
                                   row_budget=None)
    except dco_bench.BenchError as error:
        raise BenchError(str(error)) from None
    return {point: 1.0 / frequency for point, frequency in table.items()}


def dco_bank(env, dco_bench, temperature):
    periods = dco_run(dco_bench, env, temperature, f"dco_coarse_{temperature:+.0f}", coarse_points())
    return CoarseBank.from_periods(temperature, {point[0]: period for point, period in periods.items()})


def lock_codes(periods, choice):
    """Medium code of each ratio's target at its coarse code, from periods at the lock points."""
    codes = {}
    for ratio, coarse in choice.items():
        points = [(point[1], 1.0 / periods[point]) for point in lock_points(coarse)]
        codes[ratio] = medium_for(ratio * model_loop.F_REFERENCE, points)
    return codes


def references(choices, codes, ratios):
    """Reference medium code of each chosen coarse code, the mean lock code of the ratios that choose it."""
    found = {}
    for t, choice in choices.items():
        for ratio in ratios:
            found.setdefault(choice[ratio], []).append(codes[t][ratio])
    return {coarse: int(round(sum(values) / len(values))) for coarse, values in found.items()}


def dco_bands(tables, reference, temperatures):
    bands = {}
    for coarse, medium in reference.items():
        per_temperature = [{point[1:]: table[point] for point in band_points(coarse, medium)} for table in tables]
        bands[coarse] = DcoBand.from_periods(coarse, temperatures, per_temperature, medium)
    return bands


# ---------------------------------------------------------------------------
# TDC at both ends of the ramp
# ---------------------------------------------------------------------------
# The first deck, at the lower trim count, holds the far conversions for
# the step and probes around zero. Each later deck holds one probe for each
# bracket still open: the arbiter's zero, and at each trim count the edge
# where each sign's code passes the boundary just above its tip. The pulse
# only grows with the trim, so a conversion that reads at or past a
# boundary at the lower count bounds that edge at the higher count too,
# and one that reads below it at the higher count bounds the lower count's.

@dataclass(frozen=True)
class TdcFit:
    step: float
    late: float
    early: float
    zero: float
    round_late: float
    round_early: float
    band_late: float
    band_early: float
    margin: float
    resolution: float
    conversions: int = 0
    unit: float = 0.0

    def curve_point(self):
        return (self.step, self.late, self.early, self.zero, self.round_late, self.round_early, self.band_late,
                self.band_early, self.unit)


@dataclass
class Conversions:
    errors: list = field(default_factory=list)
    signs: list = field(default_factory=list)
    raws: list = field(default_factory=list)
    units: list = field(default_factory=list)

    def add(self, rows):
        for error, sign, raw, units in rows:
            self.errors.append(float(error))
            self.signs.append(int(sign))
            self.raws.append(int(raw))
            self.units.append(int(units))

    def arrays(self, units=None):
        """Errors, signs and raw codes, at one trim count when units is given."""
        chosen = np.ones(len(self.errors), dtype=bool) if units is None else np.asarray(self.units) == units
        return tuple(np.asarray(values)[chosen] for values in (self.errors, self.signs, self.raws))


def tdc_brackets(errors, signs, raws):
    """Inner and outer error of the arbiter's zero, the late tip edge and the early tip edge, and each tip.

    The zero lies between the latest early and the earliest late
    conversion. A tip is the smallest raw code of its sign, and its edge
    lies between the furthest conversion at the tip and the nearest one
    beyond it that reads more. Codes above the tip next to the zero belong
    to the band where the pulse is wider, not to the edge.
    """
    errors, signs, raws = (np.asarray(values) for values in (errors, signs, raws))
    late = signs == 1
    if not np.any(late) or np.all(late):
        raise BenchError("the conversions do not cover both signs of the arbiter")
    zero = (errors[~late].max(), errors[late].min())
    edges, tips = [], []
    for side, direction in ((late, 1), (~late, -1)):
        tip = int(raws[side].min())
        at_tip = direction * errors[side & (raws == tip)]
        above = direction * errors[side & (raws > tip)]
        above = above[above > at_tip.max()]
        if not len(above):
            raise BenchError(f"no {'late' if direction > 0 else 'early'} conversion reads above its tip code {tip}")
        edges.append((direction * at_tip.max(), direction * above.min()))
        tips.append(tip)
    return zero, edges[0], edges[1], tips


def boundary_of(found, sign, units):
    """The code whose edge is bisected for a sign at a trim count, or None before a conversion there.

    At the lower count it is the code above the tip. At the higher count,
    where about four units lengthen the pulse by about one LSB, it is one
    code higher, or the code above the higher count's own tip where that
    lies higher still.
    """
    low, high = TRIM_COUNTS
    _, signs, raws = found.arrays(units)
    side = signs == sign
    if not np.any(side):
        return None
    if units == low:
        return int(raws[side].min()) + 1
    return max(boundary_of(found, sign, low) + 1, int(raws[side].min()) + 1)


def edge_bracket(found, sign, units, boundary):
    """Inner and outer error of the edge where the sign's code reaches boundary at a trim count.

    A conversion at a higher count that reads below the boundary is inner,
    and one at a lower count that reads at or past it is outer. Codes past
    the boundary inside the inner conversion belong to the band next to
    the zero. None when no outer conversion lies beyond the inner one.
    """
    errors, signs, raws, counts = (np.asarray(values) for values in (found.errors, found.signs, found.raws,
                                                                       found.units))
    direction = 1 if sign else -1
    side = signs == sign
    inner = direction * errors[side & (raws < boundary) & (counts >= units)]
    if not len(inner):
        return None
    outer = direction * errors[side & (raws >= boundary) & (counts <= units)]
    outer = outer[outer > inner.max()]
    if not len(outer):
        return None
    return direction * inner.max(), direction * outer.min()


def innermost_tip(found, sign):
    """Error of the conversion nearest the zero that reads the sign's tip at the lower count."""
    errors, signs, raws = found.arrays(TRIM_COUNTS[0])
    side = signs == sign
    at_tip = errors[side & (raws == raws[side].min())]
    return float(at_tip.min() if sign else at_tip.max())


def lsb_estimate(found, guess):
    """Step from the conversions three codes or more past the tip at the lower count, one slope for both signs.

    The guess stands until each sign has two of them.
    """
    errors, signs, raws = found.arrays(TRIM_COUNTS[0])
    if not len(raws):
        return guess
    far = raws >= raws.min() + 3
    late = signs[far] == 1
    if np.count_nonzero(late) < 2 or np.count_nonzero(~late) < 2:
        return guess
    design = np.column_stack([np.where(late, errors[far], -errors[far]), late, ~late]).astype(float)
    slope = np.linalg.lstsq(design, raws[far].astype(float), rcond=None)[0][0]
    return 1.0 / slope if slope > 0 else guess


def tdc_requests(found, guess):
    """Probes of the next deck as (error, trim count), or none when every bracket is closed."""
    lsb = lsb_estimate(found, guess)
    errors, signs, raws = found.arrays()
    late = signs == 1
    if not np.any(late) or np.all(late):
        raise BenchError("the conversions do not cover both signs of the arbiter")
    requests = []
    zero = (errors[~late].max(), errors[late].min())
    if zero[1] - zero[0] > TDC_ZERO_LSB * lsb:
        requests.append((0.5 * sum(zero), TRIM_COUNTS[0]))
    for units in TRIM_COUNTS:
        for sign in (1, 0):
            name = "late" if sign else "early"
            direction = 1 if sign else -1
            boundary = boundary_of(found, sign, units)
            if boundary is None:
                # the higher count starts around the lower count's edge once it is known to 0.3 LSB
                low = edge_bracket(found, sign, TRIM_COUNTS[0], boundary_of(found, sign, TRIM_COUNTS[0]))
                if low is None:
                    raise BenchError(f"no {name} conversion reads past its tip code")
                if abs(low[1] - low[0]) <= TDC_OUTER_LSB * lsb:
                    middle = 0.5 * sum(low)
                    requests += [(middle - direction * TDC_OUTER_LSB * lsb, units),
                                 (middle + direction * TDC_OUTER_LSB * lsb, units)]
                continue
            bracket = edge_bracket(found, sign, units, boundary)
            if bracket is None:
                tip = innermost_tip(found, sign)
                if units != TRIM_COUNTS[0] and not np.any((np.asarray(found.errors) == tip)
                                                          & (np.asarray(found.units) == units)):
                    requests.append((tip, units))
                    continue
                raise BenchError(f"no {name} conversion at {units} trim units reads past code {boundary - 1}")
            if abs(bracket[1] - bracket[0]) > TDC_EDGE_LSB * lsb:
                requests.append((0.5 * sum(bracket), units))
    return requests


def bisect_tdc(convert, guess):
    """Conversions placed deck by deck; convert takes (error, trim count) pairs and returns rows."""
    found = Conversions()
    requests = [(error * guess, TRIM_COUNTS[0]) for error in TDC_FIRST_LSB + TDC_FAR_LSB]
    for _ in range(TDC_DECKS):
        found.add(convert(requests))
        requests = tdc_requests(found, guess)
        if not requests:
            return found
    return found


def edges_of(found):
    """Boundary, error of the edge and width of its bracket, for each sign at each trim count."""
    edges = {}
    for units in TRIM_COUNTS:
        for sign in (1, 0):
            boundary = boundary_of(found, sign, units)
            bracket = edge_bracket(found, sign, units, boundary) if boundary is not None else None
            if bracket is None:
                raise BenchError(f"the {'late' if sign else 'early'} edge at {units} trim units has no bracket")
            edges[(units, sign)] = (boundary, 0.5 * sum(bracket), abs(bracket[1] - bracket[0]))
    return edges


def rounding_through(sizes, rises):
    """Rounding at which hypot(size, rounding) grows by each rise from the lower count's edge to the higher's.

    The growth shrinks towards zero as the rounding grows, so it is
    bisected, and a rise out of reach takes the nearer end of the range.
    """
    rises = np.asarray(rises, dtype=float)

    def gap(rounding):
        return np.hypot(sizes[1], rounding) - np.hypot(sizes[0], rounding) - rises

    low, high = np.zeros_like(rises), np.full_like(rises, TDC_ROUNDING_MAX)
    bracketed = gap(low) * gap(high) <= 0
    for _ in range(40):
        middle = 0.5 * (low + high)
        same = gap(low) * gap(middle) > 0
        low, high = np.where(same, middle, low), np.where(same, high, middle)
    nearer = np.where(np.abs(gap(np.zeros_like(rises))) < np.abs(gap(np.full_like(rises, TDC_ROUNDING_MAX))), 0.0,
                      TDC_ROUNDING_MAX)
    return np.where(bracketed, 0.5 * (low + high), nearer)


def through_edges(fit, edges, found):
    """The fit's curve moved so that each sign passes its edges at both trim counts.

    For a trial unit a sign's two edges fix its rounding and offset
    (offset + count unit + hypot(size, rounding) = boundary at each), with
    the fit's step and zero. The unit kept is the one under which every
    conversion near the zero at both counts lies deepest inside its code
    and no code falls below the tip that each count shows. Conversions
    within the band next to the zero, and the far ones that set the step,
    are left to the fit.
    """
    low, high = TRIM_COUNTS
    errors, signs, raws, counts = (np.asarray(values) for values in (found.errors, found.signs, found.raws,
                                                                       found.units))
    units = TRIM_UNIT_GRID
    sizes = np.abs(errors - fit.zero) / fit.step
    margin = np.full(len(units), np.inf)
    shapes = []
    for sign, band in ((1, fit.band_late), (0, fit.band_early)):
        (bottom, near, _), (top, far, _) = edges[(low, sign)], edges[(high, sign)]
        edge_sizes = (abs(near - fit.zero) / fit.step, abs(far - fit.zero) / fit.step)
        rounding = rounding_through(edge_sizes, top - bottom - (high - low) * units)
        offset = bottom - np.hypot(edge_sizes[0], rounding) - low * units
        side = (signs == sign) & (sizes >= band) & (sizes < TDC_NEAR_LSB)
        value = (offset[:, None] + counts[side][None, :] * units[:, None]
                 + np.hypot(sizes[side][None, :], rounding[:, None]))
        margin = np.minimum(margin, np.min(np.minimum(value - raws[side], raws[side] + 1 - value), axis=1))

        # no code below the tip that each count shows, just outside the band
        for count in (low, high):
            tip = raws[(signs == sign) & (counts == count)].min()
            margin = np.minimum(margin, offset + count * units + np.hypot(band, rounding) - tip)
        shapes.append((offset, rounding))
    index = middle_of_best(margin)
    (late, round_late), (early, round_early) = [(float(offset[index]), float(rounding[index]))
                                                for offset, rounding in shapes]
    return replace(fit, late=late, early=early, round_late=round_late, round_early=round_early,
                   unit=float(units[index]), margin=float(margin[index]))


def fit_tdc(errors, signs, raws):
    """Step, offset pulses, zero, tip roundings and bands of the rounded V that explain every conversion.

    A conversion reads raw = floor(offset + sqrt((|e - zero|/step)^2 +
    rounding^2)) with the offset and rounding of its sign, and at least the
    tip code plus one within the band next to the zero. For each zero within its bracket, each step,
    rounding and band, the codes of a sign leave a range of offsets. Each
    sign takes the rounding and the narrowest band of its widest range, the
    narrower of the two ranges picks the step and zero, and each offset sits
    at the middle of its range. The margin is half that width, how far in
    LSB the worst conversion lies inside its code, and it is negative where
    no such curve explains the codes.
    """
    errors = np.asarray(errors, dtype=float)
    signs = np.asarray(signs)
    raws = np.asarray(raws, dtype=float)
    if not len(errors) == len(signs) == len(raws):
        raise BenchError(f"{len(errors)} conversions, {len(signs)} signs and {len(raws)} codes")
    (below, above), late_edge, early_edge, tips = tdc_brackets(errors, signs, raws)
    if below >= above:
        raise BenchError(f"the arbiter takes both sides between {above * 1e12:.3f} and {below * 1e12:.3f} ps")
    late = signs == 1
    sides = [late, ~late]
    beyond = raws > np.where(late, tips[0], tips[1])

    def tip_of(side):
        return tips[0] if side is late else tips[1]

    if min(np.count_nonzero(beyond & side) for side in sides) < 1 or np.count_nonzero(beyond) < 3:
        raise BenchError("the fit needs three conversions or more above the tip codes, on both signs")

    roundings = np.linspace(0.0, TDC_ROUNDING_MAX, TDC_ROUNDINGS)
    bands = np.linspace(0.0, TDC_BAND_MAX, TDC_BANDS)
    best = (-np.inf,)
    for zero in np.linspace(below, above, TDC_ZEROS + 2)[1:-1]:
        sizes = np.abs(errors - zero)
        slope = np.polyfit(sizes[beyond], raws[beyond], 1)[0]
        if not slope > 0:
            raise BenchError("the raw code does not rise with the error")
        steps = np.linspace(0.7, 1.4, TDC_GRID) / slope
        per_side = []
        for side in sides:
            tip = tip_of(side)
            scaled = sizes[side][None, :] / steps[:, None]
            pulse = np.hypot(scaled[:, None, None, :], roundings[None, :, None, None])
            inside = scaled[:, None, None, :] < bands[None, None, :, None]
            lifted = inside & (raws[side] == tip + 1)
            low = np.max(np.where(lifted, -np.inf, raws[side] - pulse), axis=3)
            high = np.min(raws[side] + 1 - pulse, axis=3)

            # the tip code the conversions show, and no tip code within the band
            low = np.maximum(low, (tip - roundings)[None, :, None])
            high = np.broadcast_to(np.minimum(high, (tip + 1 - roundings)[None, :, None]), low.shape)
            width = np.where(np.any(inside & (raws[side] <= tip), axis=3), -np.inf, high - low)

            narrowest = np.argmax(width >= width.max(axis=2, keepdims=True) - 1e-9, axis=2)
            by_rounding = np.take_along_axis(width, narrowest[:, :, None], axis=2)[:, :, 0]
            rounding = np.array([middle_of_best(row) for row in by_rounding])
            rows = np.arange(len(steps))
            band = narrowest[rows, rounding]
            per_side.append((by_rounding[rows, rounding], rounding, band, low[rows, rounding, band],
                             high[rows, rounding, band]))
        width = np.minimum(per_side[0][0], per_side[1][0])
        index = middle_of_best(width)
        if width[index] > best[0] + 1e-9:
            offsets = [0.5 * (low[index] + high[index]) for _, _, _, low, high in per_side]
            shape = [roundings[rounding[index]] for _, rounding, _, _, _ in per_side]
            shape += [bands[band[index]] for _, _, band, _, _ in per_side]
            best = (float(width[index]), float(steps[index]), *offsets, float(zero), *shape)
    width, step, late_offset, early_offset, zero, *shape = best
    resolution = max(abs(outer - inner) for inner, outer in ((below, above), late_edge, early_edge)) / step
    return TdcFit(step, float(late_offset), float(early_offset), zero, *(float(value) for value in shape),
                  0.5 * width, float(resolution))


def middle_of_best(values):
    """Index at the middle of the run of largest values."""
    best = np.flatnonzero(values >= values.max() - 1e-9)
    return int(best[len(best) // 2])


def trimmed_deck(tdc_bench, text, units):
    """The deck with each trim pin switched on the CKR edge before each conversion, as the logic drives it.

    The tdc bench's deck holds every trim pin at a fixed level, so its
    sources are replaced by steps.
    """
    pattern = re.compile(r"(?m)^Vtrim(\d+) T(\d+) 0 .*$")
    found = pattern.findall(text)
    if sorted(int(pin) for pin, node in found) != list(range(TRIM_UNITS)) or any(pin != node for pin, node in found):
        raise BenchError(f"the TDC deck has no source on each of its {TRIM_UNITS} trim pins")
    switches = tdc_bench.reference_edges(len(units)) - tdc_bench.PERIOD / 2
    sources = {}
    for pin in range(TRIM_UNITS):
        levels = ["{vdd}" if pin < count else 0 for count in units]
        points = [(0.0, levels[0])]
        for moment, before, after in zip(switches[1:], levels, levels[1:]):
            if after != before:
                points += [(moment, before), (moment + tdc_bench.EDGE, after)]
        if len(points) == 1:
            sources[str(pin)] = f"Vtrim{pin} T{pin} 0 {levels[0]}"
        else:
            sources[str(pin)] = f"Vtrim{pin} T{pin} 0 PWL({tdc_bench.pwl(points)})"
    return pattern.sub(lambda match: sources[match[1]], text)


def tdc_deck(tdc_bench, local, requested, units, name):
    text = trimmed_deck(tdc_bench, tdc_bench.conversion_deck(local, requested, f"{name}.raw", units=0), units)
    waves = tdc_bench.simulate(text, local["dir"] / name, name)
    return tdc_bench.capture(waves, requested, local["vdd"], name)


def deck_converter(tdc_bench, local, temperature):
    """convert() of bisect_tdc on the corner's TDC, one deck a call.

    Later probes are moved by the skew between the sources and the TDC pins
    that the first deck shows.
    """
    skews = []

    def convert(requests):
        requested = np.array([error for error, _ in requests])
        units = [count for _, count in requests]
        skew = skews[0] if skews else 0.0
        try:
            found = tdc_deck(tdc_bench, local, requested - skew, units, f"deck{len(skews)}")
        except RuntimeError as error:
            raise BenchError(f"TDC at {temperature:g} C: {error}") from None
        skews.append(float(np.mean([row["error_ps"] * 1e-12 for row in found] - requested)) if not skews else skew)
        rows = []
        for row, count in zip(found, units):
            capture = logic.classify(row["sign"], row["samples"], row["lap"], row["done"], 0)
            if capture.kind != logic.VALID:
                raise BenchError(f"TDC at {temperature:g} C: the conversion at {row['error_ps']:.3f} ps with "
                                 f"{count} trim units is {capture.kind}")
            rows.append((row["error_ps"] * 1e-12, row["sign"], capture.raw, count))
        return rows

    return convert


def characterised_tdc(found):
    """Fit at the lower trim count, moved through the edges at both counts, and the resolution in LSB."""
    fit = fit_tdc(*found.arrays(TRIM_COUNTS[0]))
    edges = edges_of(found)
    errors, signs, _ = found.arrays()
    zero = errors[signs == 1].min() - errors[signs == 0].max()
    resolution = max([zero] + [width for _, _, width in edges.values()]) / fit.step
    return replace(through_edges(fit, edges, found), resolution=float(resolution), conversions=len(found.errors))


def tdc_run(env, tdc_bench, temperature):
    """Conversions by bisection at one temperature, then the fit and the trim unit."""
    guess = LSB_GUESS_PS.get(env["corner"], 2.5) * 1e-12
    local = tdc_bench.environment() | {"header": temperature_header(env, temperature),
                                       "dir": env["dir"] / f"tdc_{temperature:+.0f}"}
    local["dir"].mkdir(exist_ok=True)
    found = bisect_tdc(deck_converter(tdc_bench, local, temperature), guess)
    fit = characterised_tdc(found)

    # A conversion outside every rounded V by less than the fit's own
    # resolution is accepted, and only an invalid conversion stops the bench.
    if fit.margin < -fit.resolution:
        print(f"model bench: TDC at {temperature:g} C: the worst conversion lies {-fit.margin:.3f} LSB outside "
              f"its code, beyond the resolution of {fit.resolution:.3f} LSB", file=sys.stderr)
    return fit


def tdc_curve(temperatures, fits):
    return TdcCurve.from_points(temperatures, *([fit.curve_point()[i] for fit in fits] for i in range(9)))


@dataclass(frozen=True)
class Characterisation:
    bank: CoarseBank
    bands: dict
    choices: dict
    fits: list

    @property
    def choice(self):
        """Coarse code of each ratio as the band search leaves it at the first calibration temperature."""
        return self.choices[self.bank.temperature]

    def choice_at(self, temperature):
        """Coarse codes of the calibration temperature nearest the given one."""
        return self.choices[min(self.choices, key=lambda t: abs(t - temperature))]


def characterise(env, selects, dco_temperatures, tdc_temperatures, ratios):
    """Coarse bank at each calibration temperature, the bands that the ratios choose there, and the TDC.

    One deck runs at a time. The bank of the first calibration temperature
    serves the cold start.
    """
    dco_bench = bench_module("dco_bench", "benches", "dco", "run.py")
    tdc_bench = bench_module("tdc_bench", "benches", "tdc", "run.py")
    banks = []
    for select in selects:
        with stage(f"dco coarse {select:+.0f} C"):
            banks.append(dco_bank(env, dco_bench, select))
    choices = {bank.temperature: {ratio: bank.nearest(ratio * model_loop.F_REFERENCE) for ratio in RATIOS}
               for bank in banks}
    codes = {}
    for t, choice in choices.items():
        chosen = sorted({choice[ratio] for ratio in RATIOS})
        with stage(f"dco lock codes {t:+.0f} C"):
            periods = dco_run(dco_bench, env, t, f"dco_lock_{t:+.0f}",
                              [point for coarse in chosen for point in lock_points(coarse)])
        codes[t] = lock_codes(periods, choice)
    reference = references(choices, codes, ratios)
    for coarse, medium in sorted(reference.items()):
        print(f"band_reference_medium_c{coarse} = {medium}")
    points = [point for coarse, medium in sorted(reference.items()) for point in band_points(coarse, medium)]

    tables, fits = [], []
    for t in dco_temperatures:
        with stage(f"dco bands {t:+.0f} C"):
            tables.append(dco_run(dco_bench, env, t, f"dco_bands_{t:+.0f}", points))
    bands = dco_bands(tables, reference, dco_temperatures)
    for t in tdc_temperatures:
        with stage(f"tdc {t:+.0f} C"):
            fits.append(tdc_run(env, tdc_bench, t))
    return Characterisation(banks[0], bands, choices, fits)


def print_tdc(temperatures, fits, tdc):
    for t, fit in zip(temperatures, fits):
        print(f"tdc_conversions_{label(t)} = {fit.conversions}")
        print(f"tdc_step_ps_{label(t)} = {fit.step * 1e12:.4f}")
        print(f"tdc_offset_late_lsb_{label(t)} = {fit.late:.3f}")
        print(f"tdc_offset_early_lsb_{label(t)} = {fit.early:.3f}")
        print(f"tdc_rounding_late_lsb_{label(t)} = {fit.round_late:.3f}")
        print(f"tdc_rounding_early_lsb_{label(t)} = {fit.round_early:.3f}")
        print(f"tdc_band_late_lsb_{label(t)} = {fit.band_late:.3f}")
        print(f"tdc_band_early_lsb_{label(t)} = {fit.band_early:.3f}")
        print(f"tdc_zero_ps_{label(t)} = {fit.zero * 1e12:.3f}")
        print(f"tdc_fit_margin_lsb_{label(t)} = {fit.margin:.3f}")
        print(f"tdc_fit_resolution_lsb_{label(t)} = {fit.resolution:.3f}")
        print(f"tdc_trim_unit_lsb_{label(t)} = {fit.unit:.4f}")
        print(f"zero_code_reset_lsb_{label(t)} = {tdc.zero_code_width(t, RESET_LEVEL):.3f}")
        level = trim_level(tdc, t)
        print(f"trim_level_units_{label(t)} = {level:.3f}")
        print(f"offset_register_{label(t)} = {tdc.register(t, level)}")
        print(f"zero_code_lsb_{label(t)} = {tdc.zero_code_width(t, level):.3f}")


def trim_level(tdc, temperature, width=1.0):
    """Trim level that makes code 0 width LSB wide, or the level of the grid nearest it when none does."""
    level = tdc.centring_level(temperature, width)
    if level is not None:
        return level
    grid = np.linspace(0.0, TRIM_UNITS, 61)
    return float(min(grid, key=lambda level: abs(tdc.zero_code_width(temperature, level) - width)))


def trimmed(tdc, temperature, width=1.0):
    """Offset register and trim registers that leave code 0 width LSB wide, and the level in units."""
    level = trim_level(tdc, temperature, width)
    return tdc.register(temperature, level), model_loop.trim_registers(level, tdc.trim_unit(temperature)), level


# ---------------------------------------------------------------------------
# DCO noise
# ---------------------------------------------------------------------------
def budget_noise(plant, registers, g):
    """White DCO frequency noise that the linear loop turns into the plan's DCO jitter budget.

    It stands in where the noise characterisation does not run.
    """
    frequencies = np.logspace(math.log10(JITTER_BAND[0]), math.log10(JITTER_BAND[1]), 2000)
    kp, ki = registers.kp / model_loop.SCALE, registers.ki / model_loop.SCALE
    shaped = np.abs(model_linear.error_transfer(frequencies, g, kp, ki)) ** 2
    f0 = plant.ratio * model_loop.F_REFERENCE
    unit = measure.integrated_jitter(frequencies, 2 * shaped / (2 * math.pi * frequencies) ** 2 / f0 ** 2,
                                     *JITTER_BAND)
    thermal = (PLAN_DCO_JITTER / unit) ** 2
    return thermal, DcoNoise.from_phase_noise(thermal, 0.0, f0, model_loop.T_REFERENCE)


def measured_noise(env, codes, frequency):
    """DCO thermal and flicker coefficients at the lock point, and the reference buffer's jitter a REF edge.

    The buffer's figure is its jitter from 10 kHz to 100 MHz. Taken as
    white, it is scaled to the whole first Nyquist zone of the reference.
    """
    from blare import phase_noise

    folder = env["dir"] / "phase_noise"
    folder.mkdir(exist_ok=True)
    offsets = np.array([1e5, 1e6, 1e7])
    try:
        with stage("dco phase noise"):
            result = phase_noise.characterise(folder, os.environ.copy(), codes)
        level = 10 ** (np.asarray(phase_noise.phase_noise_dbc_hz(result, offsets), dtype=float) / 10)
        with stage("refbuf jitter"):
            buffer = phase_noise.reference_buffer_jitter(folder, os.environ.copy())
    except phase_noise.NoiseError as error:
        raise BenchError(f"phase noise: {error}") from None
    basis = np.column_stack([1 / offsets ** 2, 1 / offsets ** 3])
    (thermal, flicker), *_ = np.linalg.lstsq(basis / level[:, None], np.ones(3), rcond=None)
    thermal, flicker = max(thermal, 0.0), max(flicker, 0.0)
    share = (JITTER_BAND[1] - JITTER_BAND[0]) / (model_loop.F_REFERENCE / 2)
    reference = buffer["refbuf_jitter_fs"] * 1e-15 / math.sqrt(share)
    return thermal, flicker, DcoNoise.from_phase_noise(thermal, flicker, frequency, model_loop.T_REFERENCE), reference


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------
def setup(bands, choice, tdc, ratio, temperature, noise=None):
    """Plant and the registers that the sequencer would leave after calibrating at this temperature.

    The trim starts at the level that makes code 0 one LSB wide, as the
    logic's crossing of code 0 sets it, and the crossing runs on in lock.
    """
    band = bands[choice[ratio]]
    plant = model_loop.Plant(band=band.coefficients(), tdc=tdc, ratio=ratio, reference_jitter=REFERENCE_JITTER)
    if noise is not None:
        plant = model_loop.replace(plant, noise=noise)
    medium = model_loop.calibrated_codes(plant, temperature)
    offset, trim, _ = trimmed(tdc, temperature)
    g = model_loop.measured_gain(plant, medium, temperature, offset, seed=SEED, **trim)
    r = band.medium_step(medium, 32, temperature) / band.fine_gain(medium, 32, temperature)
    registers = model_loop.loop_registers(g, r, medium, 32, offset, **trim)
    return plant, registers, g, r


def phase_gain(plant, registers, temperature):
    """g of the mean TDC slope, K Tref^2 / (N step), at the calibrated codes."""
    fine_gain = plant.frequency(registers.medium, 33, temperature) - plant.frequency(registers.medium, 32, temperature)
    step = float(at_temperature(plant.tdc.step, temperature))
    return fine_gain * model_loop.T_REFERENCE ** 2 / (plant.ratio * step)


def transfer_figures(plant, registers, temperature, fraction, seed):
    moved = model_loop.moved_lock_point(plant, fraction, temperature)
    tones, response, _ = model_loop.transfer(moved, registers, TONES_HZ, TONE_AMPLITUDE, TONE_CYCLES, TONE_SETTLE,
                                             temperature, seed=seed)
    return tones, response, measure.closed_loop_figures(tones, response)


def ramp_figures(bands, choice, tdc, ratio, start, turn):
    # The noise sources stay on, as in lock. A noiseless loop creeps through
    # the rounded tip of the TDC on one side of zero for hundreds of edges,
    # where no real loop stays.
    plant, registers, g, _ = setup(bands, choice, tdc, ratio, start)
    _, noise = budget_noise(plant, registers, g)
    plant = model_loop.replace(plant, noise=noise, reference_jitter=REFERENCE_JITTER)
    profile = model_loop.ramp_profile(start, turn, RAMP_RATE, RAMP_SETTLE)
    return model_loop.run(plant, registers, len(profile), profile, seed=SEED, measure_from=RAMP_SETTLE, record=False)


def worse_ramp(runs):
    """Slips, loss-of-lock flags and peak error, each the largest over the runs."""
    if not runs:
        raise BenchError("no ramp ran")
    return max(run.slips for run in runs), max(run.losses for run in runs), max(run.peak for run in runs)


def cold_start_cycles(bank, bands, choice, tdc, ratio, temperature):
    """Cycles from start to lock through the sequencer, every register at its reset value."""
    band = bands[choice[ratio]]
    dco = model_loop.WholeDco(bank=bank, band=band.coefficients(), temperature=bank.temperature)
    cycles, unit, _ = model_loop.cold_start(dco, tdc, ratio, temperature, COLD_CYCLES, registers=logic.Registers())
    return cycles, unit


def jitter_run(plant, registers, temperature):
    from scipy.signal import welch

    result = model_loop.run(plant, registers, ACQUIRE_CYCLES + JITTER_CYCLES, [temperature], seed=SEED)
    output = result.outputs[ACQUIRE_CYCLES:]
    frequencies, density = welch(output - output.mean(), fs=model_loop.F_REFERENCE, nperseg=JITTER_SEGMENT,
                                 detrend="linear")
    return frequencies[1:], density[1:]


def noise_plot(path, frequencies, density, sources, f0, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def dbc(values):
        return 10 * np.log10(np.maximum(values, 1e-300) * (2 * math.pi * f0) ** 2 / 2)

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    total = dbc(density)
    axis.semilogx(frequencies, total, color="0.6", lw=0.6, label="time-domain model, all sources")
    for name, values in sources.items():
        axis.semilogx(frequencies, dbc(values), lw=1.0, label=name)
    axis.set_xlim(*JITTER_BAND)
    axis.set_ylim(np.max(total) - PLOT_RANGE_DB, np.max(total) + 10)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def sources_by_transfer(frequencies, plant, registers, g, thermal, flicker, temperature):
    """Output density of each source through the linear loop, in s^2/Hz."""
    kp, ki = registers.kp / model_loop.SCALE, registers.ki / model_loop.SCALE
    period = model_loop.T_REFERENCE
    f0 = plant.ratio * model_loop.F_REFERENCE
    passed = np.abs(model_linear.closed_loop(frequencies, g, kp, ki)) ** 2
    rejected = np.abs(model_linear.error_transfer(frequencies, g, kp, ki)) ** 2
    step = float(at_temperature(plant.tdc.step, temperature))
    fine_gain = plant.frequency(registers.medium, 33, temperature) - plant.frequency(registers.medium, 32, temperature)
    accumulate = 1 / np.abs(1 - np.exp(-2j * np.pi * frequencies * period)) ** 2
    return {
        "DCO": 2 * (thermal / frequencies ** 2 + flicker / frequencies ** 3) / (2 * math.pi * f0) ** 2 * rejected,
        "TDC quantisation": 2 * period * step ** 2 / 12 * passed,
        "fine-code quantisation": 2 * period * (fine_gain / f0 * period) ** 2 / 12 * accumulate * rejected,
        "reference": 2 * period * plant.reference_jitter ** 2 * passed,
    }


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    temperature = float(os.environ.get("SIGNOFF_TEMP") or 25)
    nominal = env["corner"] == "typical" and abs(env["vdd"] - NOMINAL_VDD) < 1e-6

    # characterisation: the whole ramp at the supply ends, the corner temperature alone for jitter
    if nominal:
        plan = (temperature,), (temperature,), (temperature,), (TRANSFER_RATIO,)
    else:
        plan = (RAMP_LOW, RAMP_HIGH), TEMPERATURES, TDC_TEMPERATURES, RATIOS
    found = characterise(env, *plan)
    bank, bands = found.bank, found.bands
    tdc_temperatures = plan[2]
    tdc = tdc_curve(tdc_temperatures, found.fits)
    print_tdc(tdc_temperatures, found.fits, tdc)
    for t, choice in found.choices.items():
        for ratio in RATIOS:
            print(f"coarse_n{ratio}_{label(t)} = {choice[ratio]}")
    write_fit(env["dir"] / "model_fit.json", bank, bands, found.choice, tdc)

    # loop at the corner temperature, N = 16, code 0 trimmed to one LSB
    level = trim_level(tdc, temperature)
    with stage("gain measurement"):
        plant, registers, g, r = setup(bands, found.choice_at(temperature), tdc, TRANSFER_RATIO, temperature)
    f0 = TRANSFER_RATIO * model_loop.F_REFERENCE
    print(f"g_measured_lsb = {g:.5f}")
    print(f"r_fine_per_medium = {r:.3f}")
    print(f"trim_level_units = {level:.3f}")
    print(f"zero_code_lsb = {tdc.zero_code_width(temperature, level):.3f}")

    if nominal:
        codes = (found.choice_at(temperature)[TRANSFER_RATIO], registers.medium, 32)
        thermal, flicker, noise, reference = measured_noise(env, codes, f0)
        plant = model_loop.replace(plant, noise=noise, reference_jitter=reference)
        print(f"dco_thermal_dbc_1mhz = {10 * math.log10(thermal / 1e12):.2f}")
        print(f"dco_flicker_corner_mhz = {flicker / thermal / 1e6:.4f}")
        print(f"reference_jitter_fs = {reference * 1e15:.2f}")

        with stage("jitter run"):
            frequencies, density = jitter_run(plant, registers, temperature)
        jitter = measure.integrated_jitter(frequencies, density, *JITTER_BAND)
        print(f"jitter_ps = {jitter * 1e12:.4f}")
        sources = sources_by_transfer(frequencies, plant, registers, g, thermal, flicker, temperature)
        noise_plot(env["dir"] / "phase_noise_by_source.png", frequencies, density, sources, f0,
                   f"Output phase noise, model fitted at {env['corner']} (schematic), N = {TRANSFER_RATIO}\n"
                   "sources through the linear loop, DCO and refbuf noise from their own characterisation")
        print_stages()
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 0

    thermal, noise = budget_noise(plant, registers, g)
    plant = model_loop.replace(plant, noise=noise, reference_jitter=REFERENCE_JITTER)
    print(f"dco_thermal_dbc_1mhz = {10 * math.log10(thermal / 1e12):.2f}")
    print(f"reference_jitter_fs = {REFERENCE_JITTER * 1e15:.2f}")

    # jitter transfer at each trimmed width, lock point and seed, every one judged, and the linear loop
    # A crossing of code 0 opens the loop for about 120 cycles, so the
    # transfer is taken between crossings, with the trim held at each width.
    print(f"tone_amplitude_ps = {TONE_AMPLITUDE * 1e12:.3f}")
    columns = []
    for width in TRIM_WIDTHS:
        offset, trim, level = trimmed(tdc, temperature, width)
        print(f"zero_code_lsb_code{round(width * 100):03d} = {tdc.zero_code_width(temperature, level):.3f}")
        held = replace(registers, offset=offset, **trim, crossing_enable=0)
        for fraction in LOCK_POINTS:
            for seed in TRANSFER_SEEDS:
                with stage(f"transfer {width:.2f} {fraction:.2f} seed {seed}"):
                    tones, response, figures = transfer_figures(plant, held, temperature, fraction, seed)
                tag = f"code{round(width * 100):03d}_lock{round(fraction * 100):02d}_seed{seed}"
                print(f"bandwidth_mhz_{tag} = {figures.bandwidth / 1e6:.4f}")
                print(f"peaking_db_{tag} = {figures.peaking_db:.4f}")
                print(f"bandwidth_mhz = {figures.bandwidth / 1e6:.4f}")
                print(f"peaking_db = {figures.peaking_db:.4f}")
                columns += [np.abs(response), np.angle(response)]
    np.savetxt(env["dir"] / "transfer.csv", np.column_stack([tones] + columns), delimiter=",", comments="",
               header="frequency_hz," + ",".join(f"magnitude_{i},phase_rad_{i}" for i in range(len(columns) // 2)))
    kp, ki = registers.kp / model_loop.SCALE, registers.ki / model_loop.SCALE
    dense = np.logspace(5, 8, 3000)
    mean_gain = phase_gain(plant, registers, temperature)
    linear = measure.closed_loop_figures(dense, model_linear.closed_loop(dense, mean_gain, kp, ki))
    print(f"g_mean_slope_lsb = {mean_gain:.5f}")
    print(f"linear_bandwidth_mhz = {linear.bandwidth / 1e6:.4f}")
    print(f"linear_peaking_db = {linear.peaking_db:.4f}")

    # temperature ramps from calibration at either end, the worse printed
    ramps = []
    for start, turn in ((RAMP_LOW, RAMP_HIGH), (RAMP_HIGH, RAMP_LOW)):
        for ratio in RATIOS:
            with stage(f"ramp N = {ratio} from {start:+.0f} C"):
                ramp = ramp_figures(bands, found.choice_at(start), tdc, ratio, start, turn)
            tag = f"n{ratio}_from_{label(start)}"
            print(f"ramp_peak_error_ps_{tag} = {ramp.peak * 1e12:.3f}")
            print(f"ramp_carries_{tag} = {ramp.carries}")
            print(f"ramp_lol_flags_{tag} = {ramp.losses}")
            ramps.append(ramp)
    slips, losses, peak = worse_ramp(ramps)
    print(f"ramp_slips = {slips}")
    print(f"ramp_lol_flags = {losses}")
    print(f"ramp_peak_error_ps = {peak * 1e12:.3f}")

    # cold start at the corner temperature through the sequencer, from reset values
    times = []
    for ratio in COLD_RATIOS:
        with stage(f"cold start N = {ratio}"):
            cycles, unit = cold_start_cycles(bank, bands, found.choice, tdc, ratio, temperature)
        print(f"cold_start_state_n{ratio} = {unit.state}")
        print(f"cold_start_coarse_n{ratio} = {unit.coarse}")
        print(f"cold_start_offset_n{ratio} = {unit.offset}")
        if cycles is None:
            print(f"model bench: the cold start at N = {ratio} ended in state {logic.STATES[unit.state]} with "
                  f"failure {logic.FAILURES[unit.failure]} and no lock", file=sys.stderr)
        else:
            print(f"lock_time_us_n{ratio} = {cycles * model_loop.T_REFERENCE * 1e6:.4f}")
            times.append(cycles * model_loop.T_REFERENCE * 1e6)
    if len(times) == len(COLD_RATIOS):
        print(f"lock_time_us = {max(times):.4f}")

    print_stages()
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
