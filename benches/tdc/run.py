#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py   TDC code-density bench at the reference rate
# ---------------------------------------------------------------------------

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from blare.logic import FULL_SCALE, SATURATED, VALID, classify  # noqa: E402
from blare.measure import dnl_inl, fitted_step  # noqa: E402
from blare.tdc_figures import code_width_lsb, offset_pulse_lsb  # noqa: E402
from blare.tdc_code import read_raw  # noqa: E402
from blare.runtime import cpu_seconds  # noqa: E402

HERE = Path(__file__).resolve().parent
LAPS = ["LAPA1", "LAPA2", "LAPB1", "LAPB2"]
OUTPUTS = ["SIGN"] + [f"Q{i}" for i in range(16)] + LAPS + ["DONE"]

# ---------------------------------------------------------------------------
# Stimulus timing
# ---------------------------------------------------------------------------
PERIOD       = 3.2e-9
EDGE         = 40e-12
FIRST_REF    = 1.0e-9
HOLD_RELEASE = 0.45e-9
FULL_REACH   = 1.5e-9

# FB is high for two DCO cycles at 5 GHz, as the divider and retime flop give
# it, so near the full reach it is still high during RST.
FB_HIGH = 0.4e-9

# A 2 ps step keeps pulse widths within 0.25 ps of a 1 ps run.
MAX_STEP = "2p"

LSB_GUESS_PS = {"typical": 2.3, "slow": 3.4, "fast": 1.6, "slow_cold": 3.2}

# conversions and their split
GAIN_CONVERSIONS  = 12
LOCK_CODES        = 16
LOCK_SPACING_LSB  = 0.6
OUTER_SPACING_LSB = 0.9
FULL_CONVERSIONS  = 16
NEAR_LSB          = 3
WORKER_LIMIT      = 300

# Conversions within NEAR_LSB of zero error run with a tighter charge
# tolerance, about 1.4 times the run time. At fast both edge latches pull the
# start node of the pulse generator down at once, and ngspice then stops on a
# short step (it names node ref_in).
CAREFUL = "chgtol=1e-17"

# offset trim: three of six units in, and the settings the unit is measured between
TRIM_UNITS     = 3
TRIM_ALL       = 6
TRIM_LOW       = 2
TRIM_HIGH      = 4
EDGE_STEPS     = 6
EDGE_MARGIN    = 0.6


# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"tdc bench: {', '.join(missing)} not set")
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    for path in (netlist, header):
        if not path.is_file():
            raise SystemExit(f"tdc bench: {path} does not exist")

    # assemblies sit beside the leaf cells that the netlist includes first
    match = re.search(r'(?im)^\s*\.include\s+"?([^"\s]+)"?', netlist.read_text())
    if not match:
        raise SystemExit(f"tdc bench: {netlist} includes no leaf cell")
    first = Path(match[1])
    if not first.is_absolute():
        first = (netlist.parent / first) if (netlist.parent / first).exists() else ROOT / first
    folder = first.parent
    if not (folder / "tdc.spice").is_file():
        raise SystemExit(f"tdc bench: {folder}/tdc.spice does not exist, run make netlist")

    return {
        "header": header.resolve(),
        "netlist": netlist.resolve(),
        "folder": folder.resolve(),
        "dir": Path(os.environ["SIGNOFF_DIR"]).resolve(),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ.get("SIGNOFF_CORNER", "typical"),
        "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
    }


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def pwl(points):
    return " ".join(f"{t * 1e12:.3f}p {v}" for t, v in points)


def pulses(starts, width):
    points = [(0, 0)]
    for start in starts:
        points += [(start, 0), (start + EDGE, "{vdd}"), (start + width, "{vdd}"), (start + width + EDGE, 0)]
    return pwl(points)


def reference_edges(count):
    return FIRST_REF + PERIOD * np.arange(count)


def stop_time(count):
    return FIRST_REF + PERIOD * (count - 1) + 2.1e-9


