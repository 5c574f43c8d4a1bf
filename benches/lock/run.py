#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py   Whole-loop transistor lock bench with co-simulated logic
# ---------------------------------------------------------------------------
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from blare import logic, measure, model_loop, simlog, waveform  # noqa: E402
from blare.dco import bank_levels  # noqa: E402
from blare.model_plant import TdcCurve  # noqa: E402
from blare.runtime import cpu_seconds  # noqa: E402
from pin_loads import pin_cell_lines, pin_start_lines, serializer_lines  # noqa: E402

# ---------------------------------------------------------------------------
# Frequency plan and run length
# ---------------------------------------------------------------------------
F_REF             = 312.5e6
T_REF             = 1.0 / F_REF
N_DIVIDE          = 16
PHASE_STEP        = 20e-12
LOOP_GAIN         = 0.07
LOCK_WINDOW       = 16
TAIL_CYCLES       = 32
LOCK_RUN_CYCLES   = 56
HELD_CYCLES       = 4
RESIDUAL_BOUND_PS = 15.0
SETTLE_BOUND_PS   = 10.0
MAX_STEP          = 3e-12
RETRY_STEP        = 2.5e-12
LAST_STEP         = 2e-12
NUDGE_BEFORE      = 40e-12
NUDGED_RERUNS     = 1
RAMP              = 0.2e-9
RELEASE           = 0.6e-9
START_CYCLES      = 6
PROBE_ATTEMPTS    = 4
FINE_TOLERANCE    = 1.5
SECANT_CODES      = 3
PREDICTED_CODES   = 16
FIRST_REF_AFTER   = 0.5e-9
FREQUENCY_WINDOW  = 2 * T_REF
DRIFT_TOLERANCE   = 0.2
SETTLE_TIME       = 30e-9
PIN_READY         = 1.2e-9
START_ITERATIONS  = 4
JUMP_TIME         = 100e-12
ALONE_CYCLES      = 20

SUPPLIES = ["VDD_REF", "VDD_DCO", "VDD_DIV", "VDD_TDC", "VDD_OUT"]
STARTED  = "blare_cosim: presets "

# ---------------------------------------------------------------------------
# Logic interface
# ---------------------------------------------------------------------------
# The wrapper's vectors assume a kit inverter on every bit between the logic
# and the analog blocks, so it reads and drives complements. In this deck each
# inverter is its input capacitance, or its output resistance behind a bridge,
# measured at the corner, and its inversion and delay move into digital gates.
F_BITS      = [f"F{i}" for i in range(64)]
BANK        = ["EN", "C0", "C1", "C2", "C3", "C4"] + [f"M{i}" for i in range(8)] + F_BITS
TRIM        = [f"T{i}" for i in range(6)]
TO_ANALOG   = BANK + ["S0", "S1", "S2", "RSTB"] + TRIM
TDC_OUT     = ["SIGN"] + [f"Q{i}" for i in range(16)] + ["LAPA1", "LAPA2", "LAPB1", "LAPB2", "DONE"]
FROM_ANALOG = ["REFB"] + TDC_OUT + [f"PH{i}" for i in range(5)]
WRAP        = [f"W{i}" for i in range(4)]
SENSED      = FROM_ANALOG + WRAP
OBSERVED    = (["LOCK", "LOL"] + [f"CODE{i}" for i in range(8)] + [f"FINE{i}" for i in range(7)]
               + ["CLASS0", "CLASS1", "RAIL"])

VECTORS = (["ref", "fb", "ckp", "lock", "lol"] + [f"code{i}" for i in range(8)] + [f"fine{i}" for i in range(7)]
           + ["class0", "class1"] + [f"i_{name}" for name in SUPPLIES])
CLASSES = ["valid", "saturated", "none", "corrupt"]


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


