#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# divider.py   Divider bench: ratio, capture, wrap count and restart
# ---------------------------------------------------------------------------
from math import gcd
from pathlib import Path

import numpy as np

import clockpath
from blare import clocking
from blare.runtime import cpu_seconds
from blare.waveform import crossings

TEMPLATE = Path(__file__).with_name("divider.sp")
CELLS = ["div_prescaler", "div_counter", "div_sync", "div_start", "div_wrap", "div_latch", "retime", "refbuf"]
PH_BITS = [f"PH{bit}" for bit in range(5)]
W_BITS = [f"W{bit}" for bit in range(clocking.WRAP_BITS)]
VECTORS = ["CK", "REF", "RSTB", "TC", "FB"] + PH_BITS + W_BITS

# Fastest clock each corner must divide
CLOCK_HZ = {"slow": 7.3e9}
CLOCK_HZ_OTHERS = 6.2e9

POINTS_PER_CYCLE = 50
REF_AFTER_EDGE = 0.25
REF_EDGE = 40e-12
REFBUF_DELAY = 20e-12
FIRST_REF_EDGE = 2
SPARE_CAPTURES = 3
AMBIGUOUS = 0.15
CLOCK_CROSSING = 7.5e-12

# REF offsets from the sampling CK edge, for the capture sweep
SWEEP_OFFSETS = (-12e-12, -6e-12, 0.0, 6e-12, 12e-12, 18e-12)
SWEEP_SWALLOW = 4
SWEEP_EDGE = 8
LOGIC_SAMPLE = 1.6e-9

# Restart on frequency: REF phases against CK, in CK periods from a rising edge
REF_HZ = 312.5e6
RESTART_SWALLOWS = (2, 4)
RESTART_PHASES = (0.0, 0.3, 0.5, 0.8)
RESTART_EDGE = 6
RESTART_LIMIT_PERIODS = 2.0


def clock_hz(corner):
    process = corner.split("_")[0]
    return CLOCK_HZ.get(process, CLOCK_HZ_OTHERS)


def ref_step(ratio):
    """REF period in clock periods, prime to N so that PH visits every count."""
    for step in (5, 7, 9, 11):
        if gcd(step, ratio) == 1:
            return step
    raise clockpath.BenchError(f"no REF step suits N = {ratio}")


def run_deck(env, name, swallow, period, ref_period, ref_at, release, stop, power_from):
    """One run; ref_at is the first REF crossing at the divider, release the RSTB rise."""
    vdd = env["vdd"]
    values = {
        "HEADER": env["header"], "NETLIST": env["netlist"], "FOLDER": clockpath.leaf_folder(env["netlist"]),
        "PERIOD": f"{period:.6e}", "REF_PERIOD": f"{ref_period:.6e}",
        "REF_DELAY": f"{ref_at - REFBUF_DELAY - REF_EDGE / 2:.6e}",
        "S0_IN": f"{vdd * (1 - (swallow & 1)):.4f}", "S1_IN": f"{vdd * (1 - (swallow >> 1 & 1)):.4f}",
        "S2_IN": f"{vdd * (1 - (swallow >> 2 & 1)):.4f}", "RELEASE": f"{release:.6e}",
        "STOP": f"{stop:.6e}", "STEP": f"{period / POINTS_PER_CYCLE:.4e}",
        "POWER_FROM": f"{power_from:.6e}", "NAME": name, "VDD": f"{vdd:.4f}",
    }
    output = clockpath.run(env, name, clockpath.fill(TEMPLATE, values))
    current = clockpath.measures(output, ["divider_current"])["divider_current"]
    return clockpath.waves(env, name, VECTORS), -current * vdd


# ---------------------------------------------------------------------------
# Captures
# ---------------------------------------------------------------------------

def read_word(waves, time, vdd):
    """PH code and W word as the logic reads them at one time."""
    levels = {name: float(np.interp(time, *waves[name])) for name in PH_BITS + W_BITS}
    code = clocking.phase_code([int(levels[name] > vdd / 2) for name in PH_BITS])
    wrap = clocking.wrap_word([int(levels[name] > vdd / 2) for name in W_BITS])
    rail = max(min(abs(level), abs(vdd - level)) for level in levels.values())
    return code, wrap, rail