def trim_sources(units):
    if not 0 <= units <= TRIM_ALL:
        raise ValueError(f"{units} trim units of {TRIM_ALL}")
    return "\n".join(f"Vtrim{k} T{k} 0 {{{'vdd' if k < units else 0}}}" for k in range(TRIM_ALL))


def conversion_deck(env, errors, raw, units=TRIM_UNITS):
    """Back-to-back conversions, one a reference period, after a start-up hold."""
    refs = reference_edges(len(errors))
    hold = pwl([(0, "{vdd}"), (HOLD_RELEASE, "{vdd}"), (HOLD_RELEASE + EDGE, 0)])
    loads = []
    for name in OUTPUTS:
        loads += [f"Cwire{name} {name} 0 {{0.15f*cap_scale}}",
                  f"Xload{name} 0 vdd {name} logic{name} INVx1_ASAP7_75t_R",
                  f"Cbridge{name} logic{name} 0 {{0.15f*cap_scale}}"]
    template = Template((HERE / "conversions.sp").read_text())
    return template.safe_substitute(
        header=env["header"], netlist=env["netlist"], folder=env["folder"],
        ref_pwl=pulses(refs, PERIOD / 2), fb_pwl=pulses(refs + np.asarray(errors), FB_HIGH), hold_pwl=hold,
        loads="\n".join(loads), trim=trim_sources(units), step=MAX_STEP, stop=f"{stop_time(len(errors)) * 1e9:.4f}n", raw=raw,
        refbuf_cell=env.get("refbuf_cell", "refbuf"), reset_cell=env.get("reset_cell", "tdc_reset"))


def simulate(deck_text, folder, name, careful=False):
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
        (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit}\n")
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)

    # any other run that stops on a short step is rerun once with the tolerance
    for options in ((CAREFUL,) if careful else ("", CAREFUL)):
        deck.write_text(Template(deck_text).safe_substitute(options=options))
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        trouble = re.search(r"(?im)^.*(error|aborted|timestep too small|fatal).*$", text)
        if done.returncode == 0 and not trouble:
            return read_raw(raw)
        line = trouble[0].strip() if trouble else f"exit code {done.returncode}"
        if not options and "timestep too small" in line.lower():
            print(f"tdc bench: {deck.name} stopped on a short step, rerun with {CAREFUL}", file=sys.stderr)
            log.replace(folder / f"{name}.short.log")
            continue
        break
    raise RuntimeError(f"{deck}: {line}")


# ---------------------------------------------------------------------------
# Capture and timing
# ---------------------------------------------------------------------------

def level(waves, name, when, vdd):
    return int(np.interp(when, waves["time"], waves[f"v({name.lower()})"]) > vdd / 2)


def crossing(t, v, threshold, start, rising=True):
    sign = 1 if rising else -1
    values, threshold = sign * v, sign * threshold
    after = np.flatnonzero((t[1:] >= start) & (values[:-1] < threshold) & (values[1:] >= threshold))
    if len(after) == 0:
        return None
    i = after[0]
    return t[i] + (threshold - values[i]) / (values[i + 1] - values[i]) * (t[i + 1] - t[i])


def last_change(waves, start, stop, vdd):
    t = waves["time"]
    inside = (t >= start) & (t <= stop)
    latest = None
    for name in OUTPUTS:
        high = waves[f"v({name.lower()})"][inside] > vdd / 2
        flips = np.flatnonzero(high[1:] != high[:-1])
        if len(flips):
            moment = t[inside][flips[-1] + 1]
            latest = moment if latest is None else max(latest, moment)
    return latest


