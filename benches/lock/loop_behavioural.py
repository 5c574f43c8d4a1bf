#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop_behavioural.py   Behavioural closed-loop run and its check
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from blare import measure, waveform  # noqa: E402

HERE = Path(__file__).resolve().parent
DECK = HERE / "loop_behavioural.sp"
STANDIN = HERE / "loop_behavioural_standin.v"
LOGIC = ROOT / "build" / "logic" / "blare_cosim.vvp"
DATA = "loop_behavioural.dat"

# ---------------------------------------------------------------------------
# Stand-in and check settings
# ---------------------------------------------------------------------------
# The stand-in is compiled with these values, so the check and the TDC agree.
REF_PERIOD = 3.2e-9
FIRST_REF = 0.8e-9
LSB = 2.5e-12
OFFSET_PULSE = 6.5 * LSB
PHASE_ERROR = 40e-12
FULL_SCALE = 48
FULL_RAW = 48
VDD = 0.7
SETTLE_BOUND = 2 * LSB
TAIL = 32
START_EDGES = 2

# The code decoded from REF edge k is on the outputs from 1.5 Tref plus
# the CKR and logic delays after that edge until the next update.
SAMPLE_DELAY = 1.5 * REF_PERIOD + 0.8e-9

OBSERVED = (["LOCK", "LOL"] + [f"CODE{i}" for i in range(8)] + [f"FINE{i}" for i in range(7)]
            + ["CLASS0", "CLASS1", "RAIL"])
VECTORS = ["REF", "FB"] + OBSERVED

