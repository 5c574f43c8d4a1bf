#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py   Loop model fitted to the blocks at the corner
# ---------------------------------------------------------------------------
import importlib.util
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from blare import logic, measure, model_linear, model_loop  # noqa: E402
from blare.dco import FINE_CODES  # noqa: E402
from blare.model_plant import TEMPERATURES, CoarseBank, DcoBand, DcoNoise, TdcCurve, at_temperature  # noqa: E402
from blare.runtime import cpu_seconds  # noqa: E402

# ---------------------------------------------------------------------------
# Plan and run lengths
# ---------------------------------------------------------------------------
RATIOS           = (14, 16, 18)
TRANSFER_RATIO   = 16
WORKERS          = 2
DCO_CYCLES       = 3
TDC_TEMPERATURES = (-40.0, 125.0)
LSB_GUESS_PS     = {"typical": 2.3, "slow": 3.4, "fast": 1.6}
TDC_NEAR_LSB     = (-1.1, -0.9, -0.7, -0.5, -0.3, -0.1, 0.1, 0.3, 0.5, 0.7, 0.9)
TDC_FAR_LSB      = (3.3, -5.6, 9.45, -12.7)
TDC_GRID         = 2001
TDC_ZEROS        = 40

TONES_HZ         = (0.3e6, 0.6e6, 1e6, 1.5e6, 2e6, 2.5e6, 3e6, 3.5e6, 4e6, 4.5e6, 5e6, 5.5e6, 6e6, 7e6, 8e6, 9e6,
                    10e6, 12e6, 15e6, 20e6, 25e6, 30e6, 40e6, 50e6, 70e6)
TONE_AMPLITUDE   = 1e-12
TONE_CYCLES      = 1 << 15
TONE_SETTLE      = 3000
ACQUIRE_CYCLES   = 3000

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
           "tdc": tdc.coefficients().tolist(),
           "bands": {str(coarse): band.coefficients().tolist() for coarse, band in bands.items()}}
    path.write_text(json.dumps(fit, indent=1) + "\n")


def temperature_header(env, temperature):
    """The corner's header with the temperature of this deck after it, since the later .temp wins."""
    path = env["dir"] / f"header_{temperature:+.0f}.spice"
    path.write_text(f'.include "{env["SIGNOFF_HEADER"]}"\n.temp {temperature:g}\n')
    return path


def label(temperature):
    return f"{'m' if temperature < 0 else 'p'}{abs(temperature):.0f}c"


def in_parallel(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda job: job(), jobs))


# ---------------------------------------------------------------------------
# DCO at three temperatures
# ---------------------------------------------------------------------------
def coarse_points():
    return [(0, 128, 32)] + [(1 << bit, 128, 32) for bit in range(5)]


def band_points(coarse):
    medium = [(coarse, 0, 32)] + [(coarse, 1 << bit, 32) for bit in range(8)]
    return medium + [(coarse, 128, 0), (coarse, 128, FINE_CODES - 1)]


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
    periods = dco_run(dco_bench, env, temperature, "dco_coarse", coarse_points())
    return CoarseBank.from_periods(temperature, {point[0]: period for point, period in periods.items()})


def dco_bands(tables, chosen, temperatures):
    bands = {}
    for coarse in chosen:
        per_temperature = [{point[1:]: table[point] for point in band_points(coarse)} for table in tables]
        bands[coarse] = DcoBand.from_periods(coarse, temperatures, per_temperature)
    return bands


# ---------------------------------------------------------------------------
# TDC at both ends of the ramp
# ---------------------------------------------------------------------------
def tdc_errors(guess):
    """Close steps across the arbiter's zero, which fix it and the zero code, and four far ones for the step."""
    return np.array(TDC_NEAR_LSB) * guess, np.array(TDC_FAR_LSB) * guess