def capture(waves, errors, vdd, ramp):
    """One row a conversion: the word the logic registers on the rise of CKR."""
    t = waves["time"]
    if t[-1] < stop_time(len(errors)) * 0.999:
        raise RuntimeError(f"{ramp} run stopped at {t[-1] * 1e9:.3f} ns")

    # RST held while HOLDN is low
    held = HOLD_RELEASE - 50e-12
    if not (np.interp(held, t, waves["v(rst)"]) > 0.9 * vdd and np.interp(held, t, waves["v(rstn)"]) < 0.1 * vdd):
        raise RuntimeError(f"{ramp} run: RST is not held while HOLDN is low")

    rows = []
    for k, (error, ref_start) in enumerate(zip(errors, reference_edges(len(errors)))):
        ref_edge = crossing(t, waves["v(ref)"], vdd / 2, ref_start)
        fb_edge = crossing(t, waves["v(fb)"], vdd / 2, ref_start + error - 0.15e-9)
        clock = crossing(t, waves["v(refb)"], vdd / 2, ref_start + 1.0e-9)
        if ref_edge is None or fb_edge is None or clock is None:
            raise RuntimeError(f"{ramp} conversion {k}: no REF, FB or CKR edge")

        samples = sum(level(waves, f"Q{i}", clock, vdd) << i for i in range(16))
        lap = sum(level(waves, name, clock, vdd) << i for i, name in enumerate(LAPS))
        sign = level(waves, "SIGN", clock, vdd)
        done = level(waves, "DONE", clock, vdd)
        changed = last_change(waves, min(ref_edge, fb_edge), clock, vdd)
        busy = changed - max(ref_edge, fb_edge) if changed is not None else float("nan")

        # reset pulse, full rail, and every output at rest before it ends
        rst_up = crossing(t, waves["v(rst)"], vdd / 2, clock)
        rst_down = crossing(t, waves["v(rst)"], vdd / 2, rst_up, rising=False) if rst_up else None
        release = crossing(t, waves["v(rstn)"], vdd / 2, rst_up) if rst_up else None
        if rst_up is None or rst_down is None or release is None:
            raise RuntimeError(f"{ramp} conversion {k}: no RST pulse after CKR")
        pulse = (t >= rst_up) & (t <= rst_down)
        full_rail = (waves["v(rst)"][pulse].max() > 0.9 * vdd and waves["v(rstn)"][pulse].min() < 0.1 * vdd)
        rested = [level(waves, name, release - 5e-12, vdd) for name in OUTPUTS]
        clean = full_rail and rested == [1] * len(OUTPUTS)

        rows.append({"ramp": ramp, "error_ps": (fb_edge - ref_edge) * 1e12, "set_ps": error * 1e12, "sign": sign, "samples": samples,
                     "lap": lap, "done": done, "conversion_ns": busy * 1e9, "reset_clean": clean,
                     "rst_start_ns": (rst_up - clock) * 1e9, "rst_end_ns": (rst_down - clock) * 1e9})
    return rows


def decoded(row, offset):
    return classify(row["sign"], row["samples"], row["lap"], row["done"], offset)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def convert(env, shares, name, runs, careful=()):
    """Each share (seconds, in order) is one run in its own folder, one at a time.

    Signoff grants a bench run one core, so the runs never overlap. The
    shares whose index is in careful run with the tighter tolerance.
    """
    if len(shares) > 4 or any(len(share) > WORKER_LIMIT for share in shares):
        raise RuntimeError(f"{name}: more than 4 runs or {WORKER_LIMIT} conversions a run")

    def one(index):
        if not len(shares[index]):
            return []
        tag = f"{name}{index}"
        waves = simulate(conversion_deck(env, shares[index], f"{tag}.raw"), env["dir"] / tag, tag, index in careful)
        return capture(waves, shares[index], env["vdd"], name)

    parts = [one(index) for index in range(len(shares))]
    return [row for part in parts for row in part]


def stratified(low, high, count, rng):
    """One seeded point in each of count equal intervals of [low, high]."""
    width = (high - low) / count
    return low + (np.arange(count) + rng.uniform(0.05, 0.95, count)) * width


def grid(low, high, count, phase):
    """count evenly spaced points over [low, high], each phase of a space on."""
    width = (high - low) / count
    return low + (np.arange(count) + phase) * width


def dealt(errors, runs):
    """Deal sorted errors round the runs, so each holds a ramp."""
    ordered = np.sort(np.asarray(errors))
    return [ordered[index::runs] for index in range(runs)]


def split(errors, lsb, runs):
    """The conversions near zero in one run, the rest dealt round the others."""
    errors = np.asarray(errors)
    near = np.abs(errors) <= NEAR_LSB * lsb
    return [np.sort(errors[near])] + dealt(errors[~near], max(runs - 1, 1))


