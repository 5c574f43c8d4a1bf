# ---------------------------------------------------------------------------
# model_loop.py   Edge-by-edge loop model, runs and calibration
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field, replace

import numpy as np
from numba import njit

from blare import logic
from blare import model_logic as compiled
from blare.model_plant import (MEDIUM_BITS, DcoNoise, TdcCurve, at_temperature, band_period, divider_capture,
                               phase_table, tdc_convert)

F_REFERENCE = 312.5e6
T_REFERENCE = 1.0 / F_REFERENCE
SCALE       = 1 << logic.FRACTION
TRIM_STEPS  = 1 << logic.TRIM_SHIFT
LOOP_GAIN   = 0.07

# gain measurement
GAIN_STEP     = 4
GAIN_CYCLES   = 24
GAIN_REPEATS  = 4
GAIN_START    = 8
ACQUIRE       = 400
MEDIUM_REACH  = 32
START_EDGES   = 3


# ---------------------------------------------------------------------------
# Plant
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Plant:
    band: np.ndarray
    tdc: TdcCurve
    ratio: int
    noise: DcoNoise = field(default_factory=DcoNoise.silent)
    reference_jitter: float = 0.0
    divider_top: float = math.inf
    feedback_delay: float = 0.0

    def frequency(self, medium, fine, temperature):
        return 1.0 / band_period(self.band, medium, fine, temperature)


@njit(cache=False)
def feedback_error(theta, frequency, k, ratio, reference_offset, feedback_delay):
    """FB edge k less REF edge k, from the counted phase theta at the start of segment k."""
    start = (k - 0.5) * T_REFERENCE
    return start + (ratio * k - theta) / frequency + feedback_delay - k * T_REFERENCE - reference_offset


@njit(cache=False)
def wrapped(error):
    turns = math.floor(error / T_REFERENCE + 0.5)
    return error - turns * T_REFERENCE, turns


@njit(cache=False)
def driven_units(state):
    """Trim units that the compiled logic drove on its last CKR edge."""
    return state[compiled.TRIM_UNITS]


def python_units(unit):
    """Trim units that blare.logic drove on its last CKR edge."""
    return unit.trim_units


@njit(cache=False)
def flicker_step(sections, poles, gains):
    total = 0.0
    for i in range(len(poles)):
        sections[i] = poles[i] * sections[i] + gains[i] * math.sqrt(1.0 - poles[i] ** 2) * np.random.normal()
        total += sections[i]
    return total


# ---------------------------------------------------------------------------
# Compiled run
# ---------------------------------------------------------------------------
# Segment k runs from CKR edge k - 1/2 to CKR edge k + 1/2 at the codes that
# the logic put out on its first edge, and holds REF edge k. The logic
# registers conversion k on the CKR edge that ends the segment and decodes it
# one edge later, so the codes move 1.5 reference cycles after REF edge k.