def restart_edges(waves, vdd):
    """Clock rising edges, the REF edge that restarts the divider and the first launch edge."""
    half = vdd / 2
    clock = crossings(*waves["CK"], half, "rise")
    falls = crossings(*waves["CK"], half, "fall")
    release = crossings(*waves["RSTB"], half, "rise")
    if len(release) != 1:
        raise clockpath.BenchError(f"RSTB rose {len(release)} times")
    refs = crossings(*waves["REF"], half, "rise")
    strobe = refs[refs > release[0]]
    if len(strobe) == 0:
        raise clockpath.BenchError("no REF edge after the release")
    if np.interp(release[0], *waves["REF"]) > half:
        raise clockpath.BenchError("RSTB rose while REF was high")
    tc_rise = crossings(*waves["TC"], half, "rise")
    tc_rise = tc_rise[tc_rise < clock[-2]]
    if len(tc_rise) == 0:
        raise clockpath.BenchError("TC never rose")
    if tc_rise[0] < strobe[0]:
        raise clockpath.BenchError("TC rose before the restart")
    launches = clocking.launch_edges(clock, tc_rise) + 1
    sampling = falls[falls > strobe[0]][0]
    first_rise = int(np.searchsorted(clock, sampling))
    return clock, strobe[0], first_rise, launches


def check_captures(waves, swallow, vdd, sample_after, skip_ambiguous=False):
    """Every capture against the clock edges: PH count, W against TC edges, and both together.

    The held divider stands at count 0, so the edge before the first one
    after the restart counts as a launch that does not step W.
    """
    ratio = clocking.division_ratio(swallow)
    clock, strobe, first_rise, launches = restart_edges(waves, vdd)
    period = clock[1] - clock[0]
    starts = np.concatenate([[first_rise - 1], launches])
    refs = crossings(*waves["REF"], vdd / 2, "rise")
    result = dict(ph_errors=0, wrap_errors=0, elapsed_errors=0, held=set(), seen=set(), rail=0.0, ambiguous=0)
    previous = None
    for ref in refs:
        sample = ref + sample_after
        if sample > waves["PH0"][0][-1]:
            break
        code, wrap, rail = read_word(waves, sample, vdd)
        result["rail"] = max(result["rail"], rail)
        if ref <= strobe:
            result["held"].add((code, wrap))
            continue
        if len(result["held"]) != 1:
            raise clockpath.BenchError(f"S = {swallow}: PH and W read {sorted(result['held'])} while held")
        held_wrap = next(iter(result["held"]))[1]
        counts, margin = clocking.nearest_counts(clock, starts, [ref], ratio)
        if margin[0] < AMBIGUOUS:
            if not skip_ambiguous:
                raise clockpath.BenchError(f"S = {swallow}: REF at {ref:.4e} s is too near a clock midpoint")
            result["ambiguous"] += 1
            previous = None
            continue
        nearest = int(np.searchsorted(clock, ref - period / 2))
        wraps = int(np.sum(launches <= nearest))
        try:
            found = clocking.phase_count(code, swallow)
        except ValueError:
            found = -1
        result["ph_errors"] += int(found != counts[0])
        result["seen"].add(int(counts[0]))
        result["wrap_errors"] += int(wrap != (held_wrap + wraps) % clocking.WRAP_MODULUS)
        if previous is not None and found >= 0:
            elapsed = clocking.cycles_between(previous[0], (code, wrap), swallow)
            result["elapsed_errors"] += int(elapsed != nearest - previous[1])
        previous = ((code, wrap), nearest) if found >= 0 else None
    return result


# ---------------------------------------------------------------------------
# Counting at the fastest clock
# ---------------------------------------------------------------------------

def count_run(env, swallow, frequency):
    ratio = clocking.division_ratio(swallow)
    period = 1 / frequency
    step = ref_step(ratio)

    # REF a quarter period after a clock edge; RSTB rises while REF is low
    ref_at = (FIRST_REF_EDGE + REF_AFTER_EDGE) * period
    release = ref_at + (step + 0.75 * step) * period
    stop = release + (ratio + SPARE_CAPTURES + 2) * step * period
    waves, power = run_deck(env, f"divider_s{swallow}", swallow, period, step * period, ref_at, release, stop,
                            release + 2 * ratio * period)
    return waves, power


