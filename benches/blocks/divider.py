#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# divider.py   Divider bench: ratio, TC, reset and phase capture
# ---------------------------------------------------------------------------
from math import gcd
from pathlib import Path

import numpy as np

import clockpath
from blare import clocking
from blare.waveform import crossings

TEMPLATE = Path(__file__).with_name("divider.sp")
CELLS = ["div_prescaler", "div_counter", "div_sync", "div_latch", "retime", "refbuf"]
VECTORS = ["CK", "REF", "RSTB", "TC", "FB", "PH0", "PH1", "PH2", "PH3", "PH4"]

# Fastest clock each corner must divide
CLOCK_HZ = {"slow": 7.3e9}
CLOCK_HZ_OTHERS = 6.2e9

POINTS_PER_CYCLE = 50
REF_AFTER_EDGE = 0.25
REF_EDGE = 40e-12
REFBUF_DELAY = 20e-12
RESET_REF_EDGES = 2
SPARE_CAPTURES = 3
AMBIGUOUS = 0.15

# REF offsets from the sampling CK edge, for the capture sweep at the real REF rate
SWEEP_OFFSETS = (-12e-12, -6e-12, 0.0, 6e-12, 12e-12, 18e-12)
SWEEP_SWALLOW = 4
SWEEP_EDGE = 8
REF_PERIOD = 3.2e-9
LOGIC_SAMPLE = 1.6e-9


def clock_hz(corner):
    process = corner.split("_")[0]
    return CLOCK_HZ.get(process, CLOCK_HZ_OTHERS)


def ref_step(ratio):
    """REF period in clock periods, prime to N so that PH visits every count."""
    for step in (5, 7, 9, 11):
        if gcd(step, ratio) == 1:
            return step
    raise clockpath.BenchError(f"no REF step suits N = {ratio}")


# ---------------------------------------------------------------------------
# One swallow count
# ---------------------------------------------------------------------------

def simulate(env, swallow, frequency):
    ratio = clocking.division_ratio(swallow)
    period = 1 / frequency
    step = ref_step(ratio)
    vdd = env["vdd"]

    # REF lands a quarter period after a clock edge, RSTB early in a period
    ref_delay = (RESET_REF_EDGES + REF_AFTER_EDGE) * period - REFBUF_DELAY - REF_EDGE / 2
    release_edge = RESET_REF_EDGES + step + step // 2
    release = (release_edge + 0.2) * period
    stop = release + (ratio + SPARE_CAPTURES + 1) * step * period

    values = {
        "HEADER": env["header"], "NETLIST": env["netlist"], "FOLDER": clockpath.leaf_folder(env["netlist"]),
        "PERIOD": f"{period:.6e}", "REF_PERIOD": f"{step * period:.6e}", "REF_DELAY": f"{ref_delay:.6e}",
        "S0_IN": f"{vdd * (1 - (swallow & 1)):.4f}", "S1_IN": f"{vdd * (1 - (swallow >> 1 & 1)):.4f}",
        "S2_IN": f"{vdd * (1 - (swallow >> 2 & 1)):.4f}", "RELEASE": f"{release:.6e}",
        "STOP": f"{stop:.6e}", "STEP": f"{period / POINTS_PER_CYCLE:.4e}",
        "POWER_FROM": f"{release + 2 * ratio * period:.6e}", "NAME": f"divider_s{swallow}",
    }
    output = clockpath.run(env, f"divider_s{swallow}", clockpath.fill(TEMPLATE, values))
    current = clockpath.measures(output, ["divider_current"])["divider_current"]
    return clockpath.waves(env, f"divider_s{swallow}", VECTORS), -current * vdd


def check(waves, swallow, frequency, vdd):
    ratio = clocking.division_ratio(swallow)
    period = 1 / frequency
    half = vdd / 2

    def edges(name, edge="rise"):
        return crossings(*waves[name], half, edge)

    clock = edges("CK")
    tc_rise, tc_fall, fb_rise = (trace[trace < clock[-1]] for trace in (edges("TC"), edges("TC", "fall"), edges("FB")))
    release = edges("RSTB")
    if len(release) != 1:
        raise clockpath.BenchError(f"S = {swallow}: RSTB rose {len(release)} times")
    release = release[0]
    if len(tc_rise) < 3 or len(fb_rise) < 3:
        raise clockpath.BenchError(f"S = {swallow}: TC rose {len(tc_rise)} and FB {len(fb_rise)} times")
    if tc_rise[0] < release:
        raise clockpath.BenchError(f"S = {swallow}: TC rose while RSTB held the divider")

    # ratio
    counts = np.concatenate([clocking.cycle_counts(clock, tc_rise), clocking.cycle_counts(clock, fb_rise)])
    worst = int(counts[np.argmax(np.abs(counts - ratio))])

    # TC width and delay from its launch edge
    widths = [fall - rise for rise in tc_rise for fall in tc_fall[tc_fall > rise][:1]]
    launch = clocking.launch_edges(clock, tc_rise)
    rise_delay = tc_rise - clock[launch]
    fall_delay = tc_fall - clock[clocking.launch_edges(clock, tc_fall)]
    delays = np.concatenate([rise_delay, fall_delay])

    # first TC and FB after reset
    first_tc = int(np.sum((clock > release) & (clock <= tc_rise[0])))
    first_fb = int(np.sum((clock > release) & (clock <= fb_rise[0])))

    # phase capture
    fb_launch = clocking.launch_edges(clock, fb_rise)
    step_time = ref_step(ratio) * period
    errors, seen, reset_codes = 0, set(), set()
    for ref in edges("REF"):
        sample = ref + step_time / 2
        if sample > waves["PH0"][0][-1]:
            break
        index = np.searchsorted(waves["PH0"][0], sample)
        code = clocking.phase_code([int(waves[f"PH{bit}"][1][index] > half) for bit in range(5)])
        if ref < release:
            reset_codes.add(code)
            continue
        if ref < clock[fb_launch[0]] + period:
            continue
        expected, margin = clocking.nearest_counts(clock, fb_launch, [ref], ratio)
        if margin[0] < AMBIGUOUS:
            raise clockpath.BenchError(f"S = {swallow}: REF at {ref:.4e} s is too near a clock midpoint")
        try:
            found = clocking.phase_count(code, swallow)
        except ValueError:
            found = -1
        errors += int(found != expected[0])
        seen.add(int(expected[0]))
    if len(reset_codes) != 1:
        raise clockpath.BenchError(f"S = {swallow}: PH read {sorted(reset_codes)} in reset")

    return dict(count=worst, widths=np.array(widths) / period, delays=delays, first_tc=first_tc,
                first_fb=first_fb, ph_errors=errors, ph_missing=ratio - len(seen), reset_code=reset_codes.pop())


