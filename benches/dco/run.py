#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py   DCO tuning bench and preset code search
# ---------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from blare import dco  # noqa: E402

TEMPLATE = Path(__file__).with_name("tuning.sp")

BITS = ["EN"] + [f"C{i}" for i in range(5)] + [f"M{i}" for i in range(8)] + [f"F{i}" for i in range(64)]

# ---------------------------------------------------------------------------
# Run length
# ---------------------------------------------------------------------------
SKIP_CYCLES      = 2
SWEEP_CYCLES     = 5
STEP_CYCLES      = 12
RAMP_CYCLES      = 6
MIN_CYCLES       = 2
ROW_BUDGET       = 200
POINTS_PER_CYCLE = 50
MAX_STEP         = 4e-12
FIRST_STEP       = 0.5e-12
FIRST_STOP       = 0.3e-9
ATTEMPTS         = 4
MIN_SWING        = 0.7

# Rough loading of each code in medium steps, used only to order the sweep
# from fast to slow so that each run can size its time step from the last.
COARSE_IN_MEDIUM = 18.0
FINE_PER_MEDIUM  = 22.0

# Codes that step measurements move; those fine bits pass kit inverters
STEPPED_FINE  = range(24, 40)
MEDIUM_SPAN   = 16
CENTRE_HZ     = 5.0e9
LOWEST_HZ     = 4.375e9
FIND_ATTEMPTS = 3

# Medium codes of the temperature ramp at the 5 GHz coarse code. The ramp
# moves the lock code up as the ring slows when hot, so a run below
# RAMP_TURN_C measures the codes above its lock code and a hotter run those
# below. RAMP_CODES covers the slow ramps at N = 16; the typical and fast
# ramps move further, and the run time caps the window.
RAMP_CODES   = 64
RAMP_TURN_C  = 25.0

PLOT_TICKS_GHZ = (1, 1.5, 2, 3, 4, 5, 6, 8, 10, 15, 20, 30, 40)


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Environment and netlists
# ---------------------------------------------------------------------------

def environment(need_dir):
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"] + (["SIGNOFF_DIR"] if need_dir else [])
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    env = {name: os.environ[name] for name in names}
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(env[name]).is_file():
            raise BenchError(f"{name} names a missing file {env[name]}")
    try:
        env["vdd"] = float(env["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {env['SIGNOFF_VDD']!r}") from None
    env["corner"] = os.environ.get("SIGNOFF_CORNER", "")
    env["temp"] = os.environ.get("SIGNOFF_TEMP", "")
    return env


def assembly(netlist):
    # the assembly sits beside the leaf cells, so the doubled-wire variant finds its own
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.I)
        if match:
            folder = (Path(netlist).parent / match[1]).parent
            path = folder / "dco.spice"
            if not path.is_file():
                raise BenchError(f"no dco.spice beside the leaf cells in {folder}")
            return path
    raise BenchError(f"{netlist} includes no leaf cell netlist")


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def levels(point):
    return dco.bank_levels(*point)


def source(bit):
    return f"vbit_{bit.lower()}"