FAILURE_PATTERNS = [
    r"^\s*(Error|ERROR|Fatal)",
    r"Timestep too small",
    r"simulation\(s\) aborted",
    r"mismatched XSPICE/co-simulator",
    r"impossible delay",
    r"in the past",
    r"time reversal",
    r"behind vtime",
    r"Duplicate value",
    r"blare_cosim: error",
    r"Cannot open",
]


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Build and run
# ---------------------------------------------------------------------------
def build_logic():
    done = subprocess.run(["make", "-s", "logic"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not LOGIC.is_file():
        raise BenchError(f"make logic failed:\n{done.stdout}{done.stderr}")


def compile_standin(folder):
    overrides = [
        f"-GLSB={LSB * 1e12:.6f}",
        f"-GOFFSET_PULSE={OFFSET_PULSE * 1e12:.6f}",
        f"-GPHASE_ERROR={PHASE_ERROR * 1e12:.6f}",
        f"-GREF_PERIOD={REF_PERIOD * 1e12:.6f}",
        f"-GFIRST_REF={FIRST_REF * 1e12:.6f}",
    ]
    for stale in ["inputs.h", "outputs.h", "inouts.h"]:
        (folder / stale).unlink(missing_ok=True)
    log = folder / "standin.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "vlnggen", "--", "--timing", "-Wno-ZERODLY", *overrides,
                               str(STANDIN)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    library = folder / (STANDIN.stem + ".so")
    if done.returncode != 0 or not library.is_file():
        raise BenchError(f"stand-in did not compile; see {log}")


def stop_time(deck_text):
    match = re.search(r"^\.tran\s+\S+\s+(\S+)", deck_text, re.M | re.I)
    if not match:
        raise BenchError("deck has no .tran line")
    return spice_number(match[1])


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise BenchError(f"unparsed SPICE number {text!r}")
    return float(match[1]) * scale.get(match[2], 1.0)


def run_deck(folder):
    shutil.copy(LOGIC, folder / LOGIC.name)
    deck = folder / DECK.name
    shutil.copy(DECK, deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / DATA).unlink(missing_ok=True)

    log = folder / "loop_behavioural.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if any(re.search(p, line) for p in FAILURE_PATTERNS)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed: {bad[:3] or done.returncode}; see {log}")

    data = folder / DATA
    if not data.is_file():
        raise BenchError(f"ngspice wrote no {DATA}; see {log}")
    stop = stop_time(deck.read_text())
    last = data.read_text().rstrip().rsplit("\n", 1)[-1].split()
    if not last or float(last[0]) < 0.999 * stop:
        raise BenchError(f"run stopped before {stop * 1e9:.1f} ns; see {log}")
    return text


def presets_from_log(text):
    """The preset values that the wrapper printed when it started."""
    lines = [line for line in text.splitlines() if line.startswith("blare_cosim: presets ")]
    if len(lines) != 1:
        raise BenchError(f"expected one preset line from the wrapper, found {len(lines)}")
    presets = {}
    for word in lines[0].split()[2:]:
        match = re.fullmatch(r"(\w+)=(\d+)", word)
        if not match:
            raise BenchError(f"unparsed preset {word!r}")
        presets[match[1]] = int(match[2])
    return presets


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------
def expected_code(error, offset):
    """Code that the stand-in TDC and the decoder give for an FB - REF error.

    Returns None when the pulse ends within 1 fs of a stage boundary, where
    the crossing interpolation cannot tell the code.
    """
    error = float(error)
    if not math.isfinite(error):
        raise ValueError("error is not finite")
    stages = (abs(error) + OFFSET_PULSE) / LSB
    if abs(stages - round(stages)) * LSB < 1e-15:
        return None
    raw = math.floor(stages) - 1
    if raw >= FULL_RAW:
        return FULL_SCALE if error > 0 else -FULL_SCALE
    return raw - offset if error > 0 else offset - raw


def sample_word(waves, name, width, times, signed=False):
    """Integer word from bit waveforms NAME0..NAME(width-1) at given times."""
    times = np.asarray(times, dtype=float)
    value = np.zeros(len(times), dtype=int)
    for i in range(width):
        key = f"{name}{i}"
        if key not in waves:
            raise ValueError(f"no waveform {key}")
        t, v = waves[key]
        if len(times) and (times.min() < t[0] or times.max() > t[-1]):
            raise ValueError(f"sample times lie outside the {key} waveform")
        value += (np.interp(times, t, v) > VDD / 2).astype(int) << i
    if signed:
        value = np.where(value >= 1 << (width - 1), value - (1 << width), value)
    return value


def observe(folder):
    """Per-cycle error, code, fine code, lock and loss flags of a finished run."""
    waves = waveform.read_wrdata(folder / DATA, VECTORS)
    t_ref, v_ref = waves["REF"]
    t_fb, v_fb = waves["FB"]
    ref = waveform.crossings(t_ref, v_ref, VDD / 2)
    fb = waveform.crossings(t_fb, v_fb, VDD / 2)
    if len(ref) < TAIL + 2:
        raise BenchError(f"only {len(ref)} REF edges")

    # The deck's REF source starts 1 ps late and crosses mid-way up its 10 ps
    # edge, and the stand-in's own reference schedule must agree with it.
    schedule = FIRST_REF + 6e-12 + REF_PERIOD * np.arange(len(ref))
    if np.max(np.abs(ref - schedule)) > 1e-15:
        raise BenchError("REF source of the deck and the stand-in schedule disagree")

    # The start bit crosses two CKR flip-flops in the logic, so the loop
    # closes START_EDGES reference cycles after reset, and the check begins there.
    pairs = measure.edge_errors(ref, fb, REF_PERIOD)
    ref = ref[ref + SAMPLE_DELAY < t_ref[-1]]
    when = (ref + SAMPLE_DELAY)[START_EDGES:]
    return {
        "errors": pairs.errors[START_EDGES:len(ref)],
        "slips": pairs.slips,
        "codes": sample_word(waves, "CODE", 8, when, signed=True),
        "fines": sample_word(waves, "FINE", 7, when),
        "classes": sample_word(waves, "CLASS", 2, when),
        "rail": np.interp(when, *waves["RAIL"]) > VDD / 2,
        "lock": np.interp(when, *waves["LOCK"]) > VDD / 2,
        "loss": np.interp(when, *waves["LOL"]) > VDD / 2,
    }


def check(observed, offset):
    """Prints the error sequence and returns the figures of the run."""
    errors, codes, fines, lock = observed["errors"], observed["codes"], observed["fines"], observed["lock"]
    mismatches = 0
    print("cycle  error_ps  code  class  expected  fine  lock")
    for k, (error, code, kind, fine, locked) in enumerate(zip(errors, codes, observed["classes"], fines, lock)):
        expected = None if np.isnan(error) else expected_code(error, offset)
        if expected is not None and expected != code:
            mismatches += 1
        shown = "-" if expected is None else str(expected)
        print(f"{k:5d}  {error * 1e12:8.3f}  {code:4d}  {kind:5d}  {shown:>8}  {fine:4d}  {int(locked):4d}")

    figures = measure.lock_figures(errors * 1e12, TAIL, bound=SETTLE_BOUND * 1e12, slips=observed["slips"])
    return {
        "initial_error_ps": errors[0] * 1e12,
        "settle_cycles": figures.settle_index,
        "residual_ps": figures.residual,
        "static_error_ps": figures.static,
        "slips": observed["slips"],
        "code_mismatches": mismatches,
        "invalid_captures": int(np.count_nonzero(observed["classes"])),
        "rail_cycles": int(np.count_nonzero(observed["rail"])),
        "lock_cycle": int(np.argmax(lock)) if lock.any() else -1,
        "locked": int(bool(lock[-1]) and figures.locked),
        "loss_of_lock": int(observed["loss"].any()),
    }


def run(folder):
    """Builds, simulates and checks one run in folder, returning its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    build_logic()
    compile_standin(folder)
    log = run_deck(folder)
    presets = presets_from_log(log)
    if presets.get("loop_enable") != 1 or "offset" not in presets:
        raise BenchError(f"wrapper did not take the deck's presets: {presets}")
    return presets, check(observe(folder), presets["offset"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, help="run folder")
    args = parser.parse_args()
    folder = args.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "logic" / "loop_behavioural")

    try:
        _, results = run(folder.resolve())
    except (BenchError, ValueError) as error:
        print(f"loop_behavioural: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    good = (results["locked"] == 1 and results["loss_of_lock"] == 0 and results["slips"] == 0
            and results["code_mismatches"] == 0 and results["invalid_captures"] == 0)
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