# ---------------------------------------------------------------------------
# Capture close to the sampling edge
# ---------------------------------------------------------------------------

def capture_sweep(env, frequency):
    """Worst distance of a PH level from its rail when the logic reads it.

    REF is stepped across the falling CK edge that samples it, where the
    latch window is shortest, and PH is read 1.6 ns after REF as the logic
    does.
    """
    period = 1 / frequency
    vdd = env["vdd"]
    worst = 0.0
    for step, offset in enumerate(SWEEP_OFFSETS):
        falling = (SWEEP_EDGE + 0.5) * period + 7.5e-12
        ref_delay = falling + offset - REFBUF_DELAY - REF_EDGE / 2
        stop = ref_delay + REF_EDGE + LOGIC_SAMPLE + 0.1e-9
        values = {
            "HEADER": env["header"], "NETLIST": env["netlist"], "FOLDER": clockpath.leaf_folder(env["netlist"]),
            "PERIOD": f"{period:.6e}", "REF_PERIOD": f"{REF_PERIOD:.6e}", "REF_DELAY": f"{ref_delay:.6e}",
            "S0_IN": f"{vdd * (1 - (SWEEP_SWALLOW & 1)):.4f}", "S1_IN": f"{vdd * (1 - (SWEEP_SWALLOW >> 1 & 1)):.4f}",
            "S2_IN": f"{vdd * (1 - (SWEEP_SWALLOW >> 2 & 1)):.4f}", "RELEASE": f"{period:.6e}",
            "STOP": f"{stop:.6e}", "STEP": f"{period / POINTS_PER_CYCLE:.4e}",
            "POWER_FROM": f"{ref_delay:.6e}", "NAME": f"divider_sweep{step}",
        }
        clockpath.run(env, f"divider_sweep{step}", clockpath.fill(TEMPLATE, values))
        waves = clockpath.waves(env, f"divider_sweep{step}", VECTORS)
        ref = crossings(*waves["REF"], vdd / 2, "rise")
        if len(ref) != 1:
            raise clockpath.BenchError(f"REF rose {len(ref)} times in capture sweep run {step}")
        levels = [float(np.interp(ref[0] + LOGIC_SAMPLE, *waves[f"PH{bit}"])) for bit in range(5)]
        worst = max(worst, max(min(abs(level), abs(vdd - level)) for level in levels))
    return worst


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
        waves, power = simulate(env, swallow, frequency)
        results[swallow] = check(waves, swallow, frequency, env["vdd"])
        powers.append(power)

    figures = [("clock_ghz", frequency / 1e9)]
    figures += [(f"ratio_s{s}", results[s]["count"]) for s in results]
    figures += [
        ("tc_width_min_cycles", min(r["widths"].min() for r in results.values())),
        ("tc_delay_max_ps", max(r["delays"].max() for r in results.values()) * 1e12),
        ("tc_delay_min_ps", min(r["delays"].min() for r in results.values()) * 1e12),
        ("ph_errors", sum(r["ph_errors"] for r in results.values())),
        ("ph_missing_counts", sum(r["ph_missing"] for r in results.values())),
        ("reset_ph_code", worst([r["reset_code"] for r in results.values()], 8)),
        ("reset_first_tc_edge", worst([r["first_tc"] for r in results.values()], 2)),
        ("reset_first_fb_edge", worst([r["first_fb"] for r in results.values()], 3)),
        ("power_uw", max(powers) * 1e6),
    ]
    if not env["args"].swallow:
        figures.append(("ph_rail_error_mv", capture_sweep(env, frequency) * 1e3))
    clockpath.report(figures)


if __name__ == "__main__":
    clockpath.main(bench)
