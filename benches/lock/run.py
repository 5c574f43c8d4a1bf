#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py   Whole-loop transistor lock bench with co-simulated logic
# ---------------------------------------------------------------------------
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from blare import measure, waveform  # noqa: E402

# ---------------------------------------------------------------------------
# Frequency plan and run length
# ---------------------------------------------------------------------------
F_REF = 312.5e6
T_REF = 1.0 / F_REF
N_DIVIDE = 16
PHASE_STEP = 40e-12
LOOP_GAIN = 0.07
TAIL_CYCLES = 32
MAX_STEP = 3e-12
RESIDUAL_BOUND_PS = 15.0
SETTLE_BOUND_PS = 10.0
LOCK_RUN_CYCLES = 24
HELD_CYCLES = 4
PROBE_CYCLES = 3
PROBE_ATTEMPTS = 4
FINE_TOLERANCE = 2
PROBE_DELAY = 0.6e-9
RAMP = 0.2e-9

SUPPLIES = ["VDD_REF", "VDD_DCO", "VDD_DIV", "VDD_TDC", "VDD_OUT"]

# ---------------------------------------------------------------------------
# Logic interface
# ---------------------------------------------------------------------------
# Every bit between the logic and the analog blocks passes one kit inverter,
# so the co-simulated wrapper sees and drives complements.
F_BITS = [f"F{i}" for i in range(64)]
TO_ANALOG = ["EN", "C0", "C1", "C2", "C3", "C4"] + [f"M{i}" for i in range(8)] + F_BITS + ["S0", "S1", "S2", "RSTB"]
FROM_ANALOG = ["REFB", "SIGN"] + [f"Q{i}" for i in range(16)] + ["LAP0", "LAP1", "LAP2", "DONE"] + [f"PH{i}" for i in range(5)]
OBSERVED = ["LOCK", "LOL"] + [f"CODE{i}" for i in range(8)] + [f"FINE{i}" for i in range(7)]


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def netlist_folder(netlist):
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.I)
        if match and "/build/netlist/" in match[1]:
            return Path(match[1]).parent
    raise BenchError(f"{netlist} includes no project netlist")


def assemblies(folder):
    found = sorted(folder.glob("*.spice"))
    if not any(path.name == "blare.spice" for path in found):
        raise BenchError(f"no blare.spice in {folder}")
    return found


def run_ngspice(deck, folder, stop):
    log = folder / (deck.stem + ".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)|Timestep too small|simulation\(s\) aborted|no such command", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck.name}: {bad[:3] or done.returncode}; see {log}")
    if "wrdata" in deck.read_text():
        data = folder / (deck.stem + ".dat")
        if not data.exists():
            raise BenchError(f"{deck.name} wrote no {data.name}; see {log}")
        last = data.read_text().strip().splitlines()[-1].split()
        if float(last[0]) < 0.999 * stop:
            raise BenchError(f"{deck.name} stopped at {float(last[0]) * 1e9:.2f} ns of {stop * 1e9:.2f} ns")
    return text


# ---------------------------------------------------------------------------
# Characterisation at the corner
# ---------------------------------------------------------------------------
def characterise(folder):
    jobs = {
        "dco": ([sys.executable, str(ROOT / "benches/dco/run.py"), "--find", f"{N_DIVIDE * F_REF:.6e}",
                 "--out", "dco_codes.json"], "dco_codes.json"),
        "tdc": ([sys.executable, str(ROOT / "benches/tdc/run.py"), "--gain", "--out", "tdc_gain.json"],
                "tdc_gain.json"),
    }
    running = {}
    for name, (argv, _) in jobs.items():
        work = folder / f"characterise_{name}"
        work.mkdir(exist_ok=True)
        log = open(work / "run.log", "w")
        child = os.environ | {"SIGNOFF_DIR": str(work)}
        running[name] = (subprocess.Popen(argv, cwd=work, env=child, stdout=log, stderr=subprocess.STDOUT), work, log)
    results = {}
    for name, (process, work, log) in running.items():
        process.wait()
        log.close()
        output = work / jobs[name][1]
        if process.returncode != 0 or not output.exists():
            raise BenchError(f"characterisation {name} failed; see {work / 'run.log'}")
        results[name] = json.loads(output.read_text())
    return results["dco"], results["tdc"]