def write_deck(path, env, points, kit_driven, cycles, row_budget):
    vdd = env["vdd"]

    def volts(bit, value):
        return vdd * (1 - value) if bit in kit_driven else vdd * value

    first = levels(points[0])
    drives = []
    for bit in BITS:
        if bit in kit_driven:
            drives.append(f"Vbit_{bit} {bit}_IN 0 dc {volts(bit, first[bit]):.4f}")
            drives.append(f"Xdrive_{bit} 0 VDD {bit}_IN {bit} INVx1_ASAP7_75t_R")
        else:
            drives.append(f"Vbit_{bit} {bit} 0 dc {volts(bit, first[bit]):.4f}")

    half = 0.5 * vdd

    def measured_run(first_rise, last_rise):
        # the run is doubled until the last crossing falls inside it
        return [
            f"repeat {ATTEMPTS}",
            "  tran 0.1p $tstop 0 $tmax",
            "  let ta = -1",
            "  let tb = -1",
            f"  meas tran ta when v(ckp)={half:.4f} rise={first_rise}",
            f"  meas tran tb when v(ckp)={half:.4f} rise={last_rise}",
            "  if tb > 0",
            "    break",
            "  end",
            "  let longer = $tstop * 2",
            '  set tstop = "$&longer"',
            "end",
        ]

    def next_run(counted, pilot=False):
        # size the next run from this period, with fewer cycles where the
        # step limit already gives many points a cycle
        lines = [
            f"let period = (tb - ta) / {counted}",
            f"let step = period / {POINTS_PER_CYCLE}",
            f"if step > {MAX_STEP:.3e}",
            f"  let step = {MAX_STEP:.3e}",
            "end",
            f"let next = {cycles}",
        ]
        if row_budget:
            lines += [
                f"let next = floor({row_budget} * step / period)",
                f"if next > {cycles}",
                f"  let next = {cycles}",
                "end",
                f"if next < {MIN_CYCLES}",
                f"  let next = {MIN_CYCLES}",
                "end",
            ]
        lines += [
            f"let stop = period * (next + {SKIP_CYCLES + 0.5})",
            'set tstop = "$&stop"',
            'set counted = "$&next"',
        ]

        # Step decks keep the pilot's time step for every point, so that its
        # error cancels in the differences they are run for.
        if row_budget or pilot:
            lines.append('set tmax = "$&step"')
        return lines

    # pilot run of the first point sizes the time step
    control = [f"set tmax = {FIRST_STEP:.3e}", f"set tstop = {FIRST_STOP:.3e}", f"set counted = {cycles}"]
    control += measured_run(1, 3)
    control += ["if tb > 0", *next_run(2, pilot=True), "end"]

    state = first
    for index, point in enumerate(points):
        bits = levels(point)
        for bit in BITS:
            if bits[bit] != state[bit]:
                control.append(f"alter {source(bit)} dc = {volts(bit, bits[bit]):.4f}")
        state = bits
        control += [f"let rise = $counted + {SKIP_CYCLES}", 'set last = "$&rise"']
        control += measured_run(SKIP_CYCLES, "$last")
        control += [
            "if tb < 0",
            f'  echo "point {index} failed"',
            "  quit",
            "end",
            "meas tran high max v(ckp) from=$&ta to=$&tb",
            "meas tran low min v(ckp) from=$&ta to=$&tb",
            "let cycles = $counted",
            f'echo "point {index} {point[0]} {point[1]} {point[2]}"',
            "print cycles ta tb high low",
            *next_run("$counted"),
        ]

    text = TEMPLATE.read_text()
    for key, value in [("@HEADER@", env["SIGNOFF_HEADER"]), ("@NETLIST@", env["SIGNOFF_NETLIST"]),
                       ("@ASSEMBLY@", str(env["assembly"])), ("@DRIVES@", "\n".join(drives)),
                       ("@CONTROL@", "\n".join(control))]:
        if key not in text:
            raise BenchError(f"{TEMPLATE.name} lacks {key}")
        text = text.replace(key, value)
    path.write_text(text)


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def simulate(folder, name, env, points, kit_driven=(), cycles=SWEEP_CYCLES, row_budget=ROW_BUDGET):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    write_deck(deck, env, points, set(kit_driven), cycles, row_budget)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck.name}; see {log}")
    if "dco bench complete" not in text:
        raise BenchError(f"{deck.name} did not reach its end; see {log}")
    if re.search(r"timestep too small|simulation\(s\) aborted", text, re.I):
        raise BenchError(f"a transient of {deck.name} stopped early; see {log}")
    return dco.parse_log(text, points, MIN_SWING * env["vdd"])


