#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py   TDC code-density bench and gain measurement
# ---------------------------------------------------------------------------

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from blare.tdc_code import decode, full_scale, read_raw, signed_code  # noqa: E402

HERE = Path(__file__).resolve().parent
OUTPUTS = ["SIGN"] + [f"Q{i}" for i in range(16)] + ["LAP0", "LAP1", "LAP2", "DONE"]

# ---------------------------------------------------------------------------
# Frame timing, seconds from the start of each frame
# ---------------------------------------------------------------------------
EDGE = 40e-12
REF_RISE = 0.18e-9
REF_HIGH = 0.70e-9
FB_HIGH = 0.20e-9
ERROR_LIMIT = 0.16e-9
START_HOLD = 0.5e-9


class Frame:
    def __init__(self, length, sample, rst_rise, rst_fall):
        self.length = length
        self.sample = sample
        self.rst_rise = rst_rise
        self.rst_fall = rst_fall
        self.settled = rst_fall + 0.03e-9


# The full ramp gets longer frames: a saturated pulse needs three laps before
# LAP reads 3, and up to one more lap under RST before the line is clear.
SHORT = Frame(1.5e-9, 1.15e-9, 1.17e-9, 1.46e-9)
LONG = Frame(2.0e-9, 1.35e-9, 1.37e-9, 1.93e-9)

# A 2 ps step keeps edge timing within 0.2 ps of a 1 ps run, where 4 ps
# moves code edges by up to 0.6 ps.
MAX_STEP = "2p"

LSB_GUESS_PS = {"typical": 2.3, "slow": 3.4, "fast": 1.5}

GAIN_POINTS = 8
FINE_CONVERSIONS = 96
FULL_CONVERSIONS = 24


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


def stimulus(errors, frame_kind):
    high = "{vdd}"
    ref = [(0, 0)]
    fb = [(0, 0)]
    rst = [(0, 0), (50e-12, high), (START_HOLD, high), (START_HOLD + EDGE, 0)]
    for k, error in enumerate(errors):
        frame = (k + 1) * frame_kind.length
        ref_edge = frame + REF_RISE
        fb_edge = ref_edge + error
        ref += [(ref_edge, 0), (ref_edge + EDGE, high), (ref_edge + REF_HIGH, high), (ref_edge + REF_HIGH + EDGE, 0)]
        fb += [(fb_edge, 0), (fb_edge + EDGE, high), (fb_edge + FB_HIGH, high), (fb_edge + FB_HIGH + EDGE, 0)]
        rst += [(frame + frame_kind.rst_rise, 0), (frame + frame_kind.rst_rise + EDGE, high),
                (frame + frame_kind.rst_fall, high), (frame + frame_kind.rst_fall + EDGE, 0)]
    return pwl(ref), pwl(fb), pwl(rst)


def conversion_deck(env, errors, raw, frame_kind):
    ref, fb, rst = stimulus(errors, frame_kind)
    loads = []
    for name in OUTPUTS:
        loads += [f"Cwire{name} {name} 0 {{0.15f*cap_scale}}",
                  f"Xload{name} 0 vdd {name} logic{name} INVx1_ASAP7_75t_R",
                  f"Cbridge{name} logic{name} 0 {{0.15f*cap_scale}}"]
    template = Template((HERE / "conversions.sp").read_text())
    return template.substitute(
        header=env["header"], netlist=env["netlist"], folder=env["folder"],
        ref_pwl=ref, fb_pwl=fb, rst_pwl=rst, loads="\n".join(loads),
        step=MAX_STEP, stop=f"{(len(errors) + 1) * frame_kind.length * 1e9:.3f}n", raw=raw, options="$options")