def loop_gains(dco, tdc):
    step = tdc["step_ps"] * 1e-12
    gain_per_code = dco["kdco_hz"] * T_REF ** 2 / (N_DIVIDE * step)
    kp = LOOP_GAIN / gain_per_code
    ki = kp ** 2 * gain_per_code / 6.0
    return gain_per_code, kp, ki


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def bracketed(words, opening="+ ["):
    """SPICE continuation lines holding a bracketed list, wrapped at 90 columns."""
    lines, line = [], opening
    for word in words:
        if len(line) + len(word) > 90:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    lines.append(line.rstrip() + "]")
    return lines


def vector(names, prefix=""):
    return bracketed([f"{prefix}{name}" for name in names])


def logic_arguments(presets):
    words = ['"blare_cosim.vvp"'] + [f'"+{name}={value}"' for name, value in presets.items()]
    return bracketed(words, "+ sim_args=[")


def write_deck(path, env, presets, ref_delay, reset_release, stop, kick):
    folder = netlist_folder(env["SIGNOFF_NETLIST"])
    vdd = float(env["SIGNOFF_VDD"])
    half = T_REF / 2 - 40e-12
    lines = [
        "* Blare whole-loop lock run",
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        *[f'.include "{path}"' for path in assemblies(folder)],
        ".options method=trap klu rshunt=1e10",
        "",
        "* supplies",
        *[f"V{name} {name} 0 PWL(0 0 {RAMP:.3e} {{vdd}})" for name in SUPPLIES],
        f"VLOGIC VDD_LOGIC 0 PWL(0 0 {RAMP:.3e} {{vdd}})",
        f"VLOAD VDD_LOAD 0 PWL(0 0 {RAMP:.3e} {{vdd}})",
        "",
        "* reference behind its source impedance",
        f"VREFSRC REF_SRC 0 PULSE(0 {{vdd}} {ref_delay:.6e} 40p 40p {half:.6e} {T_REF:.6e})",
        "RREFSRC REF_SRC REF_IN {100*res_scale}",
        f"VRESET RESET_N 0 PWL(0 0 {reset_release:.6e} 0 {reset_release + 40e-12:.6e} {{vdd}})",
        "",
        "* analog top",
        "XBLARE REF_IN REFB " + " ".join(TO_ANALOG[:-4]),
        "+ S0 S1 S2 RSTB SIGN " + " ".join(f"Q{i}" for i in range(16)) + " LAP0 LAP1 LAP2 DONE",
        "+ PH0 PH1 PH2 PH3 PH4 OUTP OUTN " + " ".join(SUPPLIES) + " 0 blare",
        "",
        "* logic input pins",
        *[f"XIN_{name} 0 VDD_LOGIC {name} {name}_N INVx1_ASAP7_75t_R" for name in FROM_ANALOG],
        "",
        "* logic output pins",
        *[f"XOUT_{name} 0 VDD_LOGIC {name}_N {name} INVx1_ASAP7_75t_R" for name in TO_ANALOG],
        "",
        "* serializer clock load",
        *[f"XLOAD_{side}{index} 0 VDD_LOAD OUT{side} 0 QN_{side}{index} DFFHQNx1_ASAP7_75t_R"
          for side in "PN" for index in range(4)],
        *[f"CQN_{side}{index} QN_{side}{index} 0 {{1f*cap_scale}}" for side in "PN" for index in range(4)],
        "CLOADP OUTP 0 {5f*cap_scale}",
        "CLOADN OUTN 0 {5f*cap_scale}",
        "",
        "* wire on the nets of this level",
        *[f"CW_{net} {net} 0 {{0.15f*cap_scale}}" for net in
          ["REF_IN", "OUTP", "OUTN"] + FROM_ANALOG + [f"{name}_N" for name in FROM_ANALOG]
          + TO_ANALOG + [f"{name}_N" for name in TO_ANALOG]],
        "",
        "* co-simulated logic",
        ".model logic_model d_cosim simulation=\"ivlng\" delay=100p",
        *logic_arguments(presets),
        f".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd}",
        "+ t_rise=20p t_fall=20p input_load=1f",
        f".model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
        "ASENSE",
        *vector([f"{name}_N" for name in FROM_ANALOG] + ["RESET_N"]),
        *vector([f"{name}_N" for name in FROM_ANALOG] + ["RESET_N"], prefix="d_"),
        "+ to_digital",
        "ALOGIC",
        *vector([f"{name}_N" for name in FROM_ANALOG] + ["RESET_N"], prefix="d_"),
        *vector([f"{name}_N" for name in TO_ANALOG] + OBSERVED, prefix="d_"),
        "+ logic_model",
        "ADRIVE",
        *vector([f"{name}_N" for name in TO_ANALOG] + OBSERVED, prefix="d_"),
        *vector([f"{name}_N" for name in TO_ANALOG] + OBSERVED),
        "+ to_analog",
        "",
        "* start",
        *kick,
        "",
        f".tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e} uic",
        ".save v(REF_IN) v(xblare.ref) v(xblare.fb) v(xblare.ckp) v(LOCK) v(LOL)",
        "+ " + " ".join(f"v(CODE{i})" for i in range(8)) + " " + " ".join(f"v(FINE{i})" for i in range(7)),
        "+ " + " ".join(f"i(V{name})" for name in SUPPLIES),
        ".control",
        "run",
        "set numdgt=15",
        f"wrdata {path.stem}.dat v(xblare.ref) v(xblare.fb) v(xblare.ckp) v(LOCK) v(LOL)",
        "+ " + " ".join(f"v(CODE{i})" for i in range(8)) + " " + " ".join(f"v(FINE{i})" for i in range(7)),
        "+ " + " ".join(f"i(V{name})" for name in SUPPLIES),
        "rusage everything",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
VECTORS = ["ref", "fb", "ckp", "lock", "lol"] + [f"code{i}" for i in range(8)] + [f"fine{i}" for i in range(7)] \
    + [f"i_{name}" for name in SUPPLIES]


def simulate(folder, env, name, presets, ref_delay, reset_release, stop, kick):
    logic = ROOT / "build/logic/blare_cosim.vvp"
    if not logic.exists():
        raise BenchError(f"{logic} is missing; run make logic")
    shutil.copy(logic, folder / logic.name)
    deck = folder / f"{name}.sp"
    write_deck(deck, env, presets, ref_delay, reset_release, stop, kick)
    run_ngspice(deck, folder, stop)
    return waveform.read_wrdata(folder / f"{name}.dat", VECTORS)


def rising(data, name, vdd):
    t, v = data[name]
    return waveform.crossings(t, v, vdd / 2, "rise")


def bits(data, names, times, vdd):
    value = np.zeros(len(times), dtype=int)
    for index, name in enumerate(names):
        t, v = data[name]
        value |= (np.interp(times, t, v) > vdd / 2).astype(int) << index
    return value


def presets_for(codes, gains, offset):
    _, kp, ki = gains
    scale = 1 << 16
    return {
        "divider_select": N_DIVIDE - 14,
        "coarse": codes["coarse"],
        "medium": codes["medium"],
        "fine_start": codes["fine"] * scale,
        "kp": round(kp * scale),
        "ki": max(1, round(ki * scale)),
        "medium_step": round(codes["r_fine_per_medium"] * scale),
        "offset": offset,
        "lock_cycles": 64,
        "loop_enable": 1,
        "dco_enable": 1,
        "divider_release": 1,
    }


def dco_initial_state(folder, env, codes):
    """Operating point of the stopped DCO at the preset codes, as initial conditions for the whole deck.

    The bank's inner nodes hang on 2 Mohm bias resistors, so a start from zero
    volts would leave them off their bias for tens of nanoseconds.
    """
    assembly = netlist_folder(env["SIGNOFF_NETLIST"]) / "dco.spice"
    bits = {"EN": 0}
    bits |= {f"C{i}": (codes["coarse"] >> i) & 1 for i in range(5)}
    bits |= {f"M{i}": (codes["medium"] >> i) & 1 for i in range(8)}
    bits |= {f"F{i}": int(i < codes["fine"]) for i in range(64)}
    lines = [
        "* Blare DCO start state",
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        f'.include "{assembly}"',
        ".options rshunt=1e10",
        "VDD VDD 0 {vdd}",
        *[f"V{name} {name} 0 {{{value}*vdd}}" for name, value in bits.items()],
        "Xdco " + " ".join(bits) + " CKP CKN VDD 0 dco",
        "CCKP CKP 0 {1f*cap_scale}",
        "CCKN CKN 0 {1f*cap_scale}",
        ".control",
        "op",
        "set numdgt=8",
        "print all > dco_start.txt",
        ".endc",
        ".end",
    ]
    deck = folder / "dco_start.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, folder, 0.0)
    state = []
    for line in (folder / "dco_start.txt").read_text().splitlines():
        match = re.match(r"\s*(xdco\.[\w.]+)\s*=\s*(\S+)\s*$", line)
        if match:
            state.append(f".ic v(xblare.{match[1]})={float(match[2]):.6g}")
    if not state:
        raise BenchError(f"the DCO start state in {folder / 'dco_start.txt'} holds no inner node")
    return state


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def reference_delay(data, vdd):
    """Reference source delay that puts a REF edge at the TDC a phase step ahead of a settled FB edge."""
    fb = rising(data, "fb", vdd)
    ref = rising(data, "ref", vdd)
    if len(fb) < 3 or len(ref) < 1:
        raise BenchError(f"the open-loop start shows {len(fb)} FB and {len(ref)} REF edges")
    buffer_delay = ref[0] - PROBE_DELAY
    period = float(np.median(np.diff(fb[1:])))
    target = fb[-1] - PHASE_STEP - buffer_delay
    delay = target - np.floor((target - T_REF) / T_REF) * T_REF
    return delay, period, buffer_delay


def correct_fine(codes, period):
    """Codes moved by the frequency error of the whole deck, carried into medium outside the fine band."""
    frequency = N_DIVIDE / period
    fine = codes["fine"] + round((N_DIVIDE * F_REF - frequency) / codes["kdco_hz"])
    medium = codes["medium"]
    while fine > 56 and medium < 255:
        fine -= codes["r_fine_per_medium"]
        medium += 1
    while fine < 8 and medium > 0:
        fine += codes["r_fine_per_medium"]
        medium -= 1
    fine = int(np.clip(round(fine), 0, 64))
    return codes | {"medium": medium, "fine": fine}, frequency


def lock_transient_plot(path, errors_ps, lock_flag, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    cycles = np.arange(len(errors_ps))
    axis.plot(cycles, errors_ps, ".-", lw=0.8, ms=3, label="FB - REF at the TDC")
    axis.step(cycles, np.where(lock_flag, 1.0, 0.0) * max(5.0, np.nanmax(np.abs(errors_ps))) * 0.25, where="post",
              lw=0.8, label="lock flag")
    axis.axhline(0, color="0.6", lw=0.5)
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("phase error (ps)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Blare whole-loop lock bench")
    parser.add_argument("--cycles", type=int, default=int(os.environ.get("BLARE_LOCK_CYCLES", LOCK_RUN_CYCLES)),
                        help="reference cycles of the closed-loop run (environment BLARE_LOCK_CYCLES)")
    args = parser.parse_args()
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    # characterisation
    dco, tdc = characterise(folder)
    codes = {key: dco[key] for key in ("coarse", "medium", "fine", "kdco_hz", "r_fine_per_medium")}
    gains = loop_gains(dco, tdc)
    offset = int(tdc["offset_code"])
    print(f"tdc_step_ps = {tdc['step_ps']:.4f}")
    print(f"kdco_fine_mhz = {dco['kdco_hz'] * 1e-6:.4f}")
    print(f"phase_gain_lsb = {gains[0]:.5f}")

    # open-loop start, fine code corrected on the whole deck
    probe_stop = PROBE_CYCLES * T_REF
    for attempt in range(PROBE_ATTEMPTS):
        presets = presets_for(codes, gains, offset) | {"loop_enable": 0}
        start = dco_initial_state(folder, env, codes)
        data = simulate(folder, env, f"probe{attempt}", presets, PROBE_DELAY, PROBE_DELAY, probe_stop, start)
        delay, period, buffer_delay = reference_delay(data, vdd)
        corrected, frequency = correct_fine(codes, period)
        print(f"probe{attempt}_dco_ghz = {frequency * 1e-9:.5f}")
        if corrected["medium"] == codes["medium"] and abs(corrected["fine"] - codes["fine"]) <= FINE_TOLERANCE:
            break
        codes = corrected
    else:
        raise BenchError(f"the fine code did not settle in {PROBE_ATTEMPTS} open-loop starts")

    # closed loop
    presets = presets_for(codes, gains, offset)
    # The reset release, which starts the ring and the divider, stays where the
    # open-loop start had it, so FB keeps the edges that the reference was set by.
    stop = delay + (args.cycles + 1) * T_REF
    data = simulate(folder, env, "lock", presets, delay, PROBE_DELAY, stop, dco_initial_state(folder, env, codes))

    # phase error at the TDC inputs, one a reference edge after the logic starts
    ref = rising(data, "ref", vdd)
    fb = rising(data, "fb", vdd)
    ref = ref[ref > delay + T_REF / 2]
    fb = fb[fb > delay]
    errors, slips = measure.edge_errors(ref, fb, T_REF)
    errors_ps = np.asarray(errors) * 1e12
    flag = bits(data, ["lock"], ref + T_REF / 2, vdd).astype(bool)
    lost = bits(data, ["lol"], ref + T_REF / 2, vdd).any()
    print(f"phase_step_ps = {errors_ps[0]:.3f}")
    print(f"final_error_ps = {errors_ps[-1]:.3f}")
    print(f"cycles = {len(errors_ps)}")
    print(f"slips = {slips}")
    print(f"loss_of_lock_flags = {int(lost)}")

    # lock figures need a settled tail
    tail = min(TAIL_CYCLES, len(ref) - 1)
    if len(errors_ps) >= TAIL_CYCLES + HELD_CYCLES:
        figures = measure.lock_figures(errors_ps, TAIL_CYCLES, bound=SETTLE_BOUND_PS, slips=slips)
        set_at = int(np.argmax(flag)) if flag.any() else len(flag)
        held = flag.any() and flag[set_at:].all() and set_at <= len(flag) - HELD_CYCLES
        locked = held and not lost and figures.locked and figures.residual <= RESIDUAL_BOUND_PS
        print(f"lock_set_cycle = {set_at}")
        print(f"settle_cycle = {figures.settle_index}")
        print(f"locked = {int(locked)}")
        print(f"residual_ps = {figures.residual:.4f}")
        print(f"static_error_ps = {figures.static:.4f}")
    else:
        print(f"note: {len(errors_ps)} cycles are too few for the lock figures, which need {TAIL_CYCLES + HELD_CYCLES}",
              file=sys.stderr)

    # supply power over the tail
    window = (ref[-tail - 1], ref[-1])
    power = 0.0
    for name in SUPPLIES:
        t, current = data[f"i_{name}"]
        power += measure.average_power(t, np.full_like(t, vdd), current, *window)
    print(f"power_mw = {power * 1e3:.4f}")
    np.savetxt(folder / "lock_errors.csv", np.column_stack([np.arange(len(errors_ps)), errors_ps, flag]),
               delimiter=",", header="cycle,error_ps,lock", comments="", fmt=["%d", "%.4f", "%d"])
    lock_transient_plot(folder / "lock_transient.png", errors_ps, flag,
                        f"whole transistor loop with co-simulated logic, {env['SIGNOFF_CORNER']}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"lock bench: {error}", file=sys.stderr)
        sys.exit(1)
