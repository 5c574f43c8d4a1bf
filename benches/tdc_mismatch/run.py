#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py   TDC code density under seeded threshold mismatch
# ---------------------------------------------------------------------------

import argparse
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from blare.logic import VALID  # noqa: E402
from blare.measure import dnl_inl  # noqa: E402
from blare.tdc_figures import code_width_lsb, offset_pulse_lsb  # noqa: E402
from blare.runtime import cpu_seconds  # noqa: E402


def _load_tdc_bench():
    spec = importlib.util.spec_from_file_location("tdc_bench", ROOT / "benches/tdc/run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tdc = _load_tdc_bench()

# ---------------------------------------------------------------------------
# Draws and ramp
# ---------------------------------------------------------------------------
SEEDS         = (1201, 1202, 1203)
SIGMA_ONE_FIN = 12e-3

# The codes used in lock take every stage of the lap once on each sign, so the
# ramp stops there. It is placed from the step expected at the corner, with no
# gain ramp first, to keep three draws within the CPU budget.
CODES       = 16
SPACING_LSB = 0.65

# Deck cells outside the TDC that sit in its signal path
DECK_CELLS = {"refbuf_cell": "refbuf", "reset_cell": "tdc_reset"}


# ---------------------------------------------------------------------------
# Mismatched netlists
# ---------------------------------------------------------------------------

def subcircuits(netlist):
    """Every .subckt of the netlist and the files it includes, as {name: lines}."""
    cells, seen = {}, set()

    def read(path):
        path = Path(path).resolve()
        if path in seen:
            return
        seen.add(path)
        current = None
        for line in path.read_text().splitlines():
            include = re.match(r'(?i)^\s*\.include\s+"?([^"\s]+)"?', line)
            if include:
                target = Path(include[1])
                read(target if target.is_absolute() else path.parent / target)
                continue
            words = line.split()
            if words and words[0].lower() == ".subckt":
                current = words[1]
                cells[current] = [line]
            elif current:
                cells[current].append(line)
                if words and words[0].lower() == ".ends":
                    current = None

    read(netlist)
    return cells


def mismatched(lines, name, rng):
    """A copy of one leaf subcircuit under a new name, each device with its own threshold offset."""
    copied = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            copied.append(" ".join([words[0], name] + words[2:]))
        elif words and words[0][0] in "Nn":
            fins = re.search(r"(?i)\bnfin=(\d+)", line)
            if not fins:
                raise ValueError(f"device without nfin in {name}: {line}")
            if re.search(r"(?i)\bdelvtrand=", line):
                raise ValueError(f"device already mismatched in {name}: {line}")
            offset = rng.normal(0.0, SIGMA_ONE_FIN / np.sqrt(int(fins[1])))
            copied.append(f"{line} delvtrand={offset:.6f}")
        elif words and words[0][0] in "Xx":
            raise ValueError(f"{name} is not a leaf cell: {line}")
        else:
            copied.append(line)
    return copied


def draw_netlist(env, seed, folder):
    """tdc.spice with a mismatched copy of every leaf instance, and copies of the deck's own cells."""
    rng = np.random.default_rng(seed)
    cells = subcircuits(env["netlist"])
    source = (env["folder"] / "tdc.spice").read_text().splitlines()
    assembly, copies, devices = [], [], 0
    for line in source:
        words = line.split()
        if words and words[0][0] in "Xx":
            cell = words[-1]
            if cell not in cells:
                raise ValueError(f"tdc.spice uses {cell}, which the netlist does not define")
            name = f"{cell}_{words[0].lower()}"
            copies += mismatched(cells[cell], name, rng) + [""]
            devices += sum(1 for entry in cells[cell] if entry.split() and entry.split()[0][0] in "Nn")
            line = " ".join(words[:-1] + [name])
        assembly.append(line)
    names = {}
    for key, cell in DECK_CELLS.items():
        if cell not in cells:
            raise ValueError(f"the netlist does not define {cell}")
        names[key] = f"{cell}_draw"
        copies += mismatched(cells[cell], names[key], rng) + [""]
        devices += sum(1 for entry in cells[cell] if entry.split() and entry.split()[0][0] in "Nn")

    folder.mkdir(parents=True, exist_ok=True)
    header = [f"* tdc.spice with threshold mismatch, seed {seed}, written by benches/tdc_mismatch/run.py", ""]
    (folder / "tdc.spice").write_text("\n".join(header + copies + assembly) + "\n")
    return names, devices


# ---------------------------------------------------------------------------
# One draw
# ---------------------------------------------------------------------------

def ramp(step_ps, rng):
    """Fine ramp over the codes used in lock on both signs."""
    lsb = step_ps * 1e-12
    reach = (CODES + 0.5) * lsb
    count = int(np.ceil(2 * reach / (SPACING_LSB * lsb)))
    return tdc.grid(-reach, reach, count, rng.uniform(0.05, 0.95)), reach


def one_draw(env, seed):
    folder = env["dir"] / f"seed{seed}"
    names, devices = draw_netlist(env, seed, folder)
    draw = dict(env, folder=folder, dir=folder, **names)
    rng = np.random.default_rng(seed + 1)

    guess = tdc.LSB_GUESS_PS.get(env["corner"], 2.5)
    errors, reach = ramp(guess, rng)
    rows = tdc.convert(draw, tdc.split(errors, guess * 1e-12, 1), "sweep", 1, careful=(0,))
    offset = tdc.smallest_raw(rows, 2 * guess)

    span = reach * 1e12
    inside = [row for row in rows if abs(row["error_ps"]) <= span]
    invalid = [row for row in inside if tdc.decoded(row, offset).kind != VALID]
    valid = sorted((row for row in inside if tdc.decoded(row, offset).kind == VALID), key=lambda row: row["error_ps"])
    linearity = dnl_inl([row["error_ps"] for row in valid], [tdc.decoded(row, offset).code for row in valid])
    pulse = offset_pulse_lsb([row["error_ps"] for row in valid], [tdc.decoded(row, offset).raw for row in valid],
                             linearity.step_ps, offset)
    return {
        "seed": seed,
        "devices": devices,
        "step_ps": linearity.step_ps,
        "dnl_lsb": linearity.worst_dnl,
        "inl_lsb": linearity.worst_inl,
        "zero_code_lsb": code_width_lsb(linearity, 0),
        "offset_code": offset,
        "offset_pulse_lsb": pulse,
        "resolution_lsb": tdc.resolution([row["error_ps"] for row in inside], linearity.step_ps,
                                         span / linearity.step_ps),
        "missing_codes": len(linearity.missing_codes),
        "invalid": invalid,
        "conversions": len(rows),
    }


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="TDC code density under mismatch")
    parser.parse_args()

    env = tdc.environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    print(f"sigma_mv_one_fin = {SIGMA_ONE_FIN * 1e3:.1f}")
    for seed in SEEDS:
        print(f"seed = {seed}")

    def attempt(seed):
        try:
            return one_draw(env, seed)
        except (RuntimeError, ValueError, OSError) as error:
            return f"seed {seed}: {error}"

    # one draw at a time, since signoff grants the bench one core
    draws = [attempt(seed) for seed in SEEDS]
    failures = [draw for draw in draws if isinstance(draw, str)]
    if failures:
        for failure in failures:
            print(f"tdc_mismatch bench: {failure}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1
    for figures in draws:
        print(f"seed {figures['seed']}: {figures['devices']} devices, step {figures['step_ps']:.4f} ps,"
              f" DNL {figures['dnl_lsb']:.3f}, INL {figures['inl_lsb']:.3f}, zero code {figures['zero_code_lsb']:.3f},"
              f" offset {figures['offset_code']} register, pulse {figures['offset_pulse_lsb']:.3f} LSB,"
              f" resolution {figures['resolution_lsb']:.2f} LSB, {figures['conversions']} conversions", file=sys.stderr)

    pulses = np.array([figures["offset_pulse_lsb"] for figures in draws])
    invalid = sum(len(figures["invalid"]) for figures in draws)
    print(f"dnl_lsb = {max(figures['dnl_lsb'] for figures in draws):.4f}")
    print(f"inl_lsb = {max(figures['inl_lsb'] for figures in draws):.4f}")
    print(f"dnl_resolution_lsb = {max(figures['resolution_lsb'] for figures in draws):.3f}")
    print(f"zero_code_lsb = {max(figures['zero_code_lsb'] for figures in draws):.4f}")
    print(f"step_ps = {max(figures['step_ps'] for figures in draws):.4f}")
    print(f"offset_pulse_spread_lsb = {np.ptp(pulses):.4f}")
    print(f"offset_pulse_sigma_lsb = {np.std(pulses, ddof=1):.4f}")
    print(f"missing_codes = {sum(figures['missing_codes'] for figures in draws)}")
    print(f"invalid_conversions = {invalid}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    for figures in draws:
        for row in figures["invalid"]:
            capture = tdc.decoded(row, figures["offset_code"])
            print(f"tdc_mismatch bench: seed {figures['seed']} conversion at {row['error_ps']:.2f} ps reads"
                  f" {capture.kind} (samples 0x{row['samples']:04x}, LAP {row['lap']}, DONE {row['done']})",
                  file=sys.stderr)
    return 1 if invalid else 0


if __name__ == "__main__":
    sys.exit(main())