def check_count(waves, swallow, frequency, vdd):
    ratio = clocking.division_ratio(swallow)
    period = 1 / frequency
    half = vdd / 2

    def edges(name, edge="rise"):
        return crossings(*waves[name], half, edge)

    clock = edges("CK")
    tc_rise, tc_fall, fb_rise = (trace[trace < clock[-1]] for trace in (edges("TC"), edges("TC", "fall"), edges("FB")))
    if len(tc_rise) < 3 or len(fb_rise) < 3:
        raise clockpath.BenchError(f"S = {swallow}: TC rose {len(tc_rise)} and FB {len(fb_rise)} times")

    # ratio
    counts = np.concatenate([clocking.cycle_counts(clock, tc_rise), clocking.cycle_counts(clock, fb_rise)])
    worst = int(counts[np.argmax(np.abs(counts - ratio))])

    # TC width and delay from its launch edge
    widths = [fall - rise for rise in tc_rise for fall in tc_fall[tc_fall > rise][:1]]
    rise_delay = tc_rise - clock[clocking.launch_edges(clock, tc_rise)]
    fall_delay = tc_fall - clock[clocking.launch_edges(clock, tc_fall)]
    delays = np.concatenate([rise_delay, fall_delay])

    # restart: the first FB leaves N rising edges after the edge that samples REF
    _, _, first_rise, launches = restart_edges(waves, vdd)
    fb_launch = clocking.launch_edges(clock, fb_rise)
    latency = int(fb_launch[0]) - first_rise + 1

    captures = check_captures(waves, swallow, vdd, ref_step(ratio) * period / 2)
    return dict(count=worst, widths=np.array(widths) / period, delays=delays, latency=latency,
                ph_errors=captures["ph_errors"], wrap_errors=captures["wrap_errors"],
                elapsed_errors=captures["elapsed_errors"], ph_missing=ratio - len(captures["seen"]),
                held_code=next(iter(captures["held"]))[0])


# ---------------------------------------------------------------------------
# Restart with the clock on frequency
# ---------------------------------------------------------------------------

def restart_run(env, swallow, frequency, phase, tag):
    """Distance of the first FB edge from the REF edge after the restarting one."""
    ratio = clocking.division_ratio(swallow)
    period = 1 / frequency
    ref_period = ratio * period
    vdd = env["vdd"]

    # RSTB rises while REF is low, as it does on a CKR edge
    ref_at = (RESTART_EDGE + phase) * period + CLOCK_CROSSING
    release = 2 * period
    stop = ref_at + ref_period + 2.5 * period
    waves, _ = run_deck(env, f"divider_restart_{tag}", swallow, period, ref_period, ref_at, release, stop, release)

    fb = crossings(*waves["FB"], vdd / 2, "rise")
    refs = crossings(*waves["REF"], vdd / 2, "rise")
    _, strobe, _, _ = restart_edges(waves, vdd)
    if len(fb) == 0:
        raise clockpath.BenchError(f"restart {tag}: FB never rose")
    target = refs[refs > strobe + ref_period / 2]
    if len(target) == 0:
        raise clockpath.BenchError(f"restart {tag}: no REF edge after the restarting one")
    distance = fb[0] - target[0]
    captures = check_captures(waves, swallow, vdd, 1.5 * period + 0.05e-9, skip_ambiguous=True)
    return distance, period, captures


def restart_cases(corner):
    """Clock and swallow of each restart run: on frequency at the corner, and at 7.3 GHz at slow."""
    cases = [(swallow, clocking.division_ratio(swallow) * REF_HZ) for swallow in RESTART_SWALLOWS]
    if corner.split("_")[0] in CLOCK_HZ:
        cases.append((SWEEP_SWALLOW, CLOCK_HZ[corner.split("_")[0]]))
    return cases


# ---------------------------------------------------------------------------
# Capture close to the sampling edge
# ---------------------------------------------------------------------------

def capture_sweep(env, frequency):
    """PH and W read together when REF lands by the edge that samples count N - 1 or 0.

    REF restarts the divider on a rising CK edge, and its next edge comes
    half a clock period before the launch edge, plus an offset, so that it
    is sampled on the falling edge where the capture either ends with count
    N - 1 and the old W or with count 0 and the new W. PH and W are read
    1.6 ns after REF, as the logic does.
    """
    ratio = clocking.division_ratio(SWEEP_SWALLOW)
    period = 1 / frequency
    vdd = env["vdd"]
    worst, mixed = 0.0, 0
    for step, offset in enumerate(SWEEP_OFFSETS):
        ref_at = SWEEP_EDGE * period + CLOCK_CROSSING
        ref_period = (ratio - 0.5) * period + offset
        release = ref_at - 5 * period
        stop = ref_at + ref_period + LOGIC_SAMPLE + 0.1e-9
        waves, _ = run_deck(env, f"divider_sweep{step}", SWEEP_SWALLOW, period, ref_period, ref_at, release, stop,
                            release)
        refs = crossings(*waves["REF"], vdd / 2, "rise")
        if len(refs) != 2:
            raise clockpath.BenchError(f"REF rose {len(refs)} times in capture sweep run {step}")
        held_code, held_wrap, rail = read_word(waves, refs[0] + ref_period / 2, vdd)
        code, wrap, rail_late = read_word(waves, refs[1] + LOGIC_SAMPLE, vdd)
        if held_code != clocking.HOLD_CODE:
            raise clockpath.BenchError(f"capture sweep run {step} read PH {held_code} while held")
        expected = {(clocking.phase_codes(SWEEP_SWALLOW)[ratio - 1], held_wrap),
                    (clocking.phase_codes(SWEEP_SWALLOW)[0], (held_wrap + 1) % clocking.WRAP_MODULUS)}
        mixed += int((code, wrap) not in expected)
        worst = max(worst, rail_late)
    return worst, mixed


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def worst(values, nominal):
    """The value furthest from nominal, so that one odd run shows."""
    return max(values, key=lambda value: abs(value - nominal))