def run_ngspice(deck, folder, stop, started=None):
    log = folder / (deck.stem + ".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = simlog.problems(text, started)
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
    """DCO codes and gain, TDC gain and offset, and the kit pin loads, one simulation at a time.

    Signoff grants a bench run one core, so every characterisation runs
    alone and the TDC bench takes a single worker.
    """
    jobs = {
        "dco": [str(ROOT / "benches/dco/run.py"), "--find", f"{N_DIVIDE * F_REF:.6e}", "--out", "result.json"],
        "tdc": [str(ROOT / "benches/tdc/run.py"), "--gain", "--workers", "1", "--out", "result.json"],
        "pins": [str(ROOT / "benches/lock/pin_loads.py"), "--out", "result.json"],
    }
    results = {}
    for name, argv in jobs.items():
        work = folder / f"characterise_{name}"
        work.mkdir(exist_ok=True)
        child = os.environ | {"SIGNOFF_DIR": str(work)}
        with open(work / "run.log", "w") as log:
            done = subprocess.run([sys.executable, *argv], cwd=work, env=child, stdout=log, stderr=subprocess.STDOUT)
        output = work / "result.json"
        if done.returncode != 0 or not output.exists():
            raise BenchError(f"characterisation {name} failed; see {work / 'run.log'}")
        results[name] = json.loads(output.read_text())
    return results["dco"], results["tdc"], results["pins"]


def loop_gains(dco, tdc):
    step = tdc["step_ps"] * 1e-12
    gain_per_code = dco["kdco_hz"] * T_REF ** 2 / (N_DIVIDE * step)
    kp = LOOP_GAIN / gain_per_code
    ki = kp ** 2 * gain_per_code / 6.0
    return gain_per_code, kp, ki


def model_step_errors(dco, tdc, codes, gains, step, cycles, frequency, fine):
    """The model's per-cycle errors after the phase step, its DCO at the frequency the deck ran at before the loop closed.

    frequency is measured at the preset medium code and the fine code that
    the bank held then (fine, the mean of the observed codes), so the model
    starts with the deck's own frequency offset from N times the reference.
    """
    if not (np.isfinite(frequency) and frequency > 0 and np.isfinite(fine)):
        raise ValueError(f"the DCO frequency {frequency!r} at fine code {fine!r} cannot start the model")
    fine_gain = float(dco["kdco_hz"])
    r = float(dco["r_fine_per_medium"])
    band = model_loop.linear_band(frequency, fine_gain, fine_gain * r, codes["medium"], fine)
    curve = TdcCurve.constant(float(tdc["step_ps"]) * 1e-12, int(tdc["offset_code"]) + 0.5)
    plant = model_loop.Plant(band=band, tdc=curve, ratio=N_DIVIDE)
    _, kp, ki = gains
    registers = logic.Registers(medium=int(codes["medium"]), fine_start=int(round(codes["fine"] * model_loop.SCALE)),
                                kp=int(round(kp * model_loop.SCALE)), ki=max(1, int(round(ki * model_loop.SCALE))),
                                medium_step=int(round(r * model_loop.SCALE)), offset=int(tdc["offset_code"]),
                                crossing_enable=0)

    # The DCO runs free over the edges before the first capture that the
    # filter takes, so the start is moved until that capture sees the step.
    start = step
    for _ in range(2):
        errors = model_loop.python_run(plant, model_loop.closed(replace(registers)), cycles + model_loop.START_EDGES,
                                       [25.0], start_error=start).errors[model_loop.START_EDGES:]
        start += step - errors[0]
    return errors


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


def write_deck(path, env, presets, pins, ref_delay, stop, start_state, held, step=MAX_STEP):
    folder = netlist_folder(env["SIGNOFF_NETLIST"])
    vdd = float(env["SIGNOFF_VDD"])
    half = T_REF / 2 - 40e-12
    lines = [
        "* Blare whole-loop lock run",
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        *[f'.include "{path}"' for path in assemblies(folder)],
        ".options method=gear klu rshunt=1e10",
        "",
        "* supplies, the DCO's at full level from its settled start",
        *[f"V{name} {name} 0 {{vdd}}" if name == "VDD_DCO" else f"V{name} {name} 0 PWL(0 0 {RAMP:.3e} {{vdd}})"
          for name in SUPPLIES],
        "",
        "* reference behind its source impedance",
        f"VREFSRC REF_SRC 0 PULSE(0 {{vdd}} {ref_delay:.6e} 40p 40p {half:.6e} {T_REF:.6e})",
        "RREFSRC REF_SRC REF_IN {100*res_scale}",
        f"VRESET RESET_N 0 PWL(0 0 {RELEASE:.6e} 0 {RELEASE + 40e-12:.6e} {{vdd}})",
        "",
        "* analog top",
        "XBLARE REF_IN REFB " + " ".join(BANK),
        "+ " + " ".join(TO_ANALOG[len(BANK):]),
        "+ " + " ".join(TDC_OUT),
        "+ PH0 PH1 PH2 PH3 PH4 " + " ".join(WRAP) + " OUTP OUTN " + " ".join(SUPPLIES) + " 0 blare",
        "",
        "* kit inverters at the logic pins, as measured at this corner",
        *pin_cell_lines(pins, SENSED, TO_ANALOG, vdd, held=held, ready=PIN_READY),
        "",
        "* serializer clock pins, as measured at this corner, and 5 fF on each side",
        *serializer_lines(pins),
        "CLOADP OUTP 0 {5f*cap_scale}",
        "CLOADN OUTN 0 {5f*cap_scale}",
        "",
        "* wire on the nets of this level",
        *[f"CW_{net} {net} 0 {{0.15f*cap_scale}}"
          for net in ["REF_IN", "OUTP", "OUTN"] + FROM_ANALOG + WRAP + TO_ANALOG],
        "",
        "* co-simulated logic",
        ".model logic_model d_cosim simulation=\"ivlng\" delay=100p",
        *logic_arguments(presets),
        f".model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
        f".model observer dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}",
        "+ t_rise=10p t_fall=10p input_load=1f",
        "ASENSE",
        *vector(SENSED + ["RESET_N"]),
        *vector(SENSED + ["RESET_N"], prefix="d_"),
        "+ to_digital",
        "ALOGIC",
        *vector([f"{name}_N" for name in SENSED] + ["RESET_N"], prefix="d_"),
        *vector([f"{name}_N" for name in TO_ANALOG] + OBSERVED, prefix="d_"),
        "+ logic_model",
        "AOBSERVE",
        *vector(OBSERVED, prefix="d_"),
        *vector(OBSERVED),
        "+ observer",
        "",
        "* start",
        *start_state,
        "",
        f".tran {step:.3e} {stop:.6e} 0 {step:.3e} uic",
        ".save v(REF_IN) v(xblare.ref) v(xblare.fb) v(xblare.ckp) v(LOCK) v(LOL)",
        "+ " + " ".join(f"v(CODE{i})" for i in range(8)) + " " + " ".join(f"v(FINE{i})" for i in range(7)),
        "+ v(CLASS0) v(CLASS1) " + " ".join(f"i(V{name})" for name in SUPPLIES),
        ".control",
        "run",
        "set numdgt=15",
        f"wrdata {path.stem}.dat v(xblare.ref) v(xblare.fb) v(xblare.ckp) v(LOCK) v(LOL)",
        "+ " + " ".join(f"v(CODE{i})" for i in range(8)) + " " + " ".join(f"v(FINE{i})" for i in range(7)),
        "+ v(CLASS0) v(CLASS1) " + " ".join(f"i(V{name})" for name in SUPPLIES),
        "rusage everything",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def dco_deck(env, name, codes, source_ohm, control, enable_at=None, initial=()):
    """A deck of the DCO and its clock load at the preset codes.

    EN is high from the start when enable_at is 0, rises at enable_at when
    it is later, and stays low when it is None. Each bank input is driven
    through the logic pins' source resistance, as in the whole deck.
    """
    assembly = netlist_folder(env["SIGNOFF_NETLIST"]) / "dco.spice"
    levels = bank_levels(codes["coarse"], codes["medium"], int(codes["fine"]), enable=0)
    if enable_at is None:
        enable = "VEN EN 0 0"
    elif enable_at == 0:
        enable = "VEN EN 0 {vdd}"
    else:
        enable = f"VEN EN 0 PWL(0 0 {enable_at:.3e} 0 {enable_at + 10e-12:.3e} {{vdd}})"
    return [
        f"* Blare DCO {name}",
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        f'.include "{assembly}"',
        ".options method=gear rshunt=1e10",
        "VDD VDD 0 {vdd}",
        enable,
        *[line for bit, level in levels.items() if bit != "EN"
          for line in (f"V{bit} {bit}_D 0 {{{level}*vdd}}", f"R{bit} {bit}_D {bit} {source_ohm:.0f}")],
        "Xdco " + " ".join(levels) + " CKP CKN VDD 0 dco",
        "Xckload CKN VDD 0 ckload",
        "CCKP CKP 0 {1f*cap_scale}",
        *[f".ic v({node})={value:.8g}" for node, value in initial],
        ".control",
        *control,
        ".endc",
        ".end",
    ]


def dco_values(folder, env, codes, source_ohm, name, probes, enable_at=None, initial=(), measures=()):
    """Voltages of (node, time) probes in a transient of the DCO alone, from its operating point or from initial.

    Each of measures is the body of a further meas statement, whose result
    follows the probes' in the list returned.
    """
    stop = max(time for _, time in probes) + LAST_STEP
    finds = [f"meas tran s{index} find v({node}) at={time:.6e}" for index, (node, time) in enumerate(probes)]
    finds += [f"meas tran s{index} {body}" for index, body in enumerate(measures, len(probes))]
    probes = list(probes) + list(measures)
    start = " uic" if initial else ""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(dco_deck(env, name, codes, source_ohm, [
        f"tran {LAST_STEP:.3e} {stop:.6e} 0 {LAST_STEP:.3e}{start}", *finds, "set numdgt=8",
        "print " + " ".join(f"s{index}" for index in range(len(probes))) + f" > {name}.txt"],
        enable_at, initial)) + "\n")
    run_ngspice(deck, folder, 0.0)
    found = {}
    for line in (folder / f"{name}.txt").read_text().splitlines():
        match = re.match(r"\s*s(\d+)\s*=\s*(\S+)\s*$", line)
        if match:
            found[int(match[1])] = float(match[2])
    if sorted(found) != list(range(len(probes))):
        raise BenchError(f"{name} gives {len(found)} of {len(probes)} DCO probes; see {folder / (name + '.log')}")
    return [found[index] for index in range(len(probes))]


def node_values(path):
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(xdco\.[\w.]+)\s*=\s*(\S+)\s*$", line)
        if match:
            values[match[1]] = float(match[2])
    if not values:
        raise BenchError(f"{path} holds no DCO node")
    return values


def dco_initial_state(folder, env, codes, source_ohm):
    """Initial conditions of the whole deck's DCO, running settled at the preset codes, and its frequency alone.

    The bank's inner nodes hang on bias resistors to VMID, whose divider is
    weak beside those resistors in parallel, so their common level settles
    with a time constant of about 3.6 ns at slow. A ring that starts or stops
    moves that level, and so does the start of a transient from initial
    conditions, where the devices' inner nodes begin at zero and the
    switches' channel charge lands on the bank's inner nodes. A whole deck
    started from the stopped ring ran 70 MHz low at first and still drifted
    1.3 MHz over its last 6 ns. The DCO is therefore run alone at the preset
    codes until it has settled, and the whole deck starts from that state
    with the ring running. The bank's inner nodes start offset by the amount
    that a start from that state moves them, found by a few short runs of the
    DCO alone.
    """
    stopped = folder / "dco_start.sp"
    stopped.write_text("\n".join(dco_deck(env, "stopped", codes, source_ohm,
                                          ["op", "set numdgt=8", "print all > dco_start.txt"])) + "\n")
    run_ngspice(stopped, folder, 0.0)
    nodes = list(node_values(folder / "dco_start.txt"))
    bank = [node for node in nodes if re.fullmatch(r"xdco\.(x(coarse|medium|fine)\d+\.\w+|vmid)", node)]

    probes = [(node, SETTLE_TIME) for node in nodes] + [(node, SETTLE_TIME + JUMP_TIME) for node in bank]
    half = float(env["SIGNOFF_VDD"]) / 2
    early = SETTLE_TIME - 2 * T_REF
    span = (f"trig v(ckp) val={half:.4f} td={early:.6e} rise=1 "
            f"targ v(ckp) val={half:.4f} td={early:.6e} rise={ALONE_CYCLES + 1}")
    values = dco_values(folder, env, codes, source_ohm, "dco_settle", probes, enable_at=10e-12, measures=[span])
    running = dict(zip(nodes, values))
    target = dict(zip(bank, values[len(nodes):-1]))
    alone = ALONE_CYCLES / values[-1]

    offset = dict.fromkeys(bank, 0.0)
    for attempt in range(START_ITERATIONS):
        start = [(node, running[node] + offset.get(node, 0.0)) for node in nodes]
        moved = dco_values(folder, env, codes, source_ohm, f"dco_jump{attempt}", [(node, JUMP_TIME) for node in bank],
                           enable_at=0.0, initial=start)
        for node, value in zip(bank, moved):
            offset[node] -= value - target[node]
    print(f"start_offset_vmid_mv = {offset['xdco.vmid'] * 1e3:.2f}")

    return [f".ic v(xblare.{node})={value + offset.get(node, 0.0):.6g}" for node, value in running.items()], alone


def start_levels(codes):
    return bank_levels(codes["coarse"], codes["medium"], int(codes["fine"]), enable=1)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
# A stop on a short step depends on the exact time points near a TDC edge.
# A breakpoint ahead of the stop moves those points, and a rerun at the
# same step keeps the ring's frequency, where a shorter step moves it. It
# passed about half the stops tried, so only one such rerun is made.
#
# The simulated ring runs about 0.07 % faster at a 2 ps step than at 2.5 ps,
# so once a run needs a shorter step every later run of the bench keeps it,
# and the fine code trimmed in the open-loop starts holds in the closed loop.
step_in_use = MAX_STEP
start_states = {}


def stop_time(text):
    """Simulated time of a stop on a short step, from the error line of its log."""
    match = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", text)
    if not match:
        raise BenchError("the stopped run gives no time of its stop")
    return float(match[1])


def add_breakpoints(deck, times):
    """Adds a source to a written deck whose corners place breakpoints at times."""
    lines = deck.read_text().splitlines()
    at = next((index for index, line in enumerate(lines) if line.lower().startswith(".tran")), None)
    if at is None:
        raise BenchError(f"{deck.name} holds no .tran line")
    corners = " ".join(f"{time:.6e} 0" for time in sorted(set(times)))
    lines[at:at] = ["* breakpoints before earlier stops", f"VNUDGE NUDGE 0 PWL(0 0 {corners})", "RNUDGE NUDGE 0 1k"]
    deck.write_text("\n".join(lines) + "\n")


class StepShortened(BenchError):
    """A stop on a short step moved the bench to a shorter step before the deck finished."""


def run_stepped(write, deck, folder, stop, bench, nudged_reruns=None, rerun_shorter=True):
    """Runs a deck written by write(step) at the step in use, rerun after each stop on a short step.

    With rerun_shorter false, a stop that leaves no rerun at the step in use
    moves the bench to the next shorter step and raises StepShortened
    instead of running the deck there.

    A stop is rerun at the same step with a breakpoint NUDGE_BEFORE ahead
    of it, up to nudged_reruns times (NUDGED_RERUNS unless given), and then
    at the next shorter step. A
    rerun that stops again within a step of an earlier stop goes to the
    shorter step at once. The log of each stopped run is kept as
    NAME_stopped_STEPps.log, or NAME_stopped_STEPps_K.log for the K-th
    rerun at that step.
    """
    global step_in_use
    if nudged_reruns is None:
        nudged_reruns = NUDGED_RERUNS
    steps = [step for step in (MAX_STEP, RETRY_STEP, LAST_STEP) if step <= step_in_use]
    for step in steps:
        stops = []
        for attempt in range(nudged_reruns + 1):
            write(step)
            if stops:
                add_breakpoints(deck, [time - NUDGE_BEFORE for time in stops])
            try:
                run_ngspice(deck, folder, stop, started=STARTED)
                step_in_use = step
                return
            except BenchError as error:
                if "Timestep too small" not in str(error):
                    raise
                stopped = stop_time(str(error))
            suffix = f"_{attempt}" if attempt else ""
            (folder / f"{deck.stem}.log").replace(folder / f"{deck.stem}_stopped_{step * 1e12:g}ps{suffix}.log")
            print(f"{bench} bench: {deck.name} stopped on a short step at {stopped * 1e9:.4f} ns with a "
                  f"{step * 1e12:g} ps step", file=sys.stderr)
            if any(abs(stopped - time) < step for time in stops):
                break
            stops.append(stopped)
        shorter = [next_step for next_step in steps if next_step < step]
        if shorter and not rerun_shorter:
            step_in_use = shorter[0]
            raise StepShortened(f"{deck.name} stopped on a short step at {step * 1e12:g} ps")
    raise BenchError(f"{deck.name} stopped on a short step at every step down to {steps[-1] * 1e12:g} ps")


def start_state(folder, env, codes, pins):
    """The DCO's start state and its frequency alone at the codes, kept for the bench run.

    A start state serves every fine code of its medium code, because the
    fine units' inner nodes settle within about 1 ns and leave VMID alone.
    """
    key = (codes["coarse"], codes["medium"])
    if key not in start_states:
        start_states[key] = dco_initial_state(folder, env, codes, pins["pin_source_res_ohm"])
    return start_states[key]


def simulate(folder, env, name, presets, pins, ref_delay, stop, codes, rerun_shorter=True):
    logic = ROOT / "build/logic/blare_cosim.vvp"
    if not logic.exists():
        raise BenchError(f"{logic} is missing; run make logic")
    shutil.copy(logic, folder / logic.name)
    dco_state, _ = start_state(folder, env, codes, pins)
    deck = folder / f"{name}.sp"

    # The logic's outputs are held at the preset levels, EN high, until
    # PIN_READY, because the co-simulated logic puts out nothing before its
    # first event and a glitch on the bank pins would move VMID again.
    vdd = float(env["SIGNOFF_VDD"])
    held = start_levels(codes)
    pin_state = pin_start_lines(held, vdd)

    # A Newton failure at a TDC edge stops the deck now and then (Time step
    # of the whole-loop deck), so the run is repeated at shorter steps before
    # it counts as failed. No rerun at the same step: a start that passes at
    # 3 ps that way trims the ring at 3 ps, and a closed loop that then stops
    # runs at 2.5 ps, where the ring is about 0.07 % faster and the trim no
    # longer holds (trimmed_closed_loop then trims it again).
    run_stepped(lambda step: write_deck(deck, env, presets, pins, ref_delay, stop, dco_state + pin_state, held, step),
                deck, folder, stop, "lock", nudged_reruns=0, rerun_shorter=rerun_shorter)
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


def presets_for(codes, gains, offset, loop_enable):
    _, kp, ki = gains
    scale = 1 << 16
    return {
        "divider_select": N_DIVIDE - 14,
        "coarse": codes["coarse"],
        "medium": codes["medium"],
        "fine_start": int(round(codes["fine"] * scale)),
        "kp": round(kp * scale),
        "ki": max(1, round(ki * scale)),
        "medium_step": round(codes["r_fine_per_medium"] * scale),
        "offset": offset,
        "lock_cycles": LOCK_WINDOW,
        "loop_enable": loop_enable,
        "loop_start": START_CYCLES,
        "dco_enable": 1,
        "divider_release": 1,
        "crossing": 0,
    }


def dco_frequency(data, vdd, stop):
    """DCO frequency from the CKP edges over the window that ends at stop, and its drift across that window."""
    edges = rising(data, "ckp", vdd)
    edges = edges[(edges > stop - FREQUENCY_WINDOW) & (edges <= stop)]
    if len(edges) < 10:
        raise BenchError(f"the run shows {len(edges)} CKP edges in the {FREQUENCY_WINDOW * 1e9:g} ns before "
                         f"{stop * 1e9:.2f} ns")
    half = len(edges) // 2
    early = half / (edges[half] - edges[0])
    late = (len(edges) - 1 - half) / (edges[-1] - edges[half])
    return (len(edges) - 1) / (edges[-1] - edges[0]), late - early


def held_still(drift, gain, run):
    if abs(drift) > DRIFT_TOLERANCE * gain:
        raise BenchError(f"the DCO drifts {drift * 1e-6:.3f} MHz ({abs(drift) / gain:.2f} fine codes) across "
                         f"{FREQUENCY_WINDOW * 1e9:g} ns of the {run}, more than {DRIFT_TOLERANCE} fine code")


def before_close(data, vdd, close, gain):
    """DCO frequency and mean fine code over the window before the loop closes, held as the probes are."""
    frequency, drift = dco_frequency(data, vdd, close)
    held_still(drift, gain, "closed-loop run before the loop closes")
    away = (frequency - N_DIVIDE * F_REF) / gain
    if abs(away) > FINE_TOLERANCE:
        raise BenchError(f"the DCO runs {away:+.2f} fine codes from {N_DIVIDE} times the reference before the loop "
                         f"closes, more than {FINE_TOLERANCE}")
    times = np.linspace(close - FREQUENCY_WINDOW, close, 64)
    fine = float(np.mean(bits(data, [f"fine{i}" for i in range(7)], times, vdd)))
    print(f"dco_ghz = {frequency * 1e-9:.6f}")
    print(f"dco_drift_mhz = {drift * 1e-6:.4f}")
    print(f"dco_fine = {fine:.3f}")
    return frequency, fine


def corrected_codes(codes, frequency, gain, low=8, high=56):
    """Fine code, fractional, that moves the DCO to N times the reference, carried into medium outside low to high."""
    fine = codes["fine"] + (N_DIVIDE * F_REF - frequency) / gain
    medium = codes["medium"]
    while fine > high and medium < 255:
        fine -= codes["r_fine_per_medium"]
        medium += 1
    while fine < low and medium > 0:
        fine += codes["r_fine_per_medium"]
        medium -= 1
    return codes | {"medium": medium, "fine": float(np.clip(fine, 0.0, 63.0))}


def local_gain(history, gain):
    """Fine gain from the last two starts where they share the medium code and lie a few codes apart."""
    if len(history) < 2:
        return gain
    (medium_a, fine_a, frequency_a), (medium_b, fine_b, frequency_b) = history[-2:]
    if medium_a != medium_b or abs(fine_b - fine_a) < SECANT_CODES:
        return gain
    secant = (frequency_b - frequency_a) / (fine_b - fine_a)
    return secant if 0.5 * gain < secant < 2.0 * gain else gain


def reference_delay(data, vdd, probe_delay, shift=0.0):
    """REF source delay that puts REF edge START_CYCLES + 1, the first that the loop acts on, a phase step ahead of FB.

    The divider restarts on the first REF edge, so FB follows REF. REF is
    moved by the probe's FB error at that edge less the step. FB near REF
    leaves REF about half a CK period from the falling edge that samples
    it, so the move keeps the restart on the same CK edge. The probe's REF
    comes 0.5 ns after the release, so that REF still follows RSTB when it
    moves up to half a CK period earlier. shift is the move of that FB edge
    expected from a change of codes after the probe.
    """
    fb = rising(data, "fb", vdd)
    ref = rising(data, "ref", vdd)
    if len(ref) < START_CYCLES + 2:
        raise BenchError(f"the open-loop start shows {len(ref)} REF edges at the TDC, {START_CYCLES + 2} are needed")
    target = ref[START_CYCLES + 1]
    if len(fb) < 1:
        raise BenchError("the open-loop start shows no FB edge")
    error = fb[np.argmin(np.abs(fb - target))] - target
    if abs(error) > T_REF / 8:
        raise BenchError(f"FB lies {error * 1e12:.0f} ps from REF edge {START_CYCLES + 1} after the restart")
    print(f"probe_fb_error_ps = {error * 1e12:.3f}")
    print(f"probe_fb_shift_ps = {shift * 1e12:.3f}")
    return probe_delay + error + shift - PHASE_STEP, ref[0] - probe_delay


def probe(folder, env, codes, gains, offset, pins, vdd):
    """Open-loop starts of the whole deck until the settled DCO sits within a fine code or two of its target."""
    # The DCO bench finds its codes within a few ns of the ring's start,
    # before the bank has settled, so they are first moved by the settled
    # frequency of the DCO alone.
    _, alone = start_state(folder, env, codes, pins)
    print(f"dco_alone_ghz = {alone * 1e-9:.6f}")
    codes = corrected_codes(codes, alone, codes["kdco_hz"])
    codes["fine"] = float(round(codes["fine"]))

    history = []
    probe_delay = RELEASE + FIRST_REF_AFTER
    stop = RELEASE + (START_CYCLES + 2.3) * T_REF
    for attempt in range(PROBE_ATTEMPTS):
        presets = presets_for(codes, gains, offset, loop_enable=0)
        data = simulate(folder, env, f"probe{attempt}", presets, pins, probe_delay, stop, codes)
        frequency, drift = dco_frequency(data, vdd, stop)
        history.append((codes["medium"], codes["fine"], frequency))
        corrected = corrected_codes(codes, frequency, local_gain(history, codes["kdco_hz"]))
        print(f"probe{attempt}_dco_ghz = {frequency * 1e-9:.6f}")
        print(f"probe{attempt}_drift_mhz = {drift * 1e-6:.4f}")
        held_still(drift, codes["kdco_hz"], "open-loop start")
        move = corrected["fine"] - codes["fine"]
        if corrected["medium"] == codes["medium"] and abs(move) <= PREDICTED_CODES:
            # FB edge START_CYCLES + 1 comes N (START_CYCLES + 1) periods after the restart
            shift = -N_DIVIDE * (START_CYCLES + 1) * move * codes["kdco_hz"] / frequency ** 2
            delay, buffer_delay = reference_delay(data, vdd, probe_delay, shift)
            return corrected, delay, buffer_delay
        codes = corrected | {"fine": float(round(corrected["fine"]))}
    raise BenchError(f"the DCO did not come within {FINE_TOLERANCE} fine codes in {PROBE_ATTEMPTS} open-loop starts")


def trimmed_closed_loop(folder, env, name, codes, gains, offset, pins, vdd, cycles):
    """Open-loop starts, then the closed loop run at the step that trimmed it.

    A closed loop that stops on a short step finishes at a shorter one,
    where the ring runs faster and the starts' fine trim no longer holds,
    so the starts and the closed loop are then repeated at that step.
    """
    for last in (False, True):
        trimmed_at = step_in_use
        trimmed, delay, buffer_delay = probe(folder, env, codes, gains, offset, pins, vdd)
        print(f"preset_medium = {trimmed['medium']}")
        print(f"preset_fine = {trimmed['fine']:.4f}")
        presets = presets_for(trimmed, gains, offset, loop_enable=1)
        stop = delay + (START_CYCLES + 1 + cycles + 0.6) * T_REF
        try:
            data = simulate(folder, env, name, presets, pins, delay, stop, trimmed, rerun_shorter=last)
        except StepShortened:
            print(f"{name} bench: the closed loop needs {step_in_use * 1e12:g} ps after its starts were trimmed at "
                  f"{trimmed_at * 1e12:g} ps, so both are repeated at {step_in_use * 1e12:g} ps", file=sys.stderr)
            continue
        if step_in_use == trimmed_at:
            return trimmed, delay, buffer_delay, data
    raise BenchError("the closed loop needed a shorter step than its starts twice")


def lock_transient_plot(path, errors_ps, lock_flag, title, model_ps=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    cycles = np.arange(len(errors_ps))
    axis.plot(cycles, errors_ps, ".-", lw=0.8, ms=3, label="FB - REF at the TDC")
    if model_ps is not None:
        axis.plot(cycles, model_ps, "-", lw=0.8, color="0.4", label="model, same step")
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


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Blare whole-loop lock bench")
    parser.add_argument("--cycles", type=int, default=LOCK_RUN_CYCLES, help="reference cycles of the closed-loop run")
    args = parser.parse_args()
    if args.cycles < TAIL_CYCLES + HELD_CYCLES:
        raise BenchError(f"{args.cycles} cycles are too few for the lock figures, which need {TAIL_CYCLES + HELD_CYCLES}")
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    # The whole deck stopped on a short step at 3 ps in each of the last four
    # lock runs, and a stop in the closed loop costs a partial run and a
    # second trim, so the bench starts at 2.5 ps.
    global step_in_use
    step_in_use = RETRY_STEP

    # characterisation
    dco, tdc, pins = characterise(folder)
    codes = {key: dco[key] for key in ("coarse", "medium", "fine", "kdco_hz", "r_fine_per_medium")}
    gains = loop_gains(dco, tdc)
    offset = int(tdc["offset_code"])
    print(f"tdc_step_ps = {tdc['step_ps']:.4f}")
    print(f"tdc_offset_code = {offset}")
    print(f"kdco_fine_mhz = {dco['kdco_hz'] * 1e-6:.4f}")
    print(f"phase_gain_lsb = {gains[0]:.5f}")
    for name in ("inv_input_cap_ff", "pin_source_res_ohm", "flop_clock_cap_ff"):
        print(f"{name} = {pins[name]:.5g}")

    # open-loop starts place REF and trim the fine code, then the logic closes the loop on CKR edge START_CYCLES + 1
    codes, delay, buffer_delay, data = trimmed_closed_loop(folder, env, "lock", codes, gains, offset, pins, vdd,
                                                           args.cycles)

    # phase error at the TDC inputs, one a reference edge from the first that the loop acts on
    ref = rising(data, "ref", vdd)
    fb = rising(data, "fb", vdd)
    ref = ref[ref > delay][START_CYCLES + 1:]
    fb = fb[fb > ref[0] - T_REF / 2]
    errors, slips = measure.edge_errors(ref, fb, T_REF)
    errors_ps = np.asarray(errors) * 1e12
    late = ref + 0.9 * T_REF
    flag = bits(data, ["lock"], late, vdd).astype(bool)
    lost = bool(bits(data, ["lol"], late, vdd).any())
    classes = bits(data, ["class0", "class1"], late, vdd)
    print(f"phase_step_ps = {errors_ps[0]:.3f}")
    print(f"final_error_ps = {errors_ps[-1]:.3f}")
    print(f"cycles = {len(errors_ps)}")
    print(f"slips = {slips}")
    print(f"loss_of_lock_flags = {int(lost)}")
    for index, name in enumerate(CLASSES):
        print(f"captures_{name} = {int(np.count_nonzero(classes == index))}")

    figures = measure.lock_figures(errors_ps, TAIL_CYCLES, bound=SETTLE_BOUND_PS, slips=slips)
    set_at, held = measure.lock_flag_held(flag, HELD_CYCLES)
    locked = held and not lost and figures.locked and figures.residual <= RESIDUAL_BOUND_PS
    print(f"lock_set_cycle = {set_at}")
    print(f"settle_cycle = {figures.settle_index}")
    print(f"locked = {int(locked)}")
    print(f"residual_ps = {figures.residual:.4f}")
    print(f"static_error_ps = {figures.static:.4f}")

    # the model, fitted from this run's characterisation, on the same step and DCO frequency
    frequency, fine = before_close(data, vdd, ref[0], codes["kdco_hz"])
    model_ps = 1e12 * np.asarray(model_step_errors(dco, tdc, codes, gains, errors[0], len(errors_ps), frequency, fine))
    print(f"model_final_error_ps = {model_ps[-1]:.3f}")
    print(f"model_error_pct = {measure.model_error_pct(model_ps, errors_ps, errors_ps[0]):.2f}")

    # supply power over the locked tail only
    if locked:
        window = (ref[-TAIL_CYCLES - 1], ref[-1])
        power = 0.0
        for name in SUPPLIES:
            t, current = data[f"i_{name}"]
            power += measure.average_power(t, np.full_like(t, vdd), current, *window)
        print(f"power_mw = {power * 1e3:.4f}")
    else:
        print("lock bench: no power figure, because the loop did not lock", file=sys.stderr)

    np.savetxt(folder / "lock_errors.csv", np.column_stack([np.arange(len(errors_ps)), errors_ps, flag, classes]),
               delimiter=",", header="cycle,error_ps,lock,class", comments="", fmt=["%d", "%.4f", "%d", "%d"])
    lock_transient_plot(folder / "lock_transient.png", errors_ps, flag,
                        f"whole transistor loop with co-simulated logic, {env['SIGNOFF_CORNER']}, schematic",
                        model_ps)
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"lock bench: {error}", file=sys.stderr)
        sys.exit(1)