def loading(point):
    coarse, medium, fine = point
    return (31 - coarse) * COARSE_IN_MEDIUM + (255 - medium) + (64 - fine) / FINE_PER_MEDIUM


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def plot(path, table, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for (medium, fine), style in [(dco.BAND_LOW, "v-"), (dco.BAND_MID, "o-"), (dco.BAND_HIGH, "^-")]:
        codes = [c for c in range(dco.COARSE_CODES) if (c, medium, fine) in table]
        axes.plot(codes, [table[(c, medium, fine)] / 1e9 for c in codes], style, markersize=3,
                  label=f"medium {medium}, fine {fine}")
    for edge in (4.375, 5.625):
        axes.axhline(edge, color="grey", linewidth=0.8, linestyle="--")
    axes.set_yscale("log")
    axes.minorticks_off()
    low, high = dco.frequency_range(table)
    ticks = [tick for tick in PLOT_TICKS_GHZ if low / 1e9 <= tick <= high / 1e9]
    axes.set_yticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.set_xlabel("coarse code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def step_points(coarse, medium):
    """Points that give the medium and fine steps around (coarse, medium, mid fine)."""
    fine_low, fine_high = STEPPED_FINE[0], STEPPED_FINE[-1] + 1
    return {
        "mid": (coarse, medium, dco.FINE_MID),
        "fine_low": (coarse, medium, fine_low),
        "fine_high": (coarse, medium, fine_high),
        "medium_low": (coarse, max(medium - MEDIUM_SPAN // 2, 0), dco.FINE_MID),
        "medium_high": (coarse, min(medium + MEDIUM_SPAN // 2, dco.MEDIUM_CODES - 1), dco.FINE_MID),
    }


def ramp_codes(lock, temperature):
    """Medium codes the ramp from this temperature passes, lock code included, lowest first."""
    if not 0 <= lock < dco.MEDIUM_CODES:
        raise BenchError(f"lock medium code {lock} lies outside the bank")
    if temperature < RAMP_TURN_C:
        low, high = lock, min(lock + RAMP_CODES, dco.MEDIUM_CODES - 1)
    else:
        low, high = max(lock - RAMP_CODES, 0), lock
    return list(range(low, high + 1))


def medium_steps(periods):
    """Period step of each code to the next, in mean steps of the codes given.

    periods maps consecutive medium codes to periods in s. The mean step is
    the period change over the whole span divided by its codes.
    """
    codes = sorted(periods)
    if len(codes) < 3 or codes != list(range(codes[0], codes[-1] + 1)):
        raise BenchError(f"medium steps need three or more consecutive codes, not {codes}")
    values = [periods[code] for code in codes]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise BenchError("a medium period is not a positive number")
    mean = (values[-1] - values[0]) / (codes[-1] - codes[0])
    if not mean < 0:
        raise BenchError("the period does not fall with the medium code")
    return {code: (values[index + 1] - values[index]) / mean for index, code in enumerate(codes[:-1])}


def carry_steps(steps):
    """Each carry's step over the mean of the unit steps either side; a carry sets bit 1 or above.

    The unit steps beside it follow the slow drift of the step along the
    bank, so the ratio holds only the carry's own error.
    """
    carries = {}
    for code, step in steps.items():
        if (code + 1) % 2 == 0 and code - 1 in steps and code + 1 in steps:
            carries[code] = 2 * step / (steps[code - 1] + steps[code + 1])
    if not carries:
        raise BenchError("the medium codes hold no carry between two unit steps")
    return carries


def worst_carry(carries):
    """Code and ratio of the carry farthest from one unit step."""
    code = max(carries, key=lambda code: (abs(carries[code] - 1), code))
    return code, carries[code]


def bench(env):
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    # tuning curves of every coarse code
    settings = (dco.BAND_LOW, dco.BAND_MID, dco.BAND_HIGH)
    sweep = sorted([(c, *setting) for c in range(dco.COARSE_CODES) for setting in settings], key=loading)
    table = simulate(folder, "sweep", env, sweep)

    # steps at the coarse code nearest the 5 GHz output
    centre = dco.nearest_coarse(table, CENTRE_HZ)
    named = step_points(centre, dco.MEDIUM_MID)
    named["fine_zero"] = (centre, dco.MEDIUM_MID, 0)
    named["fine_full"] = (centre, dco.MEDIUM_MID, dco.FINE_CODES - 1)
    steps = sorted(set(named.values()), key=loading)
    measured = simulate(folder, "steps", env, steps, [f"F{i}" for i in STEPPED_FINE], STEP_CYCLES, None)

    # medium step at every code the ramp passes from the lock code of 5 GHz
    medium_step = dco.code_step(measured, named["medium_low"], named["medium_high"])
    mid = measured[named["mid"]]
    lock = min(max(dco.MEDIUM_MID + round((CENTRE_HZ - mid) / medium_step), 0), dco.MEDIUM_CODES - 1)
    try:
        temperature = float(env["temp"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {env['temp']!r}") from None
    ramp = [(centre, code, dco.FINE_MID) for code in ramp_codes(lock, temperature)]
    ramp_table = simulate(folder, "ramp", env, sorted(ramp, key=loading), (), RAMP_CYCLES, None)
    ramp_steps = medium_steps({point[1]: 1 / ramp_table[point] for point in ramp})
    carry_code, carry_step = worst_carry(carry_steps(ramp_steps))

    low, high = dco.frequency_range(table)
    overlap = dco.band_overlap(table)
    lowest = dco.nearest_coarse(table, LOWEST_HZ)
    lowest_mid = table[(lowest, *dco.BAND_MID)]
    fine_step = dco.code_step(measured, named["fine_low"], named["fine_high"])
    fine_average = dco.code_step(measured, named["fine_zero"], named["fine_full"])
    dco.write_csv(folder / "dco_tuning.csv", table)
    plot(folder / "dco_tuning.png", table, f"DCO tuning, {env['corner'] or 'corner'} {env['temp']} C")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime

    figures = [
        ("fmin_ghz", low / 1e9),
        ("fmax_ghz", high / 1e9),
        ("band_overlap_pct", overlap.worst_pct),
        ("fine_step_mhz", fine_average / 1e6),
        ("medium_step_mhz", medium_step / 1e6),
        ("r_fine_per_medium", medium_step / fine_step),
        ("kdco_fine_mhz", fine_step / 1e6),
        ("centre_coarse", centre),
        ("centre_ghz", measured[named["mid"]] / 1e9),
        ("mid_bottom_ghz", table[(0, *dco.BAND_MID)] / 1e9),
        ("mid_top_ghz", table[(dco.COARSE_CODES - 1, *dco.BAND_MID)] / 1e9),
        ("band_up_pct", 100 * (table[(lowest, *dco.BAND_HIGH)] / lowest_mid - 1)),
        ("band_down_pct", 100 * (1 - table[(lowest, *dco.BAND_LOW)] / lowest_mid)),
        ("ramp_lock_medium", lock),
        ("ramp_code_low", min(ramp_steps)),
        ("ramp_code_high", max(ramp_steps) + 1),
        *[(f"ramp_step_m{code:03d}", step) for code, step in sorted(ramp_steps.items())],
        ("ramp_worst_carry_code", carry_code),
        ("ramp_worst_carry_steps", carry_step),
        ("cpu_s", cpu),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------------------
# Preset code search
# ---------------------------------------------------------------------------

def find(env, target, out, folder):
    folder = Path(folder)

    # coarse code with medium and fine at mid
    coarse_points = sorted([(c, *dco.BAND_MID) for c in range(dco.COARSE_CODES)], key=loading)
    coarse_table = simulate(folder, "find_coarse", env, coarse_points)
    coarse = dco.nearest_coarse(coarse_table, target)

    # medium code from the period across the bank
    medium_points = [(coarse, medium, dco.FINE_MID) for medium in (0, 64, 192, 255)]
    medium_table = simulate(folder, "find_medium", env, sorted(medium_points, key=loading))
    medium_table[(coarse, *dco.BAND_MID)] = coarse_table[(coarse, *dco.BAND_MID)]
    medium = dco.medium_for(target, [(key[1], value) for key, value in medium_table.items()])

    # fine code and gains at that medium code; a fine code outside the carry
    # band moves the medium code and the search runs again
    fine_kit = [f"F{i}" for i in STEPPED_FINE]
    for attempt in range(FIND_ATTEMPTS):
        named = step_points(coarse, medium)
        local = simulate(folder, f"find_fine{attempt}", env, sorted(set(named.values()), key=loading),
                         fine_kit, STEP_CYCLES, None)
        gain = dco.code_step(local, named["fine_low"], named["fine_high"])
        medium_step = dco.code_step(local, named["medium_low"], named["medium_high"])
        if gain <= 0 or medium_step <= 0:
            raise BenchError(f"fine gain {gain:.4g} Hz or medium step {medium_step:.4g} Hz is not positive")
        fine = dco.fine_for(target, local[named["mid"]], gain)
        if dco.FINE_BAND[0] <= fine <= dco.FINE_BAND[1]:
            break
        shift = round((fine - dco.FINE_MID) * gain / medium_step)
        if shift == 0 or not 0 <= medium + shift < dco.MEDIUM_CODES:
            break
        medium += shift
    fine = min(max(fine, 0), dco.FINE_CODES - 1)

    # the neighbours share one time step, so the nearest of the three is kept
    check = sorted({(coarse, medium, min(max(fine + shift, 0), dco.FINE_CODES - 1)) for shift in (-1, 0, 1)},
                   key=loading)
    final = simulate(folder, "find_check", env, check, fine_kit, STEP_CYCLES, None)
    fine = min(check, key=lambda point: abs(final[point] - target))[2]
    frequency = final[(coarse, medium, fine)]
    result = {
        "target_hz": target,
        "coarse": coarse,
        "medium": medium,
        "fine": fine,
        "frequency_hz": frequency,
        "error_hz": frequency - target,
        "kdco_hz": gain,
        "medium_step_hz": medium_step,
        "r_fine_per_medium": medium_step / gain,
        "corner": env["corner"],
        "temp": env["temp"],
    }
    Path(out).write_text(json.dumps(result, indent=2) + "\n")
    for name in ["coarse", "medium", "fine", "frequency_hz", "error_hz", "kdco_hz", "r_fine_per_medium"]:
        print(f"{name} = {result[name]:.6g}")


def main():
    parser = argparse.ArgumentParser(description="DCO tuning bench; with --find, preset codes for one frequency")
    parser.add_argument("--find", type=float, metavar="HZ", help="target frequency in Hz")
    parser.add_argument("--out", default="dco_codes.json", help="codes file written by --find")
    parser.add_argument("--folder", default=".", help="where --find writes its decks and logs")
    args = parser.parse_args()
    try:
        env = environment(need_dir=args.find is None)
        env["assembly"] = assembly(env["SIGNOFF_NETLIST"])
        if args.find is None:
            bench(env)
        else:
            find(env, args.find, args.out, args.folder)
    except (BenchError, ValueError) as error:
        print(f"dco bench: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