def bench():
    swallow_help = dict(type=int, action="append", help="swallow count to run, all five by default")
    env = clockpath.environment("divider", CELLS, "Divider block bench", {"--swallow": swallow_help})
    frequency = clock_hz(env["corner"])
    results, powers = {}, []
    for swallow in env["args"].swallow or range(clocking.SWALLOW_MAX + 1):
        waves, power = count_run(env, swallow, frequency)
        results[swallow] = check_count(waves, swallow, frequency, env["vdd"])
        powers.append(power)

    figures = {"clock_ghz": frequency / 1e9}
    figures.update({f"ratio_s{s}": results[s]["count"] for s in results})
    figures.update({
        "tc_width_min_cycles": min(r["widths"].min() for r in results.values()),
        "tc_delay_max_ps": max(r["delays"].max() for r in results.values()) * 1e12,
        "tc_delay_min_ps": min(r["delays"].min() for r in results.values()) * 1e12,
        "ph_errors": sum(r["ph_errors"] for r in results.values()),
        "ph_missing_counts": sum(r["ph_missing"] for r in results.values()),
        "wrap_errors": sum(r["wrap_errors"] for r in results.values()),
        "elapsed_errors": sum(r["elapsed_errors"] for r in results.values()),
        "held_ph_code": worst([r["held_code"] for r in results.values()], clocking.HOLD_CODE),
        "restart_latency_error_edges": worst([r["latency"] - clocking.division_ratio(s)
                                              for s, r in results.items()], 0),
        "power_uw": max(powers) * 1e6,
    })
    failures = [f"ratio_s{s}" for s in results if results[s]["count"] != clocking.division_ratio(s)]
    failures += [name for name in ("ph_errors", "ph_missing_counts", "wrap_errors", "elapsed_errors",
                                   "restart_latency_error_edges") if figures[name]]
    if figures["held_ph_code"] != clocking.HOLD_CODE:
        failures.append("held_ph_code")

    if not env["args"].swallow:
        distances, errors, ambiguous = [], 0, 0
        for swallow, clock in restart_cases(env["corner"]):
            for index, phase in enumerate(RESTART_PHASES):
                tag = f"s{swallow}_{clock / 1e9:.2f}ghz_{index}"
                distance, period, captures = restart_run(env, swallow, clock, phase, tag)
                distances.append(distance / period)
                print(f"restart_{tag}_fb_offset_ps = {distance * 1e12:.2f}")
                errors += captures["ph_errors"] + captures["wrap_errors"] + captures["elapsed_errors"]
                ambiguous += captures["ambiguous"]
        rail, mixed = capture_sweep(env, frequency)
        distances = np.array(distances)
        figures.update({
            "restart_fb_offset_max_periods": float(np.max(np.abs(distances))),
            "restart_fb_offset_spread_periods": float(np.ptp(distances)),
            "restart_capture_errors": errors,
            "restart_ambiguous_captures": ambiguous,
            "sweep_mixed_captures": mixed,
            "ph_rail_error_mv": rail * 1e3,
        })
        if figures["restart_fb_offset_max_periods"] > RESTART_LIMIT_PERIODS:
            failures.append("restart_fb_offset_max_periods")
        failures += [name for name in ("restart_capture_errors", "sweep_mixed_captures") if figures[name]]
    figures["cpu_s"] = cpu_seconds()
    clockpath.report(list(figures.items()))
    if failures:
        raise clockpath.BenchError(f"failed: {', '.join(failures)}")


if __name__ == "__main__":
    clockpath.main(bench)