def simulate(deck_text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
        (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit}\n")
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)

    # A rare step failure at the fast corner clears with a tighter charge
    # tolerance, which costs about 2.5 times the run time, so it is the retry.
    for options in ("", "chgtol=1e-17"):
        deck.write_text(Template(deck_text).safe_substitute(options=options))
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        trouble = re.search(r"(?im)^.*(error|aborted|timestep too small|fatal).*$", text)
        if done.returncode == 0 and not trouble:
            return read_raw(raw)
        line = trouble[0].strip() if trouble else f"exit code {done.returncode}"
        if not options and "timestep too small" in line.lower():
            print(f"tdc bench: {deck.name} stopped on a short step, rerun with chgtol=1e-17", file=sys.stderr)
            continue
        break
    raise RuntimeError(f"{deck}: {line}")


# ---------------------------------------------------------------------------
# Capture and timing
# ---------------------------------------------------------------------------

def level(waves, name, when, vdd):
    return int(np.interp(when, waves["time"], waves[f"v({name.lower()})"]) > vdd / 2)


def first_crossing(t, v, threshold, start):
    after = np.flatnonzero((t[1:] >= start) & (v[:-1] < threshold) & (v[1:] >= threshold))
    if len(after) == 0:
        return None
    i = after[0]
    return t[i] + (threshold - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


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


def capture(waves, errors, vdd, ramp, frame_kind):
    t = waves["time"]
    if t[-1] < (len(errors) + 1) * frame_kind.length * 0.999:
        raise RuntimeError(f"{ramp} run stopped at {t[-1] * 1e9:.3f} ns")
    rows = []
    for k, error in enumerate(errors):
        frame = (k + 1) * frame_kind.length
        when = frame + frame_kind.sample
        samplers = [level(waves, f"Q{i}", when, vdd) for i in range(16)]
        laps = [level(waves, f"LAP{i}", when, vdd) for i in range(3)]
        conversion = decode(level(waves, "SIGN", when, vdd), samplers, laps, level(waves, "DONE", when, vdd))

        # edges at the TDC pins
        ref_edge = first_crossing(t, waves["v(ref)"], vdd / 2, frame)
        fb_edge = first_crossing(t, waves["v(fb)"], vdd / 2, frame + REF_RISE - ERROR_LIMIT - 0.02e-9)
        if ref_edge is None or fb_edge is None:
            raise RuntimeError(f"{ramp} frame {k}: no REF or FB edge")
        changed = last_change(waves, frame, when, vdd)
        busy = (changed - max(ref_edge, fb_edge)) if changed is not None else float("nan")

        # every output back in its reset state before the next frame
        rested = [level(waves, name, frame + frame_kind.settled, vdd) for name in OUTPUTS]
        clean = rested == [1] + [0] * 16 + [1, 1, 1, 0]

        rows.append({"ramp": ramp, "error_ps": error * 1e12, "sign": conversion.sign, "lap": conversion.lap,
                     "position": conversion.position, "done": conversion.done, "raw": conversion.raw,
                     "valid": conversion.valid, "conversion_ns": busy * 1e9, "reset_clean": clean,
                     "samplers": "".join(map(str, samplers))})
    return rows


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def convert(env, errors, name, workers, frame_kind=SHORT):
    """Run errors (seconds) split over workers, in parallel, each in its own folder."""
    shares = [list(part) for part in np.array_split(np.asarray(errors), workers) if len(part)]

    def one(index):
        share = shares[index]
        tag = f"{name}{index}"
        raw = f"{tag}.raw"
        waves = simulate(conversion_deck(env, share, raw, frame_kind), env["dir"] / tag, tag)
        return capture(waves, share, env["vdd"], name, frame_kind)

    with ThreadPoolExecutor(max_workers=len(shares)) as pool:
        parts = list(pool.map(one, range(len(shares))))
    return [row for part in parts for row in part]


def stratified(low, high, count, rng):
    """One seeded point in each of count equal intervals of [low, high]."""
    width = (high - low) / count
    return low + (np.arange(count) + rng.uniform(0.05, 0.95, count)) * width


def gain(env, workers, rng):
    guess = LSB_GUESS_PS.get(env["corner"], 2.5) * 1e-12
    side = stratified(1.5 * guess, 14 * guess, GAIN_POINTS, rng)
    errors = np.concatenate(([0.0], side, -side))
    rows = convert(env, errors, "gain", workers)

    zero = rows[0]
    if not zero["done"] or not zero["valid"]:
        raise RuntimeError(f"no clean conversion at zero error: {zero}")
    offset = int(zero["raw"])
    used = [row for row in rows[1:] if row["done"] and row["valid"]]
    if len(used) < GAIN_POINTS:
        raise RuntimeError(f"only {len(used)} clean conversions around zero")
    codes = np.array([signed_code(_conversion(row), offset) for row in used], dtype=float)
    inputs = np.array([row["error_ps"] for row in used])
    slope = np.polyfit(inputs, codes, 1)[0]
    if slope <= 0:
        raise RuntimeError(f"code falls with the error (slope {slope:.3f} codes/ps)")
    return {"step_ps": 1 / slope, "offset_code": offset, "rows": rows}


def _conversion(row):
    return decode(row["sign"], [int(bit) for bit in row["samplers"]],
                  [(row["lap"] >> k) & 1 for k in range(3)], row["done"])


def reset_pulse(env):
    ckr = [(0, 0)]
    for cycle in range(3):
        base = cycle * 3.2e-9
        ckr += [(base + 1.6e-9, 0), (base + 1.6e-9 + EDGE, "{vdd}"), (base + 3.2e-9, "{vdd}"), (base + 3.2e-9 + EDGE, 0)]
    template = Template((HERE / "reset.sp").read_text())
    deck = template.substitute(header=env["header"], netlist=env["netlist"], folder=env["folder"],
                               ckr_pwl=pwl(ckr), step="4p", stop="9.6n", raw="reset.raw")
    waves = simulate(deck, env["dir"] / "reset", "reset")
    t, ckr_wave, rst_wave = waves["time"], waves["v(ckr)"], waves["v(rst)"]
    half = env["vdd"] / 2
    starts, ends = [], []
    for cycle in (1, 2):
        rise = first_crossing(t, ckr_wave, half, cycle * 3.2e-9 + 1.5e-9)
        up = first_crossing(t, rst_wave, half, rise)
        down = first_crossing(t, -rst_wave, -half, up) if up is not None else None
        if rise is None or up is None or down is None:
            raise RuntimeError("tdc_reset gave no RST pulse")
        starts.append(up - rise)
        ends.append(down - rise)
    return max(starts), max(ends)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def saturation(rows, offset, step_ps):
    """Usable range in LSB and whether codes past it saturate cleanly."""
    scale = full_scale(offset)
    ok = True
    edges = []
    for side in (1, -1):
        ordered = sorted((row for row in rows if np.sign(row["error_ps"]) == side), key=lambda row: abs(row["error_ps"]))
        codes = [signed_code(_conversion(row), offset) for row in ordered]
        saturated = [abs(code) == scale and (code > 0) == (side > 0) for code in codes]
        if not any(saturated):
            ok = False
            continue
        first = saturated.index(True)
        ok &= all(saturated[first:])
        inside = [abs(row["error_ps"]) for row, sat in zip(ordered, saturated) if not sat]
        reach = (max(inside) + abs(ordered[first]["error_ps"])) / 2 if inside else abs(ordered[first]["error_ps"])
        edges.append(reach)
    ok &= all(row["reset_clean"] for row in rows)
    return (min(edges) / step_ps if edges else float("nan")), int(ok)


def write_outputs(env, rows, offset, linearity):
    lines = ["ramp,error_ps,sign,lap,position,done,raw,code,valid,conversion_ns,samplers"]
    for row in rows:
        code = signed_code(_conversion(row), offset)
        lines.append(f"{row['ramp']},{row['error_ps']:.4f},{row['sign']},{row['lap']},{row['position']},{row['done']},"
                     f"{row['raw']},{code},{int(row['valid'])},{row['conversion_ns']:.4f},{row['samplers']}")
    (env["dir"] / "tdc_transfer.csv").write_text("\n".join(lines) + "\n")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), height_ratios=[2, 1])
    for ramp, style in (("full", "o"), ("fine", ".")):
        chosen = [row for row in rows if row["ramp"] == ramp]
        top.plot([row["error_ps"] for row in chosen], [signed_code(_conversion(row), offset) for row in chosen],
                 style, markersize=3, label=f"{ramp} ramp")
    top.set_xlabel("FB - REF (ps)")
    top.set_ylabel("code (LSB)")
    top.set_title(f"TDC transfer, {env['corner']}, step {linearity.step_ps:.2f} ps")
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
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args()
    if not 1 <= args.workers <= 4:
        raise SystemExit("tdc bench: 1 to 4 workers")

    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    rng = np.random.default_rng(env["seed"])
    started = time.time()

    try:
        measured = gain(env, args.workers, rng)
        step = measured["step_ps"]
        offset = measured["offset_code"]
        if args.gain:
            out = env["dir"] / args.out
            out.write_text(json.dumps({"corner": env["corner"], "step_ps": step, "offset_code": offset}, indent=1) + "\n")
            print(f"step_ps = {step:.4f}")
            print(f"offset_code = {offset}")
            print(f"cpu_s = {cpu_seconds():.1f}")
            return 0

        # fine ramp: two laps of raw codes on the positive side, one on the negative
        low, high = -(18 - offset) * step, (34 - offset) * step
        fine = convert(env, stratified(low, high, FINE_CONVERSIONS, rng) * 1e-12, "fine", args.workers)

        # full ramp past full scale, inside the frame
        reach = min(1.3 * full_scale(offset) * step * 1e-12, ERROR_LIMIT)
        half = FULL_CONVERSIONS // 2
        side = stratified(0.5 * reach, reach, half, rng)
        full = convert(env, np.concatenate((-side[::-1], side)), "full", args.workers, LONG)

        rst_start, rst_end = reset_pulse(env)
    except RuntimeError as error:
        print(f"tdc bench: {error}", file=sys.stderr)
        return 1

    from blare.measure import dnl_inl

    # gain conversions inside the fine ramp add to its density
    inside = [row for row in measured["rows"] if low <= row["error_ps"] <= high]
    dense = sorted(inside + fine, key=lambda row: row["error_ps"])
    codes = [signed_code(_conversion(row), offset) for row in dense]
    linearity = dnl_inl([row["error_ps"] for row in dense], codes)

    rows = measured["rows"] + fine + full
    range_lsb, saturation_ok = saturation(full, offset, linearity.step_ps)
    in_range = [row["conversion_ns"] for row in rows if row["done"] and np.isfinite(row["conversion_ns"])]
    invalid = sum(1 for row in rows if row["done"] and not row["valid"])
    if invalid:
        print(f"tdc bench: {invalid} captures with more than one sampler edge", file=sys.stderr)

    write_outputs(env, rows, offset, linearity)
    print(f"step_ps = {linearity.step_ps:.4f}")
    print(f"dnl_lsb = {linearity.worst_dnl:.4f}")
    print(f"inl_lsb = {linearity.worst_inl:.4f}")
    print(f"offset_code = {offset}")
    print(f"range_lsb = {range_lsb:.2f}")
    print(f"saturation_ok = {saturation_ok}")
    print(f"conversion_ns = {max(in_range):.4f}")
    print(f"rst_start_ns = {rst_start * 1e9:.4f}")
    print(f"rst_end_ns = {rst_end * 1e9:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"tdc bench: {len(rows)} conversions in {time.time() - started:.0f} s", file=sys.stderr)
    return 0


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    sys.exit(main())