def gain(env, runs, rng):
    """Step and offset from a short ramp around zero error."""
    guess = LSB_GUESS_PS.get(env["corner"], 2.5) * 1e-12
    near = np.array([-0.9, -0.3, 0.3, 0.9]) * guess
    side = stratified(2 * guess, 14 * guess, (GAIN_CONVERSIONS - len(near)) // 2, rng)
    shares = split(np.concatenate((near, side, -side)), guess, runs)
    rows = convert(env, shares, "gain", runs, careful=(0,))
    offset = smallest_raw(rows, 2 * guess * 1e12)

    used = [row for row in rows if decoded(row, offset).kind == VALID]
    if len(used) < GAIN_CONVERSIONS // 2:
        raise RuntimeError(f"only {len(used)} valid conversions of {len(rows)} around zero")
    try:
        step = fitted_step([row["error_ps"] for row in used], [decoded(row, offset).code for row in used])
    except ValueError as error:
        raise RuntimeError(f"gain ramp: {error}") from None
    return {"step_ps": step, "offset_code": offset, "rows": rows}


def smallest_raw(rows, within_ps):
    """The smallest raw code around zero error, as the logic trims its offset."""
    raws = [decoded(row, 0).raw for row in rows
            if abs(row["error_ps"]) <= within_ps and decoded(row, 0).kind == VALID]
    if not raws:
        raise RuntimeError("no valid conversion around zero error")
    return min(raws)


def sweep(env, runs, rng, step_ps, offset):
    """Fine ramp over two laps on both signs, with the full ramp dealt in between."""
    lsb = step_ps * 1e-12
    reach = (2 * 16 + 2 - offset) * lsb
    inner = (LOCK_CODES + 0.5) * lsb
    middle = int(np.ceil(2 * inner / (LOCK_SPACING_LSB * lsb)))
    side = int(np.ceil((reach - inner) / (OUTER_SPACING_LSB * lsb)))

    # One seeded phase for the three grids keeps their joins no wider than a space.
    phase = rng.uniform(0.05, 0.95)
    fine = split(np.concatenate((grid(-reach, -inner, side, phase), grid(-inner, inner, middle, phase),
                                 grid(inner, reach, side, phase))), lsb, runs)

    # Half the full ramp brackets full scale, the rest reaches FB edges in RST.
    bracket = FULL_CONVERSIONS // 4
    far = FULL_CONVERSIONS // 2 - bracket - 1
    scale = (FULL_SCALE + 4 - offset) * lsb
    full_side = np.concatenate((stratified(reach, scale, bracket, rng), stratified(scale, FULL_REACH, far, rng),
                                [FULL_REACH]))
    full = [[]] + dealt(np.concatenate((-full_side, full_side)), len(fine) - 1)

    # Each full-ramp conversion is followed by a fine one, which shows that
    # the reset after a saturated or latched conversion left the TDC clear.
    shares, kinds = [], []
    for fine_share, full_share in zip(fine, full):
        share, kind = [], []
        for index, error in enumerate(fine_share):
            share.append(error)
            kind.append("fine")
            if index < len(full_share):
                share.append(full_share[index])
                kind.append("full")
        shares.append(share)
        kinds += kind
    rows = convert(env, shares, "sweep", runs, careful=(0,))
    for row, kind in zip(rows, kinds):
        row["ramp"] = kind
    return rows, reach * 1e12


def code_edge(rows, offset, above=2):
    """Set errors on the late side that bracket the first raw step at least above codes past the offset.

    The bisection sets FB edges, so the bracket is in the stimulus' errors,
    which differ from those at the TDC pins by the input paths' skew.
    """
    late = sorted((row for row in rows if row["error_ps"] > 0 and decoded(row, offset).kind == VALID),
                  key=lambda row: row["error_ps"])
    for before, after in zip(late, late[1:]):
        raw = decoded(before, offset).raw
        if raw >= offset + above and decoded(after, offset).raw == raw + 1:
            return before["set_ps"], after["set_ps"], raw
    raise ValueError(f"no single raw step on the late side {above} codes past the offset")


def bisect_edge(env, low_ps, high_ps, raw, units, offset):
    """Error in ps where raw steps to raw + 1 with units of trim in, by bisection."""
    def reading(errors, tag):
        waves = simulate(conversion_deck(env, np.asarray(errors) * 1e-12, f"{tag}.raw", units), env["dir"] / tag, tag)
        kinds = [decoded(row, offset) for row in capture(waves, np.asarray(errors) * 1e-12, env["vdd"], tag)]
        if any(kind.kind != VALID for kind in kinds):
            raise RuntimeError(f"trim edge with {units} units: invalid conversion near {errors[0]:.2f} ps")
        return [kind.raw for kind in kinds]

    ends = reading([low_ps, high_ps], f"trim{units}_ends")
    if not (ends[0] <= raw < ends[1]):
        raise RuntimeError(f"trim edge with {units} units: raw {raw} not between {low_ps:.2f} and {high_ps:.2f} ps")
    for step in range(EDGE_STEPS):
        middle = (low_ps + high_ps) / 2
        if reading([middle], f"trim{units}_{step}")[0] <= raw:
            low_ps = middle
        else:
            high_ps = middle
    return (low_ps + high_ps) / 2


def trim_unit_lsb(edge_low_ps, edge_high_ps, units_low, units_high, step_ps):
    """Offset pulse added by one trim unit, in LSB, from a code edge at two trim settings.

    More units make the offset pulse longer, so a late-side code edge moves
    to a smaller error.
    """
    if units_high <= units_low or step_ps <= 0:
        raise ValueError("trim unit needs two settings in order and a positive step")
    return (edge_low_ps - edge_high_ps) / ((units_high - units_low) * step_ps)


def trim(env, rows, offset, step_ps):
    """Trim unit size from one late-side code edge bisected with TRIM_LOW and TRIM_HIGH units."""
    before, after, raw = code_edge(rows, offset)
    margin = EDGE_MARGIN * step_ps
    edges = [bisect_edge(env, before - margin, after + margin, raw, units, offset) for units in (TRIM_LOW, TRIM_HIGH)]
    return trim_unit_lsb(edges[0], edges[1], TRIM_LOW, TRIM_HIGH, step_ps), raw


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def judge(rows, offset, step_ps):
    """Invalid conversions inside the range, wrong ones outside it, and codes that run backwards.

    Inside (46 - offset) LSB a conversion must be valid, past (49 - offset)
    LSB it must be saturated with the sign of the error, and in between it
    may be either.
    """
    inner = (FULL_SCALE - 2 - offset) * step_ps
    outer = (FULL_SCALE + 1 - offset) * step_ps
    invalid, wrong = [], []
    for row in rows:
        capture = decoded(row, offset)
        size = abs(row["error_ps"])
        right = capture.kind == SATURATED and (capture.code > 0) == (row["error_ps"] > 0)
        if size < inner and capture.kind != VALID:
            invalid.append(row)
        elif inner <= size < outer and capture.kind != VALID and not right:
            invalid.append(row)
        elif size >= outer and not right:
            wrong.append(row)

    backward = runs_back([row for row in rows if abs(row["error_ps"]) < outer], offset)
    return invalid, wrong, backward


def runs_back(rows, offset):
    """Valid conversions whose code falls below the one before it as the error rises."""
    ordered = sorted((row for row in rows if decoded(row, offset).kind == VALID), key=lambda row: row["error_ps"])
    codes = [decoded(row, offset).code for row in ordered]
    return [row for row, before, after in zip(ordered[1:], codes, codes[1:]) if after < before]


def reach(rows, offset, step_ps):
    """Usable range in LSB: the edge between valid and saturated codes, the nearer side."""
    edges = []
    for side in (1, -1):
        ordered = sorted((row for row in rows if np.sign(row["error_ps"]) == side), key=lambda row: abs(row["error_ps"]))
        kinds = [decoded(row, offset).kind for row in ordered]
        if SATURATED not in kinds:
            raise ValueError(f"no saturated conversion on the {'positive' if side > 0 else 'negative'} side")
        first = kinds.index(SATURATED)
        inside = [abs(row["error_ps"]) for row, kind in zip(ordered, kinds) if kind == VALID]
        last = max((size for size in inside if size < abs(ordered[first]["error_ps"])), default=0.0)
        edges.append((last + abs(ordered[first]["error_ps"])) / 2)
    return min(edges) / step_ps


def resolution(errors, step_ps, limit):
    """Largest gap between ramp points within limit LSB, in LSB."""
    inside = np.sort([error for error in errors if abs(error) <= limit * step_ps])
    return float(np.max(np.diff(inside)) / step_ps) if len(inside) > 1 else float("nan")


def write_outputs(env, rows, offset, linearity):
    lines = ["ramp,error_ps,sign,samples,lap,done,kind,raw,code,conversion_ns,reset_clean"]
    for row in rows:
        capture = decoded(row, offset)
        lines.append(f"{row['ramp']},{row['error_ps']:.4f},{row['sign']},0x{row['samples']:04x},{row['lap']},"
                     f"{row['done']},{capture.kind},{'' if capture.raw is None else capture.raw},{capture.code},"
                     f"{row['conversion_ns']:.4f},{int(row['reset_clean'])}")
    (env["dir"] / "tdc_transfer.csv").write_text("\n".join(lines) + "\n")

    # captured words for the logic's cases, one line each
    words = [f"# tdc bench, corner {env['corner']}, offset register {offset}",
             "sign,samples,lap,done,error_ps,kind"]
    for row in sorted(rows, key=lambda row: row["error_ps"]):
        words.append(f"{row['sign']},0x{row['samples']:04x},{row['lap']},{row['done']},{row['error_ps']:.3f},"
                     f"{decoded(row, offset).kind}")
    (env["dir"] / f"tdc_captures_{env['corner']}.csv").write_text("\n".join(words) + "\n")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), height_ratios=[2, 1])
    for ramp, style in (("full", "o"), ("fine", "."), ("gain", "x")):
        chosen = [row for row in rows if row["ramp"] == ramp]
        top.plot([row["error_ps"] for row in chosen], [decoded(row, offset).code for row in chosen],
                 style, markersize=3, label=f"{ramp} ramp")
    top.set_xscale("symlog", linthresh=150)
    top.set_xlabel("FB - REF at the TDC pins (ps)")
    top.set_ylabel("code (LSB)")
    top.set_title(f"TDC transfer, {env['corner']}, schematic, step {linearity.step_ps:.2f} ps")
    top.grid(alpha=0.3)
    top.legend(loc="upper left")
    bottom.bar(linearity.codes, linearity.dnl, width=0.8)
    bottom.set_xlabel("code (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(env["dir"] / "tdc_transfer.png", dpi=90)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="TDC code-density bench")
    parser.add_argument("--gain", action="store_true", help="only the short ramp around zero")
    parser.add_argument("--out", default="tdc_gain.json", help="gain result, relative to SIGNOFF_DIR")
    parser.add_argument("--runs", "--workers", dest="runs", type=int, default=4,
                        help="simulations the conversions are split into, run one after another")
    args = parser.parse_args()
    if not 1 <= args.runs <= 4:
        raise SystemExit("tdc bench: 1 to 4 runs")

    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    rng = np.random.default_rng(env["seed"])

    try:
        measured = gain(env, args.runs, rng)
        step = measured["step_ps"]
        offset = measured["offset_code"]
        if args.gain:
            out = env["dir"] / args.out
            out.write_text(json.dumps({"corner": env["corner"], "step_ps": step, "offset_code": offset}, indent=1) + "\n")
            print(f"step_ps = {step:.4f}")
            print(f"offset_code = {offset}")
            print(f"cpu_s = {cpu_seconds():.1f}")
            return 0
        swept, span = sweep(env, args.runs, rng, step, offset)
    except RuntimeError as error:
        print(f"tdc bench: {error}", file=sys.stderr)
        return 1

    # valid conversions of the fine span, gain ramp included
    rows = measured["rows"] + swept
    try:
        offset = min(offset, smallest_raw(rows, 2 * step))
    except RuntimeError as error:
        print(f"tdc bench: {error}", file=sys.stderr)
        return 1
    dense = sorted((row for row in rows if abs(row["error_ps"]) <= span and decoded(row, offset).kind == VALID),
                   key=lambda row: row["error_ps"])
    try:
        linearity = dnl_inl([row["error_ps"] for row in dense], [decoded(row, offset).code for row in dense])
    except ValueError as error:
        # a code that runs back leaves the DNL undefined, so the count is printed and the bench fails
        print(f"tdc bench: {error}", file=sys.stderr)
        print(f"backward_codes = {len(runs_back(dense, offset))}")
        return 1

    try:
        invalid, wrong, backward = judge(rows, offset, linearity.step_ps)
        range_lsb = reach(rows, offset, linearity.step_ps)
        zero_code = code_width_lsb(linearity, 0)
        pulse = offset_pulse_lsb([row["error_ps"] for row in dense], [decoded(row, offset).raw for row in dense],
                                 linearity.step_ps, offset)
    except ValueError as error:
        print(f"tdc bench: {error}", file=sys.stderr)
        return 1
    unclean = [row for row in rows if not row["reset_clean"]]
    busy = [row["conversion_ns"] for row in rows if decoded(row, offset).kind == VALID]
    fine_errors = [row["error_ps"] for row in rows if abs(row["error_ps"]) <= span]

    write_outputs(env, rows, offset, linearity)
    print(f"step_ps = {linearity.step_ps:.4f}")
    print(f"dnl_lsb = {linearity.worst_dnl:.4f}")
    print(f"inl_lsb = {linearity.worst_inl:.4f}")
    print(f"dnl_resolution_lsb = {resolution(fine_errors, linearity.step_ps, LOCK_CODES):.3f}")
    print(f"dnl_resolution_outer_lsb = {resolution(fine_errors, linearity.step_ps, span / linearity.step_ps):.3f}")
    print(f"missing_codes = {len(linearity.missing_codes)}")
    print(f"offset_code = {offset}")
    print(f"zero_code_lsb = {zero_code:.4f}")
    print(f"offset_pulse_lsb = {pulse:.4f}")
    print(f"range_lsb = {range_lsb:.2f}")
    print(f"saturation_ok = {int(not wrong)}")
    print(f"invalid_conversions = {len(invalid)}")
    print(f"reset_failures = {len(unclean)}")
    print(f"backward_codes = {len(backward)}")
    print(f"conversion_ns = {max(busy):.4f}")
    print(f"rst_start_ns = {min(row['rst_start_ns'] for row in rows):.4f}")
    print(f"rst_end_ns = {max(row['rst_end_ns'] for row in rows):.4f}")
    print(f"trim_units = {TRIM_UNITS}")
    sys.stdout.flush()

    # the trim unit last, so that a failure there leaves the figures above
    try:
        unit, trim_raw = trim(env, rows, offset, linearity.step_ps)
        print(f"trim_unit_lsb = {unit:.4f}")
    except (ValueError, RuntimeError) as error:
        print(f"tdc bench: {error}", file=sys.stderr)
        unit = None
    print(f"cpu_s = {cpu_seconds():.1f}")
    for row in invalid + wrong + unclean + backward:
        capture = decoded(row, offset)
        late = " below the code before it" if row in backward else ""
        print(f"tdc bench: {row['ramp']} conversion at {row['error_ps']:.2f} ps reads {capture.kind} {capture.code}{late}"
              f" (samples 0x{row['samples']:04x}, LAP {row['lap']}, DONE {row['done']}, reset clean"
              f" {int(row['reset_clean'])})", file=sys.stderr)
    if unit is not None:
        print(f"tdc bench: {len(rows)} conversions, trim unit from the edge above raw {trim_raw}", file=sys.stderr)
    return 1 if invalid or wrong or unclean or unit is None else 0


if __name__ == "__main__":
    sys.exit(main())
