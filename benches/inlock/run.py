#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py   Ten transistor reference cycles started in lock
# ---------------------------------------------------------------------------
import argparse
import importlib.util
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
LOCK = ROOT / "benches" / "lock"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(LOCK))

from blare import clocking, measure  # noqa: E402


def load_lock_bench():
    spec = importlib.util.spec_from_file_location("lock_bench", LOCK / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lock = load_lock_bench()
BenchError = lock.BenchError

# ---------------------------------------------------------------------------
# Run length and bounds
# ---------------------------------------------------------------------------
CYCLES       = 10
WORKERS      = 1
SHRINK_BOUND = 0.8
FINAL_CYCLES = 3
POLL_SECONDS = 0.5

# ---------------------------------------------------------------------------
# Area rule
# ---------------------------------------------------------------------------
# A fin takes one 27 nm fin pitch by two 54 nm gate pitches (gate and shared
# contact), doubled for wells, diffusion breaks and local routing. A
# capacitor is a metal finger capacitor at 1 fF/um2. The 0.15 fF of wire on a
# net stands for 0.75 um of wire at 0.2 fF/um on a 72 nm track. Resistors
# are left out, because the kit has no resistor to size them by.
FIN_AREA_UM2       = 2 * 0.027 * 0.108
CAPACITOR_FF_UM2   = 1.0
WIRE_FF_PER_UM     = 0.2
WIRE_TRACK_UM      = 0.072
TOP_CELL           = "blare"

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


# ---------------------------------------------------------------------------
# Characterisation
# ---------------------------------------------------------------------------
def run_jobs(folder, jobs, workers=WORKERS):
    """Runs characterisation scripts, at most workers cores at a time, each in its own folder.

    jobs maps a name to its arguments and the cores that it uses, and each
    job's result.json is returned under its name.
    """
    results, waiting, running = {}, list(jobs.items()), {}
    while waiting or running:
        busy = sum(job[3] for job in running.values())
        if waiting and (not running or busy + waiting[0][1][1] <= workers):
            name, (argv, cores) = waiting.pop(0)
            work = folder / f"characterise_{name}"
            work.mkdir(exist_ok=True)
            log = open(work / "run.log", "w")
            child = os.environ | {"SIGNOFF_DIR": str(work)}
            process = subprocess.Popen([sys.executable, *argv], cwd=work, env=child, stdout=log,
                                       stderr=subprocess.STDOUT)
            running[name] = (process, work, log, cores)
            continue
        finished = [name for name, job in running.items() if job[0].poll() is not None]
        if not finished:
            time.sleep(POLL_SECONDS)
            continue
        for name in finished:
            process, work, log, _ = running.pop(name)
            log.close()
            output = work / "result.json"
            if process.returncode != 0 or not output.exists():
                for other in running.values():
                    other[0].kill()
                    other[0].wait()
                raise BenchError(f"characterisation {name} failed; see {work / 'run.log'}")
            results[name] = json.loads(output.read_text())
    return results


def characterise(folder):
    jobs = {
        "dco": ([str(ROOT / "benches/dco/run.py"), "--find", f"{lock.N_DIVIDE * lock.F_REF:.6e}", "--out",
                 "result.json"], 1),
        "pins": ([str(LOCK / "pin_loads.py"), "--out", "result.json"], 1),
        "tdc": ([str(ROOT / "benches/tdc/run.py"), "--gain", "--workers", str(WORKERS), "--out", "result.json"],
                WORKERS),
    }
    results = run_jobs(folder, jobs)
    return results["dco"], results["tdc"], results["pins"]


# ---------------------------------------------------------------------------
# Area estimate
# ---------------------------------------------------------------------------
def spice_value(text):
    """Number of a SPICE value or a {value*scale} expression, with the scale at 1."""
    match = re.fullmatch(r"\{?\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnumk]?)\s*(?:\*\s*\w+)?\s*\}?", text.strip(), re.I)
    if not match:
        raise ValueError(f"unparsed value {text!r}")
    return float(match[1]) * SCALES.get(match[2].lower(), 1.0)


def subcircuits(paths):
    """Fins, capacitance, wire capacitance and instances of every subcircuit in the netlists."""
    cells, current = {}, None
    for path in paths:
        lines = []
        for line in Path(path).read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = {"fins": 0, "capacitance": 0.0, "wire": 0.0, "instances": []}
                cells[words[1].lower()] = current
            elif head == ".ends":
                current = None
            elif current is None:
                continue
            elif head.startswith("n") or head.startswith("m"):
                fins = [word for word in words if word.lower().startswith("nfin=")]
                if len(fins) != 1:
                    raise ValueError(f"{path}: device without one nfin: {line.strip()}")
                current["fins"] += int(fins[0].split("=")[1])
            elif head.startswith("c"):
                if len(words) < 4:
                    raise ValueError(f"{path}: capacitor without a value: {line.strip()}")
                key = "wire" if head.startswith("cwire") else "capacitance"
                current[key] += spice_value(words[3])
            elif head.startswith("x"):
                names = [word for word in words[1:] if "=" not in word]
                current["instances"].append(names[-1].lower())
    return cells


def analog_area(paths, top=TOP_CELL):
    """Estimated area in um2 of the top cell, from its fins, capacitors and wire."""
    cells = subcircuits(paths)

    def total(name, depth=0):
        if name not in cells:
            raise ValueError(f"subcircuit {name} is not in the netlists")
        if depth > 20:
            raise ValueError(f"subcircuit {name} nests too deeply")
        cell = cells[name]
        sums = np.array([cell["fins"], cell["capacitance"], cell["wire"]], dtype=float)
        for child in cell["instances"]:
            sums += total(child, depth + 1)
        return sums

    fins, capacitance, wire = total(top.lower())
    if fins <= 0:
        raise ValueError(f"{top} holds no transistor")
    wire_length = wire * 1e15 / WIRE_FF_PER_UM
    return fins * FIN_AREA_UM2 + capacitance * 1e15 / CAPACITOR_FF_UM2 + wire_length * WIRE_TRACK_UM


def netlist_files(env):
    folder = lock.netlist_folder(env["SIGNOFF_NETLIST"])
    return sorted(folder.glob("*.sp")) + lock.assemblies(folder)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Blare ten-cycle transistor run from lock")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles judged")
    args = parser.parse_args()
    if args.cycles < FINAL_CYCLES + 2:
        raise BenchError(f"{args.cycles} cycles are too few")
    env = lock.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    print(f"analog_area_um2 = {analog_area(netlist_files(env)):.2f}")

    # At ff the open-loop starts collapsed at 3 and 2.5 ps, and a change of
    # step between starts moves the ring's frequency by several fine codes,
    # so every run at ff takes the 2 ps step from the start.
    if os.environ.get("SIGNOFF_PROCESS", "").lower() == "ff":
        lock.step_in_use = lock.LAST_STEP

    # characterisation
    dco, tdc, pins = characterise(folder)
    codes = {key: dco[key] for key in ("coarse", "medium", "fine", "kdco_hz", "r_fine_per_medium")}
    gains = lock.loop_gains(dco, tdc)
    offset = int(tdc["offset_code"])
    print(f"tdc_step_ps = {tdc['step_ps']:.4f}")
    print(f"tdc_offset_code = {offset}")
    print(f"kdco_fine_mhz = {dco['kdco_hz'] * 1e-6:.4f}")
    print(f"r_fine_per_medium = {dco['r_fine_per_medium']:.4f}")
    print(f"phase_gain_lsb = {gains[0]:.5f}")

    # open-loop starts trim the fine code and place REF, and the loop closes on REF edge START_CYCLES + 1,
    # a phase step ahead of FB
    codes, delay, _, data = lock.trimmed_closed_loop(folder, env, "inlock", codes, gains, offset, pins, vdd,
                                                     args.cycles)

    ref = lock.rising(data, "ref", vdd)
    fb = lock.rising(data, "fb", vdd)
    ckp = lock.rising(data, "ckp", vdd)
    ref = ref[ref > delay][lock.START_CYCLES + 1:][:args.cycles + 1]
    if len(ref) < args.cycles + 1:
        raise BenchError(f"the run holds {len(ref)} REF edges after the loop closes, {args.cycles + 1} are needed")
    fb = fb[(fb > ref[0] - lock.T_REF / 2) & (fb < ref[-1] + lock.T_REF / 2)]
    errors, slips = measure.edge_errors(ref, fb, lock.T_REF)
    errors_ps = np.asarray(errors) * 1e12
    fines = lock.bits(data, [f"fine{i}" for i in range(7)], ref + 0.9 * lock.T_REF, vdd)
    for cycle, (error, fine) in enumerate(zip(errors_ps, fines)):
        print(f"error{cycle}_ps = {error:.3f}")
        print(f"fine{cycle} = {fine}")
    print(f"slips = {slips}")

    # the model, fitted from this run's characterisation, on the same step and DCO frequency
    frequency, fine = lock.before_close(data, vdd, ref[0], codes["kdco_hz"])
    model_ps = 1e12 * np.asarray(lock.model_step_errors(dco, tdc, codes, gains, errors[0], len(errors_ps), frequency,
                                                        fine))
    print(f"model_error_pct = {measure.model_error_pct(model_ps, errors_ps, errors_ps[0]):.2f}")

    # count of DCO cycles between FB edges
    counts = clocking.cycle_counts(ckp, fb) if slips == 0 and len(fb) == args.cycles + 1 else []
    held = measure.count_check(counts, lock.N_DIVIDE) if len(counts) == args.cycles else None
    print(f"count_worst = {held.worst if held else -1}")
    print(f"count_ok = {int(bool(held and held.held))}")

    # correction of the preset phase error
    sign = measure.correction_sign(errors_ps, fines, SHRINK_BOUND, FINAL_CYCLES)
    print(f"code_moves = {sign.code_moves:.3f}")
    print(f"error_shrink = {sign.shrink:.4f}")
    print(f"sign_ok = {int(sign.correct and slips == 0)}")

    # reference spur of the DCO edges over the ten cycles
    window = ckp[(ckp >= fb[0] - lock.T_REF / (2 * lock.N_DIVIDE)) & (ckp < fb[-1] - lock.T_REF / (2 * lock.N_DIVIDE))]
    spur = measure.reference_spur(window, lock.F_REF)
    print(f"spur_tie_peak_ps = {spur.tie_peak_s * 1e12:.4f}")
    print(f"spur_dbc = {spur.spur_dbc:.2f}")

    np.savetxt(folder / "inlock_errors.csv", np.column_stack([np.arange(len(errors_ps)), errors_ps, fines]),
               delimiter=",", header="cycle,error_ps,fine", comments="", fmt=["%d", "%.4f", "%d"])
    print(f"cpu_s = {lock.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"inlock bench: {error}", file=sys.stderr)
        sys.exit(1)