def fit_tdc(errors, signs, raws):
    """Step, late and early offset pulses in LSB, arbiter zero and fit margin that explain every conversion.

    A conversion reads raw = floor(|e - zero|/step + offset) with the sign
    of e - zero and the offset of that sign. The signs bound the zero. For
    each zero and step the raw codes of each sign leave a range of offsets,
    and the widest narrower range wins, each offset taken at the middle of
    its range. A negative width is the worst misfit in LSB.
    """
    errors = np.asarray(errors, dtype=float)
    signs = np.asarray(signs)
    raws = np.asarray(raws, dtype=float)
    if not len(errors) == len(signs) == len(raws):
        raise BenchError(f"{len(errors)} conversions, {len(signs)} signs and {len(raws)} codes")
    late = signs == 1
    if min(np.count_nonzero(late), np.count_nonzero(~late)) < 2:
        raise BenchError("the fit needs two conversions or more on each side of the arbiter")
    below, above = errors[~late].max(), errors[late].min()
    if below >= above:
        raise BenchError(f"the arbiter takes both sides between {above * 1e12:.3f} and {below * 1e12:.3f} ps")

    best = (-np.inf,)
    for zero in np.linspace(below, above, TDC_ZEROS + 2)[1:-1]:
        sizes = np.abs(errors - zero)
        slope = np.polyfit(sizes, raws, 1)[0]
        if not slope > 0:
            raise BenchError("the raw code does not rise with the error")
        steps = np.linspace(0.7, 1.4, TDC_GRID) / slope
        ranges = []
        for side in (late, ~late):
            low = np.max(raws[side][None, :] - sizes[side][None, :] / steps[:, None], axis=1)
            high = np.min(raws[side][None, :] + 1 - sizes[side][None, :] / steps[:, None], axis=1)
            ranges.append((low, high))
        width = np.minimum(*(high - low for low, high in ranges))
        widest = np.flatnonzero(width >= width.max() - 1e-9)
        index = int(widest[len(widest) // 2])
        if width[index] > best[0] + 1e-9:
            offsets = [0.5 * (low[index] + high[index]) for low, high in ranges]
            best = (float(width[index]), steps[index], *offsets, zero)
    width, step, late_offset, early_offset, zero = best
    return step, late_offset, early_offset, zero, width


def tdc_run(env, tdc_bench, temperature):
    near, far = tdc_errors(LSB_GUESS_PS.get(env["corner"], 2.5) * 1e-12)
    local = tdc_bench.environment() | {"header": temperature_header(env, temperature),
                                       "dir": env["dir"] / f"tdc_{temperature:+.0f}"}
    local["dir"].mkdir(exist_ok=True)
    try:
        rows = tdc_bench.convert(local, [near, np.sort(far)], "gain", 1, careful=(0,))
    except RuntimeError as error:
        raise BenchError(f"TDC at {temperature:g} C: {error}") from None
    captures = [logic.classify(row["sign"], row["samples"], row["lap"], row["done"], 0) for row in rows]
    bad = [f"{row['error_ps']:.3f}" for row, capture in zip(rows, captures) if capture.kind != logic.VALID]
    if bad:
        raise BenchError(f"TDC at {temperature:g} C: conversions at {', '.join(bad)} ps are not valid")
    measured = np.array([row["error_ps"] for row in rows]) * 1e-12
    return fit_tdc(measured, [row["sign"] for row in rows], [capture.raw for capture in captures])


def tdc_curve(temperatures, fits):
    return TdcCurve.from_points(temperatures, *([fit[i] for fit in fits] for i in range(4)))


def characterise(env, select, dco_temperatures, tdc_temperatures, ratios):
    """Coarse bank at the calibration temperature, then the bands of the given ratios and the TDC, two decks at a time."""
    dco_bench = bench_module("dco_bench", "benches", "dco", "run.py")
    tdc_bench = bench_module("tdc_bench", "benches", "tdc", "run.py")
    bank = dco_bank(env, dco_bench, select)
    choice = {ratio: bank.nearest(ratio * model_loop.F_REFERENCE) for ratio in RATIOS}
    chosen = sorted({choice[ratio] for ratio in ratios})
    points = [point for coarse in chosen for point in band_points(coarse)]

    jobs = [lambda t=t: dco_run(dco_bench, env, t, f"dco_bands_{t:+.0f}", points) for t in dco_temperatures]
    jobs += [lambda t=t: tdc_run(env, tdc_bench, t) for t in tdc_temperatures]
    results = in_parallel(jobs)
    bands = dco_bands(results[:len(dco_temperatures)], chosen, dco_temperatures)
    fits = results[len(dco_temperatures):]
    return bank, bands, choice, fits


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
        result = phase_noise.characterise(folder, os.environ.copy(), codes)
        level = 10 ** (np.asarray(phase_noise.phase_noise_dbc_hz(result, offsets), dtype=float) / 10)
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
    """Plant and the registers that the sequencer would leave after calibrating at this temperature."""
    band = bands[choice[ratio]]
    plant = model_loop.Plant(band=band.coefficients(), tdc=tdc, ratio=ratio, reference_jitter=REFERENCE_JITTER)
    if noise is not None:
        plant = model_loop.replace(plant, noise=noise)
    medium = model_loop.calibrated_codes(plant, temperature)
    offset = tdc.register(temperature)
    g = model_loop.measured_gain(plant, medium, temperature, offset, seed=SEED)
    r = band.medium_step(medium, 32, temperature) / band.fine_gain(medium, 32, temperature)
    registers = model_loop.loop_registers(g, r, medium, 32, offset)
    return plant, registers, g, r


def phase_gain(plant, registers, temperature):
    """g of the mean TDC slope, K Tref^2 / (N step), at the calibrated codes."""
    fine_gain = plant.frequency(registers.medium, 33, temperature) - plant.frequency(registers.medium, 32, temperature)
    step = float(at_temperature(plant.tdc.step, temperature))
    return fine_gain * model_loop.T_REFERENCE ** 2 / (plant.ratio * step)


def transfer_figures(plant, registers, temperature):
    tones, response, _ = model_loop.transfer(plant, registers, TONES_HZ, TONE_AMPLITUDE, TONE_CYCLES, TONE_SETTLE,
                                             temperature, seed=SEED)
    return tones, response, measure.closed_loop_figures(tones, response)


def ramp_figures(bands, choice, tdc, ratio):
    plant, registers, _, _ = setup(bands, choice, tdc, ratio, RAMP_LOW)
    profile = model_loop.ramp_profile(RAMP_LOW, RAMP_HIGH, RAMP_RATE, RAMP_SETTLE)
    return model_loop.run(plant, registers, len(profile), profile, seed=SEED, measure_from=RAMP_SETTLE, record=False)


def cold_start_cycles(bank, bands, choice, tdc, ratio, temperature):
    """Cycles from start to lock through the sequencer, with the offset register at the TDC's trimmed value."""
    band = bands[choice[ratio]]
    dco = model_loop.WholeDco(bank=bank, band=band.coefficients(), temperature=bank.temperature)
    registers = logic.Registers(offset=tdc.register(temperature))
    cycles, unit, _ = model_loop.cold_start(dco, tdc, ratio, temperature, COLD_CYCLES, registers=registers)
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
        plan = temperature, (temperature,), (temperature,), (TRANSFER_RATIO,)
    else:
        plan = RAMP_LOW, TEMPERATURES, TDC_TEMPERATURES, RATIOS
    bank, bands, choice, fits = characterise(env, *plan)
    tdc_temperatures = plan[2]
    tdc = tdc_curve(tdc_temperatures, fits)
    for t, (step, late, early, zero, margin) in zip(tdc_temperatures, fits):
        print(f"tdc_step_ps_{label(t)} = {step * 1e12:.4f}")
        print(f"tdc_offset_late_lsb_{label(t)} = {late:.3f}")
        print(f"tdc_offset_early_lsb_{label(t)} = {early:.3f}")
        print(f"tdc_zero_ps_{label(t)} = {zero * 1e12:.3f}")
        print(f"tdc_fit_margin_lsb_{label(t)} = {margin:.3f}")
    for ratio in RATIOS:
        print(f"coarse_n{ratio} = {choice[ratio]}")
    write_fit(env["dir"] / "model_fit.json", bank, bands, choice, tdc)

    # loop at the corner temperature, N = 16
    plant, registers, g, r = setup(bands, choice, tdc, TRANSFER_RATIO, temperature)
    f0 = TRANSFER_RATIO * model_loop.F_REFERENCE
    print(f"g_measured_lsb = {g:.5f}")
    print(f"r_fine_per_medium = {r:.3f}")
    print(f"zero_code_lsb = {tdc.zero_code_width(temperature):.3f}")

    if nominal:
        codes = (choice[TRANSFER_RATIO], registers.medium, 32)
        thermal, flicker, noise, reference = measured_noise(env, codes, f0)
        source = "DCO and refbuf noise from their own characterisation"
    else:
        thermal, noise = budget_noise(plant, registers, g)
        flicker, reference = 0.0, REFERENCE_JITTER
        source = "DCO noise at the plan's budget"
    plant = model_loop.replace(plant, noise=noise, reference_jitter=reference)
    print(f"dco_thermal_dbc_1mhz = {10 * math.log10(thermal / 1e12):.2f}")
    print(f"dco_flicker_corner_mhz = {flicker / thermal / 1e6:.4f}")
    print(f"reference_jitter_fs = {reference * 1e15:.2f}")

    # jitter transfer, time domain with the noise on, and the linear loop
    tones, response, figures = transfer_figures(plant, registers, temperature)
    kp, ki = registers.kp / model_loop.SCALE, registers.ki / model_loop.SCALE
    dense = np.logspace(5, 8, 3000)
    mean_gain = phase_gain(plant, registers, temperature)
    linear = measure.closed_loop_figures(dense, model_linear.closed_loop(dense, mean_gain, kp, ki))
    print(f"g_mean_slope_lsb = {mean_gain:.5f}")
    print(f"bandwidth_mhz = {figures.bandwidth / 1e6:.4f}")
    print(f"peaking_db = {figures.peaking_db:.4f}")
    print(f"linear_bandwidth_mhz = {linear.bandwidth / 1e6:.4f}")
    print(f"linear_peaking_db = {linear.peaking_db:.4f}")
    np.savetxt(env["dir"] / "transfer.csv", np.column_stack([tones, np.abs(response), np.angle(response)]),
               delimiter=",", header="frequency_hz,magnitude,phase_rad", comments="")

    if nominal:
        frequencies, density = jitter_run(plant, registers, temperature)
        jitter = measure.integrated_jitter(frequencies, density, *JITTER_BAND)
        print(f"jitter_ps = {jitter * 1e12:.4f}")
        sources = sources_by_transfer(frequencies, plant, registers, g, thermal, flicker, temperature)
        noise_plot(env["dir"] / "phase_noise_by_source.png", frequencies, density, sources, f0,
                   f"Output phase noise, model fitted at {env['corner']} (schematic), N = {TRANSFER_RATIO}\n"
                   f"sources through the linear loop, {source}")
    else:
        # temperature ramp from calibration at its start, the worst of the three ratios
        ramps = [ramp_figures(bands, choice, tdc, ratio) for ratio in RATIOS]
        for ratio, ramp in zip(RATIOS, ramps):
            print(f"ramp_peak_error_ps_n{ratio} = {ramp.peak * 1e12:.3f}")
            print(f"ramp_carries_n{ratio} = {ramp.carries}")
        print(f"ramp_slips = {max(ramp.slips for ramp in ramps)}")
        print(f"ramp_lol_flags = {max(ramp.losses for ramp in ramps)}")
        print(f"ramp_peak_error_ps = {max(ramp.peak for ramp in ramps) * 1e12:.3f}")

        # cold start at the corner temperature through the sequencer
        times = []
        for ratio in COLD_RATIOS:
            cycles, unit = cold_start_cycles(bank, bands, choice, tdc, ratio, temperature)
            print(f"cold_start_state_n{ratio} = {unit.state}")
            print(f"cold_start_coarse_n{ratio} = {unit.coarse}")
            if cycles is None:
                print(f"model bench: the cold start at N = {ratio} ended in state {logic.STATES[unit.state]} with "
                      f"failure {logic.FAILURES[unit.failure]} and no lock", file=sys.stderr)
            else:
                print(f"lock_time_us_n{ratio} = {cycles * model_loop.T_REFERENCE * 1e6:.4f}")
                times.append(cycles * model_loop.T_REFERENCE * 1e6)
        if len(times) == len(COLD_RATIOS):
            print(f"lock_time_us = {max(times):.4f}")

    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