@njit(cache=False)
def kernel(band, tdc, ratio, divider_top, feedback_delay, white, poles, gains, reference_jitter,
           state, registers, cycles, temperatures, reference_offsets, start_error, seed, measure_from,
           errors, outputs, mediums, fines, kinds, locks, trims):
    np.random.seed(seed)
    sections = np.zeros(len(poles))
    record = len(errors) > 0
    peak = 0.0
    slips = 0
    losses = 0
    carries = 0
    turns_before = 0
    loss_before = state[compiled.LOSS]
    medium_before = compiled.medium(state, registers)
    theta = 0.0

    for k in range(cycles):
        temperature = temperatures[k % len(temperatures)]
        medium = compiled.medium(state, registers)
        fine = compiled.fine(state, registers)
        noise = white * np.random.normal() + flicker_step(sections, poles, gains)
        frequency = (1.0 + noise) / band_period(band, medium, fine, temperature)
        counted = min(frequency, divider_top)
        if k == 0:
            theta = -counted * (0.5 * T_REFERENCE + start_error - feedback_delay)

        offset = reference_offsets[k % len(reference_offsets)] + reference_jitter * np.random.normal()
        error = feedback_error(theta, counted, k, ratio, offset, feedback_delay)
        seen, turns = wrapped(error)
        units = driven_units(state)
        sign, samples, lap, done = tdc_convert(seen, tdc, temperature, units)
        compiled.edge(state, registers, sign, samples, lap, done)
        theta += counted * T_REFERENCE

        if k >= measure_from:
            peak = max(peak, abs(error))
            if k > measure_from and turns != turns_before:
                slips += 1
            if state[compiled.LOSS] == 1 and loss_before == 0:
                losses += 1
            if medium != medium_before:
                carries += 1
        turns_before = turns
        loss_before = state[compiled.LOSS]
        medium_before = medium
        if record:
            errors[k] = error
            outputs[k] = error + offset
            mediums[k] = medium
            fines[k] = fine
            kinds[k] = state[compiled.KIND]
            locks[k] = state[compiled.LOCK]
            trims[k] = units
    return peak, slips, losses, carries


@dataclass
class Run:
    errors: np.ndarray
    outputs: np.ndarray
    medium: np.ndarray
    fine: np.ndarray
    kind: np.ndarray
    lock: np.ndarray
    units: np.ndarray
    peak: float
    slips: int
    losses: int
    carries: int
    state: np.ndarray


def run(plant, registers, cycles, temperatures, reference_offsets=(0.0,), start_error=0.0, seed=1,
        measure_from=0, record=True, state=None):
    """Closed loop on the compiled logic for the given number of reference cycles."""
    registers_array = compiled.registers_array(registers)
    state = compiled.new_state(registers) if state is None else state
    length = cycles if record else 0
    errors, outputs = np.zeros(length), np.zeros(length)
    mediums, fines, kinds, locks, trims = (np.zeros(length, dtype=np.int64) for _ in range(5))
    peak, slips, losses, carries = kernel(
        plant.band, plant.tdc.coefficients(), plant.ratio, plant.divider_top, plant.feedback_delay,
        plant.noise.white, plant.noise.poles, plant.noise.gains, plant.reference_jitter,
        state, registers_array, int(cycles), np.atleast_1d(np.asarray(temperatures, dtype=float)),
        np.atleast_1d(np.asarray(reference_offsets, dtype=float)), float(start_error), int(seed), int(measure_from),
        errors, outputs, mediums, fines, kinds, locks, trims)
    return Run(errors, outputs, mediums, fines, kinds, locks, trims, peak, slips, losses, carries, state)


# ---------------------------------------------------------------------------
# Python run on blare.logic
# ---------------------------------------------------------------------------
def python_run(plant, registers, cycles, temperatures, start_error=0.0, reference_offsets=(0.0,)):
    """Noiseless closed loop on blare.logic itself, one CKR edge at a time."""
    unit = logic.Logic(replace(registers))
    offsets = np.atleast_1d(np.asarray(reference_offsets, dtype=float))
    temperatures = np.atleast_1d(np.asarray(temperatures, dtype=float))
    tdc = plant.tdc.coefficients()
    errors, outputs, mediums, fines, kinds, locks, trims = [], [], [], [], [], [], []
    theta = 0.0
    for k in range(cycles):
        temperature = temperatures[k % len(temperatures)]
        medium, fine = unit.medium, unit.fine
        frequency = min(1.0 / band_period(plant.band, medium, fine, temperature), plant.divider_top)
        if k == 0:
            theta = -frequency * (0.5 * T_REFERENCE + start_error - plant.feedback_delay)
        error = feedback_error(theta, frequency, k, plant.ratio, offsets[k % len(offsets)], plant.feedback_delay)
        seen, _ = wrapped(error)
        units = python_units(unit)
        word = tdc_convert(seen, tdc, temperature, units)
        unit.edge(*word)
        theta += frequency * T_REFERENCE
        errors.append(error)
        outputs.append(error + offsets[k % len(offsets)])
        mediums.append(medium)
        fines.append(fine)
        kinds.append(unit.capture_class)
        locks.append(int(unit.lock))
        trims.append(units)
    return Run(np.array(errors), np.array(outputs), np.array(mediums), np.array(fines), np.array(kinds), np.array(locks),
               np.array(trims), float(np.max(np.abs(errors))), 0, 0, 0, None)


# ---------------------------------------------------------------------------
# Calibration as the sequencer leaves it
# ---------------------------------------------------------------------------
def calibrated_codes(plant, temperature):
    """Medium code within 32 of mid that puts fine 32 nearest the target."""
    target = plant.ratio * F_REFERENCE
    codes = range(logic.MEDIUM_MAX // 2 + 1 - MEDIUM_REACH, logic.MEDIUM_MAX // 2 + 1 + MEDIUM_REACH + 1)
    return min(codes, key=lambda medium: abs(plant.frequency(medium, 32, temperature) - target))


def measured_gain(plant, medium, temperature, offset, seed=1, **trim):
    """g in LSB a cycle per fine code from the code slope after known fine steps.

    The loop first settles at the logic's default gains. Each repeat then
    holds the settled fine code plus and minus GAIN_STEP open loop, starting
    GAIN_START LSB on the side that the step moves away from, and g is half
    the difference of the two slopes.
    """
    start = closed(logic.Registers(medium=medium, fine_start=32 * SCALE, offset=offset, **trim))
    settled = run(plant, start, ACQUIRE, [temperature], seed=seed)
    fine = settled.state[compiled.INTEGRAL] / SCALE
    slopes = []
    for repeat in range(GAIN_REPEATS):
        pair = []
        for sign in (1, -1):
            held = closed(logic.Registers(medium=settled.medium[-1],
                                          fine_start=int(round((fine + sign * GAIN_STEP) * SCALE)), offset=offset,
                                          kp=0, ki=0, trim_enable=0, **trim))
            start = at_temperature(plant.tdc.zero, temperature) + sign * GAIN_START * plant_step(plant, temperature)
            stepped = run(plant, held, GAIN_CYCLES, [temperature], start_error=start, seed=seed + repeat)
            codes = np.array([logic.classify(*word, offset).code for word in words(plant, stepped, temperature)])
            valid = np.abs(codes) < logic.FULL_SCALE - offset
            cycles = np.arange(len(codes))
            pair.append(np.polyfit(cycles[valid], codes[valid], 1)[0])
        slopes.append((pair[1] - pair[0]) / (2 * GAIN_STEP))
    return float(np.mean(slopes))


def plant_step(plant, temperature):
    return float(at_temperature(plant.tdc.step, temperature))


def words(plant, result, temperature):
    tdc = plant.tdc.coefficients()
    return [tdc_convert(wrapped(error)[0], tdc, temperature, units)
            for error, units in zip(result.errors, result.units)]


def trim_registers(level, unit):
    """Trim level and units per LSB registers of a level in units and a unit in LSB."""
    if not unit > 0:
        raise ValueError(f"the trim unit must be positive, not {unit!r}")
    return {"trim_level": min(max(int(round(level * TRIM_STEPS)), 0), logic.TRIM_LEVEL_MAX),
            "units_per_lsb": int(round(TRIM_STEPS / unit))}


def loop_registers(g, r, medium, fine_start, offset, **values):
    """Registers as the sequencer sets them: Kp g = 0.07 and Ki = Kp^2 g / 6."""
    if not g > 0:
        raise ValueError(f"measured g must be positive, not {g!r}")
    kp = LOOP_GAIN / g
    ki = kp ** 2 * g / 6
    return closed(logic.Registers(medium=int(medium), fine_start=int(round(fine_start * SCALE)),
                                  kp=int(round(kp * SCALE)), ki=max(1, int(round(ki * SCALE))),
                                  medium_step=int(round(r * SCALE)), offset=int(offset), **values))


def closed(registers):
    """The registers with the loop closed from its presets and started, as the transistor benches run it."""
    registers.loop_enable = 1
    return registers


# ---------------------------------------------------------------------------
# Jitter transfer
# ---------------------------------------------------------------------------
def coherent(frequencies, cycles):
    """Tone frequencies moved onto whole cycles of a record of the given length."""
    bins = np.maximum(np.round(np.asarray(frequencies) * cycles * T_REFERENCE), 1)
    return np.unique(bins) / (cycles * T_REFERENCE)


def transfer(plant, registers, frequencies, amplitude, cycles, settle, temperature, seed=1):
    """REF-to-FB phase transfer at each tone, one tone after another in one locked run.

    Each tone phase-modulates REF by amplitude seconds for settle plus cycles
    reference cycles, and the FB phase of the last cycles is demodulated
    against it.
    """
    tones = coherent(frequencies, cycles)
    length = settle + cycles
    k = np.arange(length)
    offsets = np.concatenate([amplitude * np.sin(2 * np.pi * tone * k * T_REFERENCE) for tone in tones])
    lead = settle
    result = run(plant, registers, lead + len(offsets), [temperature], np.concatenate([np.zeros(lead), offsets]),
                 seed=seed)
    response = []
    for index, tone in enumerate(tones):
        window = slice(lead + index * length + settle, lead + (index + 1) * length)
        carrier = np.exp(-2j * np.pi * tone * k[settle:] * T_REFERENCE)
        stimulus = np.sum(offsets[index * length + settle:(index + 1) * length] * carrier)
        output = result.outputs[window]
        response.append(np.sum((output - output.mean()) * carrier) / stimulus)
    return tones, np.array(response), result


# ---------------------------------------------------------------------------
# Temperature ramp
# ---------------------------------------------------------------------------
def ramp_profile(start, turn, rate, settle):
    """Temperature a reference cycle: settle cycles at start, then start to turn and back at rate in C/s."""
    leg = int(round(abs(turn - start) / rate / T_REFERENCE))
    out = start + (turn - start) * np.arange(leg) / leg
    return np.concatenate([np.full(settle, float(start)), out, turn - (turn - start) * np.arange(leg + 1) / leg])


# ---------------------------------------------------------------------------
# Lock point
# ---------------------------------------------------------------------------
def moved_lock_point(plant, fraction, temperature):
    """The plant with every period shortened by fraction of a fine step, so lock falls fraction of a fine code lower."""
    band = plant.band.copy()
    band[0, 0] += fraction * at_temperature(band[:, 1 + MEDIUM_BITS], temperature)
    return replace(plant, band=band)


# ---------------------------------------------------------------------------
# Phase step for the transistor benches
# ---------------------------------------------------------------------------
def linear_band(frequency, fine_gain, medium_step, medium, fine):
    """Band whose period moves linearly with the codes, through frequency at (medium, fine)."""
    period = 1.0 / frequency
    fine_period = -fine_gain * period ** 2
    medium_period = -medium_step * period ** 2
    coefficients = np.zeros((3, 10))
    coefficients[0, 1:9] = [medium_period * (1 << bit) for bit in range(8)]
    coefficients[0, 9] = fine_period
    coefficients[0, 0] = period - medium * medium_period - fine * fine_period
    return coefficients


def phase_step_errors(dco, tdc, ratio, codes, gains, step, cycles, offset_fraction=0.5):
    """Per-cycle FB - REF error in seconds after a preset phase step, on blare.logic.

    dco holds kdco_hz and r_fine_per_medium, tdc holds step_ps and
    offset_code, codes holds the preset medium and fine (fine may be
    fractional), and gains is (g, kp, ki) as the lock bench sets them. The
    DCO runs at exactly N times the reference at the preset codes, and the
    first error is the step at the first capture that the filter takes.
    """
    fine_gain = float(dco["kdco_hz"])
    r = float(dco["r_fine_per_medium"])
    lsb = float(tdc["step_ps"]) * 1e-12
    offset = int(tdc["offset_code"])
    band = linear_band(ratio * F_REFERENCE, fine_gain, fine_gain * r, codes["medium"], codes["fine"])
    plant = Plant(band=band, tdc=TdcCurve.constant(lsb, offset + offset_fraction), ratio=ratio)
    _, kp, ki = gains
    registers = closed(logic.Registers(medium=int(codes["medium"]), fine_start=int(round(codes["fine"] * SCALE)),
                                       kp=int(round(kp * SCALE)), ki=max(1, int(round(ki * SCALE))),
                                       medium_step=int(round(r * SCALE)), offset=offset))

    # The start passes a two-stage synchroniser and the first capture after
    # it had no reset before it, so the first capture that the filter takes
    # is the one registered on the edge where the logic is first primed.
    result = python_run(plant, registers, cycles + START_EDGES, [25.0], start_error=step)
    return result.errors[START_EDGES:]


# ---------------------------------------------------------------------------
# Cold start through the sequencer
# ---------------------------------------------------------------------------
# Every coarse code's period is taken to move with the codes and the
# temperature in proportion to the period of the characterised band, since
# the same ring drives every bank.

@dataclass(frozen=True)
class WholeDco:
    bank: object
    band: np.ndarray
    temperature: float

    def frequency(self, coarse, medium, fine, temperature):
        reference = band_period(self.band, 128, 32, self.temperature)
        scale = band_period(self.band, medium, fine, temperature) / reference
        return 1.0 / (self.bank.period(coarse) * scale)


IDLE_WORD = (1, (1 << logic.STAGES) - 1, 15, 1)


def cold_start(dco, tdc, ratio, temperature, cycles, registers=None, divider_top=math.inf, unit=None):
    """Reference cycles from start to the lock flag through the sequencer, or None when it never locks.

    The DCO runs only while enabled. The divider counts DCO edges from its
    release, and a release is retimed to the first DCO edge after the next
    REF edge, so the first FB edge lands within a DCO period of a REF edge.
    Returns the cycle count, the logic and the per-cycle states.
    """
    if unit is None:
        registers = registers or logic.Registers()
        registers.mode, registers.start, registers.divider_select = logic.MODE_SEQUENCER, 1, ratio - 14
        unit = logic.Logic(registers)
    table = phase_table(ratio - 14)
    coefficients = tdc.coefficients()
    theta = 0.0
    origin = None
    released = False
    states = []
    for k in range(cycles):
        start = (k - 0.5) * T_REFERENCE
        running = unit.enable
        frequency = dco.frequency(unit.coarse, unit.medium, unit.fine, temperature) if running else 0.0
        counted = min(frequency, divider_top)

        # divider release, retimed to REF
        if unit.divider_reset_n and not released and running:
            edge = math.ceil(theta + counted * 0.5 * T_REFERENCE)
            origin = edge
            released = True
        elif not unit.divider_reset_n:
            released, origin = False, None

        if origin is None or counted == 0.0:
            word, phase, wrap = IDLE_WORD, 0, 0
        else:
            at_reference = theta + counted * 0.5 * T_REFERENCE - origin
            nearest = ratio * round(at_reference / ratio)
            error = (nearest - at_reference) / counted
            word = tdc_convert(error, coefficients, temperature, python_units(unit)) if nearest > 0 else IDLE_WORD
            count = max(math.ceil(at_reference), 0)
            phase, wrap = divider_capture(count, ratio, table)
        unit.edge(*word, phase=int(phase), wrap=int(wrap))
        theta += counted * T_REFERENCE
        states.append(unit.state)
        if unit.lock:
            return k + 1, unit, states
        if unit.state == logic.FAILED:
            return None, unit, states
    return None, unit, states
