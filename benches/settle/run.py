#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py   Loop settling with a fitted behavioural oscillator and divider
# ---------------------------------------------------------------------------
import argparse
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
LOCK = ROOT / "benches" / "lock"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(LOCK))

from blare import clocking, logic, measure, waveform  # noqa: E402
from pin_loads import pin_cell_lines, serializer_lines  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lock = load("lock_bench", LOCK / "run.py")
inlock = load("inlock_bench", ROOT / "benches" / "inlock" / "run.py")
BenchError = lock.BenchError

# ---------------------------------------------------------------------------
# Behavioural blocks
# ---------------------------------------------------------------------------
# The oscillator output is vdd/2 (1 + tanh(SHARPNESS sin 2 pi phase)) behind
# OSCILLATOR_OHM, which gives a 20 to 80 % edge of 7.4 % of the period at
# its source. TC leaves the divider on a ramp with the transistor divider's
# 20 to 80 % edge behind TC_OHM.
DIVIDER_SOURCE  = HERE / "behavioural_divider.v"
SWALLOW         = lock.N_DIVIDE - 14
SHARPNESS       = 3.0
OSCILLATOR_OHM  = 500
PHASE_FARAD     = 1e-12
START_PHASE     = 0.75
TC_OHM          = 100
BRIDGE_DELAY    = 1e-12
PH_DELAY        = 20e-12

# The divider model has no delays of its own. d_cosim issues its outputs
# COSIM_DELAY after the input event that caused them, and XSPICE buffers add
# the rest of the fitted delays. COSIM_DELAY must exceed the longest time
# step, because a shorter one makes d_cosim cut back a step that SPICE has
# already accepted, and the co-simulation cannot follow a step taken back.
COSIM_DELAY     = 4e-12

# ngspice lowers trtol from 7 to 1 in a deck with XSPICE devices. At 1 the
# closed loop stopped on a short step at 3 ps just after REF and FB rose
# 1.6 ps apart, and a rerun costs a whole run. The block benches that fit
# this deck run at 7.
TRUNCATION_TOLERANCE = 7

# ngspice's default charge tolerance of 10 fC is tens of times the whole
# charge on a TDC node, so the truncation error estimate left the step at
# 3 ps over the arbiter's decision, and Newton failed there at every
# shorter step down to 1e-23 s. CHARGE_TOLERANCE brings the estimate down
# to the size of those nodes.
CHARGE_TOLERANCE     = 1e-16

# The lock flag sets near cycle 26 and the tail needs 32 settled cycles, so
# 48 cycles leave margin while keeping the run inside its CPU budget.
RUN_CYCLES      = 48

# The offset register comes from a sweep through zero in this deck, because
# at fast its late tip reads one code below the TDC gain ramp's smallest.
SWEEP_RATE_LSB  = 0.3
SWEEP_SPAN_LSB  = 2.0

# The TDC word is read 0.4 of a period after REF, once the conversion has
# ended and before CKR takes it at half a period.
WORD_READ       = 0.4

SUPPLIES = ["VDD_REF", "VDD_DCO", "VDD_DIV", "VDD_TDC", "VDD_OUT"]
TDC_OUT  = lock.TDC_OUT
PH_BITS  = [f"PH{i}" for i in range(5)]
WRAP_BITS = [f"WRAP{i}_N" for i in range(4)]
SENSED   = ["REFB"] + TDC_OUT
BANK     = lock.BANK
STARTED  = lock.STARTED


# ---------------------------------------------------------------------------
# Characterisation and fit
# ---------------------------------------------------------------------------
def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"unparsed figure line {line!r}") from None
    return figures


def divider_fit(folder, vdd):
    """TC delays and edge of the transistor divider at the corner, from its block bench at N."""
    work = folder / "characterise_divider"
    work.mkdir(exist_ok=True)
    log = work / "run.log"
    with open(log, "w") as stream:
        done = subprocess.run([sys.executable, str(ROOT / "benches/blocks/divider.py"), "--swallow", str(SWALLOW)],
                              cwd=ROOT, env=lock.os.environ | {"SIGNOFF_DIR": str(work)}, stdout=stream,
                              stderr=subprocess.STDOUT)
    figures = printed_figures(log.read_text(errors="replace"))
    if done.returncode != 0 or f"ratio_s{SWALLOW}" not in figures:
        raise BenchError(f"the divider bench failed; see {log}")
    if figures[f"ratio_s{SWALLOW}"] != lock.N_DIVIDE or figures["ph_errors"] != 0:
        raise BenchError(f"the divider bench counts {figures[f'ratio_s{SWALLOW}']:g} with "
                         f"{figures['ph_errors']:g} PH errors")
    if figures["restart_latency_error_edges"] != 0 or figures["held_ph_code"] != clocking.HOLD_CODE:
        raise BenchError("the divider restarts by another rule than the behavioural divider")

    names = ["CK", "REF", "RSTB", "TC", "FB"] + [f"PH{i}" for i in range(5)] + [f"W{i}" for i in range(4)]
    waves = waveform.read_wrdata(work / f"divider_s{SWALLOW}.txt", names)
    clock = waveform.crossings(*waves["CK"], vdd / 2, "rise")
    delays = {}
    for edge in ("rise", "fall"):
        times = waveform.crossings(*waves["TC"], vdd / 2, edge)
        times = times[times < clock[-1]]
        delays[edge] = float(np.mean(times - clock[clocking.launch_edges(clock, times)]))
    rises = clocking.transition_times(*waves["TC"], 0.2 * vdd, 0.8 * vdd, "rise")
    if not len(rises):
        raise BenchError(f"the divider bench shows no whole TC edge; see {log}")
    return {"tc_rise_delay": delays["rise"], "tc_fall_delay": delays["fall"], "tc_edge": float(np.mean(rises))}


def phase_word(swallow):
    codes = clocking.phase_codes(swallow)
    return sum(code << (5 * count) for count, code in enumerate(codes))


def buffer_delays(fit):
    """Rise and fall delays of the TC buffer and the delay of the PH buffers."""
    # The input bridge, d_cosim, the ramp midpoint and the resistor add their
    # own delay after the clock edge, so the buffer takes the measured one
    # less theirs.
    added = BRIDGE_DELAY + COSIM_DELAY + fit["tc_edge"] / 1.2
    delays = {"tc_rise": fit["tc_rise_delay"] - added, "tc_fall": fit["tc_fall_delay"] - added,
              "ph": PH_DELAY - BRIDGE_DELAY - COSIM_DELAY}
    if min(delays.values()) <= 0:
        raise BenchError(f"the TC delays {fit['tc_rise_delay']:.3g} and {fit['tc_fall_delay']:.3g} s are shorter "
                         "than the bridges and the co-simulation alone")
    return delays


def compile_divider(folder):
    header = [
        f"  localparam [4:0]   LAST_COUNT  = 5'd{lock.N_DIVIDE - 1};",
        f"  localparam [89:0]  PHASE_CODES = 90'h{phase_word(SWALLOW):x};",
        f"  localparam [4:0]   HOLD_CODE   = 5'd{clocking.HOLD_CODE};",
    ]
    (folder / "divider_fit.vh").write_text("\n".join(header) + "\n")
    for stale in ["inputs.h", "outputs.h", "inouts.h"]:
        (folder / stale).unlink(missing_ok=True)
    log = folder / "divider_compile.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "vlnggen", "--", f"-I{folder}", str(DIVIDER_SOURCE)], cwd=folder,
                              stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not (folder / "behavioural_divider.so").is_file():
        raise BenchError(f"the behavioural divider did not compile; see {log}")


def oscillator_fit(dco):
    """Fractional fine code for N times the reference, and the oscillator's reference point."""
    codes = {key: dco[key] for key in ("coarse", "medium", "fine", "kdco_hz", "r_fine_per_medium")}
    point = {"medium": int(dco["medium"]), "fine": int(dco["fine"]), "frequency": float(dco["frequency_hz"])}
    return lock.corrected_codes(codes, point["frequency"], dco["kdco_hz"]), point


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def divider_lines(fit, vdd):
    delays = buffer_delays(fit)
    return [
        f".model divider_model d_cosim simulation=\"./behavioural_divider.so\" delay={COSIM_DELAY * 1e12:g}p "
        "irreversible=2",
        f".model divider_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay={BRIDGE_DELAY * 1e12:g}p "
        f"fall_delay={BRIDGE_DELAY * 1e12:g}p",
        f".model tc_delay d_buffer rise_delay={delays['tc_rise'] * 1e12:.4f}p "
        f"fall_delay={delays['tc_fall'] * 1e12:.4f}p",
        f".model ph_delay d_buffer rise_delay={delays['ph'] * 1e12:.4f}p fall_delay={delays['ph'] * 1e12:.4f}p",
        f".model divider_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}",
        f"+ t_rise={fit['tc_edge'] / 0.6 * 1e12:.3f}p t_fall={fit['tc_edge'] / 0.6 * 1e12:.3f}p input_load=1f",
        "ADIVIDER_IN [CKP REF RSTB] [d_div_ck d_div_ref d_div_rstb] divider_in",
        "ADIVIDER [d_div_ck d_div_ref d_div_rstb] [d_div_tc " + " ".join(f"d_div_{name}" for name in PH_BITS)
        + "] divider_model",
        "ATC_DELAY d_div_tc d_TC tc_delay",
        *[f"A{name}_DELAY d_div_{name} d_{name} ph_delay" for name in PH_BITS],
        "ATC [d_TC] [TC_D] divider_out",
        f"RTC TC_D TC {TC_OHM}",
    ]


def oscillator_lines(point, dco, vdd):
    gain = dco["kdco_hz"]
    medium_step = dco["kdco_hz"] * dco["r_fine_per_medium"]
    fine_sum = " + ".join(f"v(F{i})" for i in range(64))
    medium_sum = " + ".join(f"{1 << i}*v(M{i})" for i in range(8))
    phase = f"({point['frequency']:.9e}*time + v(PHASE) + {START_PHASE})"
    return [
        f"BFINE FINE_CODE 0 V = ({fine_sum}) / {vdd}",
        f"BMEDIUM MEDIUM_CODE 0 V = ({medium_sum}) / {vdd}",
        f"BFREQUENCY FREQUENCY 0 V = 1e-9 * ({point['frequency']:.9e} + {gain:.6e}*(v(FINE_CODE) - {point['fine']})"
        f" + {medium_step:.6e}*(v(MEDIUM_CODE) - {point['medium']}))",
        "RFINE FINE_CODE 0 1e6",
        "RMEDIUM MEDIUM_CODE 0 1e6",
        "RFREQUENCY FREQUENCY 0 1e6",
        "",
        "* phase in cycles against the fitted frequency, held while EN is low",
        f"BPHASE 0 PHASE I = {PHASE_FARAD:g} * (min(max(v(EN)/{vdd}, 0), 1) * 1e9*v(FREQUENCY) - "
        f"{point['frequency']:.9e})",
        f"CPHASE PHASE 0 {PHASE_FARAD:g}",
        "",
        "* outputs behind their resistance",
        f"BCKP CKP_SOURCE 0 V = {vdd / 2} * (1 + tanh({SHARPNESS} * sin(2 * pi * {phase})))",
        f"BCKN CKN_SOURCE 0 V = {vdd / 2} * (1 - tanh({SHARPNESS} * sin(2 * pi * {phase})))",
        f"RCKP CKP_SOURCE CKP {OSCILLATOR_OHM}",
        f"RCKN CKN_SOURCE CKN {OSCILLATOR_OHM}",
    ]


def write_deck(path, env, presets, pins, dco, point, fit, ref_delay, stop, step=lock.MAX_STEP):
    vdd = float(env["SIGNOFF_VDD"])
    half = lock.T_REF / 2 - 40e-12
    gate = pins["fine_gate_load_ff"]
    lines = [
        "* Blare loop settling with behavioural oscillator and divider",
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        f'.include "{lock.netlist_folder(env["SIGNOFF_NETLIST"]) / "tdc.spice"}"',
        f".options method=gear klu rshunt=1e10 chgtol={CHARGE_TOLERANCE:g}",
        "",
        "* supplies",
        *[f"V{name} {name} 0 PWL(0 0 {lock.RAMP:.3e} {{vdd}})" for name in SUPPLIES],
        "",
        "* reference behind its source impedance",
        f"VREFSRC REF_SRC 0 PULSE(0 {{vdd}} {ref_delay:.6e} 40p 40p {half:.6e} {lock.T_REF:.6e})",
        "RREFSRC REF_SRC REF_IN {100*res_scale}",
        f"VRESET RESET_N 0 PWL(0 0 {lock.RELEASE:.6e} 0 {lock.RELEASE + 40e-12:.6e} {{vdd}})",
        "",
        "* reference path and phase detector",
        "Xrefbuf REF_IN REF REFB VDD_REF 0 refbuf",
        "Xreset  REFB RSTB RST RSTN VDD_TDC 0 tdc_reset",
        "Xtdc    REF FB RST RSTN " + " ".join(lock.TRIM),
        "+       " + " ".join(TDC_OUT) + " VDD_TDC 0 tdc",
        "Xretime TC CKP FB VDD_DIV 0 retime",
        "",
        "* oscillator loads",
        "Xckload CKN VDD_DCO 0 ckload",
        "Xoutbuf CKP CKN OUTP OUTN VDD_OUT 0 outbuf",
        *serializer_lines(pins),
        "CLOADP OUTP 0 {5f*cap_scale}",
        "CLOADN OUTN 0 {5f*cap_scale}",
        "",
        "* behavioural oscillator",
        *oscillator_lines(point, dco, vdd),
        "",
        "* behavioural divider",
        *divider_lines(fit, vdd),
        "",
        "* kit inverters at the logic pins, as measured at this corner",
        *pin_cell_lines(pins, SENSED, lock.TO_ANALOG, vdd),
        *[f"AIN_{name} d_{name} d_{name}_N pin_in" for name in PH_BITS],
        "",
        "* bank, enable and select gates as the fine switch gate",
        *[f"CGATE_{name} {name} 0 {gate:.4f}f" for name in BANK + ["S0", "S1", "S2"]],
        "",
        "* wire",
        *[f"CW_{net} {net} 0 {{0.15f*cap_scale}}"
          for net in ["REF_IN", "REF", "RST", "RSTN", "CKP", "CKN", "TC", "FB", "OUTP", "OUTN"] + SENSED
          + lock.TO_ANALOG],
        "",
        "* co-simulated logic",
        ".model logic_model d_cosim simulation=\"ivlng\" delay=100p",
        *lock.logic_arguments(presets),
        f".model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
        f".model observer dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}",
        "+ t_rise=10p t_fall=10p input_load=1f",
        "* The behavioural divider keeps no wrap count, so the logic's wrap inputs",
        "* are tied low. The loop runs from its presets, which never read them.",
        "ASENSE",
        *lock.vector(SENSED + ["0"] * len(WRAP_BITS) + ["RESET_N"]),
        *lock.vector(SENSED + WRAP_BITS + ["RESET_N"], prefix="d_"),
        "+ to_digital",
        "ALOGIC",
        *lock.vector([f"{name}_N" for name in lock.FROM_ANALOG] + WRAP_BITS + ["RESET_N"], prefix="d_"),
        *lock.vector([f"{name}_N" for name in lock.TO_ANALOG] + lock.OBSERVED, prefix="d_"),
        "+ logic_model",
        "AOBSERVE",
        *lock.vector(lock.OBSERVED, prefix="d_"),
        *lock.vector(lock.OBSERVED),
        "+ observer",
        "",
        f".tran {step:.3e} {stop:.6e} 0 {step:.3e} uic",
        ".save v(REF) v(FB) v(CKP) v(LOCK) v(LOL) v(FREQUENCY) v(MEDIUM_CODE)",
        "+ " + " ".join(f"v(CODE{i})" for i in range(8)) + " " + " ".join(f"v(FINE{i})" for i in range(7)),
        "+ v(CLASS0) v(CLASS1) " + " ".join(f"v(C{i})" for i in range(5)),
        "+ " + " ".join(f"v({name})" for name in TDC_OUT),
        ".control",
        f"set xtrtol={TRUNCATION_TOLERANCE}",
        "run",
        "set numdgt=15",
        f"wrdata {path.stem}.dat v(REF) v(FB) v(CKP) v(LOCK) v(LOL)",
        "+ " + " ".join(f"v(CODE{i})" for i in range(8)) + " " + " ".join(f"v(FINE{i})" for i in range(7)),
        "+ v(CLASS0) v(CLASS1) v(FREQUENCY) v(MEDIUM_CODE) " + " ".join(f"v(C{i})" for i in range(5)),
        "+ " + " ".join(f"v({name})" for name in TDC_OUT),
        "rusage everything",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


VECTORS = (["ref", "fb", "ckp", "lock", "lol"] + [f"code{i}" for i in range(8)] + [f"fine{i}" for i in range(7)]
           + ["class0", "class1", "frequency", "medium_code"] + [f"c{i}" for i in range(5)]
           + [name.lower() for name in TDC_OUT])


def simulate(folder, env, name, presets, pins, dco, point, fit, ref_delay, stop):
    logic = ROOT / "build/logic/blare_cosim.vvp"
    if not logic.exists():
        raise BenchError(f"{logic} is missing; run make logic")
    lock.shutil.copy(logic, folder / logic.name)
    deck = folder / f"{name}.sp"

    # A run that needed a shorter step keeps it for the closed loop, so that
    # the REF placement of the open-loop start holds.
    lock.run_stepped(lambda step: write_deck(deck, env, presets, pins, dco, point, fit, ref_delay, stop, step),
                     deck, folder, stop, "settle")
    return waveform.read_wrdata(folder / f"{name}.dat", VECTORS)


# ---------------------------------------------------------------------------
# Captures
# ---------------------------------------------------------------------------
def capture_counts(classes):
    """Captures of each class from the 2-bit class numbers that the logic shows."""
    classes = np.asarray(classes)
    if classes.ndim != 1 or not len(classes):
        raise BenchError("no capture classes to count")
    if classes.dtype.kind not in "iu" or classes.min() < 0 or classes.max() >= len(logic.KINDS):
        raise BenchError(f"capture classes outside 0 to {len(logic.KINDS) - 1}")
    return {kind: int(np.count_nonzero(classes == number)) for number, kind in enumerate(logic.KINDS)}


def tdc_words(data, times, vdd):
    """SIGN, Q as an integer, the lap counter bits and DONE of the TDC outputs at each time."""
    missing = [name for name in TDC_OUT if name.lower() not in data]
    if missing:
        raise BenchError(f"the run saved no {', '.join(missing)}")
    sign = lock.bits(data, ["sign"], times, vdd)
    samples = lock.bits(data, [f"q{i}" for i in range(16)], times, vdd)
    laps = lock.bits(data, ["lapa1", "lapa2", "lapb1", "lapb2"], times, vdd)
    done = lock.bits(data, ["done"], times, vdd)
    return [tuple(int(value) for value in word) for word in zip(sign, samples, laps, done)]


def write_cycles(path, errors_ps, flag, words, offset, shown):
    """One row a conversion: error, lock flag, TDC word, its decode and the class the logic showed."""
    rows = ["cycle,error_ps,lock,sign,samples,laps,done,raw,class,logic_class"]
    for cycle, (error, held, word) in enumerate(zip(errors_ps, flag, words)):
        capture = logic.classify(*word, offset)
        raw = "" if capture.raw is None else capture.raw
        seen = shown[cycle] if cycle < len(shown) else ""
        rows.append(f"{cycle},{error:.4f},{int(held)},{word[0]},0x{word[1]:04x},{word[2]},{word[3]},{raw},"
                    f"{capture.kind},{seen}")
    path.write_text("\n".join(rows) + "\n")


def smallest_raw(words):
    """Smallest raw code of the converted captures, which must hold both signs."""
    converted = [(sign, logic.converted_raw(samples, laps, done)) for sign, samples, laps, done in words]
    converted = [(sign, raw) for sign, raw in converted if raw is not None]
    if {sign for sign, _ in converted} != {0, 1}:
        raise BenchError(f"the sweep through zero converted {len(converted)} captures without both signs")
    return min(raw for _, raw in converted)


def sweep_plan(frequency, gain, step_ps):
    """Fine codes above the probe's, error change a cycle and cycles of the sweep through zero."""
    wanted = SWEEP_RATE_LSB * step_ps * 1e-12
    codes = max(1, round((lock.N_DIVIDE / (lock.T_REF - wanted) - frequency) / gain))
    rate = lock.N_DIVIDE / (frequency + codes * gain) - lock.T_REF
    if rate >= 0:
        raise BenchError(f"the sweep at {codes} fine codes above the probe does not move FB ahead of REF")
    cycles = int(np.ceil(2 * SWEEP_SPAN_LSB * step_ps * 1e-12 / -rate)) + 1
    return codes, rate, cycles


def sweep(folder, env, codes, gains, offset, pins, dco, point, fit, frequency, delay, step_ps, vdd):
    """Open-loop run whose FB passes REF from SWEEP_SPAN_LSB late to as far early, and its smallest raw code."""
    extra, rate, cycles = sweep_plan(frequency, dco["kdco_hz"], step_ps)
    start = SWEEP_SPAN_LSB * step_ps * 1e-12
    moved = (lock.START_CYCLES + 1) * (lock.N_DIVIDE / (frequency + extra * dco["kdco_hz"]) - lock.N_DIVIDE / frequency)
    sweep_delay = delay + lock.PHASE_STEP + moved - start
    stop = sweep_delay + (lock.START_CYCLES + 1 + cycles + 0.6) * lock.T_REF
    presets = lock.presets_for(codes | {"fine": float(np.floor(codes["fine"]) + extra)}, gains, offset, loop_enable=0)
    data = simulate(folder, env, "sweep", presets, pins, dco, point, fit, sweep_delay, stop)

    ref = lock.rising(data, "ref", vdd)
    ref = ref[ref > sweep_delay][lock.START_CYCLES + 1:]
    fb = lock.rising(data, "fb", vdd)
    fb = fb[fb > ref[0] - lock.T_REF / 2]
    errors, _ = measure.edge_errors(ref, fb, lock.T_REF)
    words = tdc_words(data, ref + WORD_READ * lock.T_REF, vdd)
    print(f"sweep_fine_codes = {extra}")
    print(f"sweep_rate_ps = {rate * 1e12:.4f}")
    print(f"sweep_first_error_ps = {errors[0] * 1e12:.3f}")
    print(f"sweep_last_error_ps = {errors[-1] * 1e12:.3f}")
    return smallest_raw(words[:len(errors)])


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Blare loop settling with behavioural oscillator and divider")
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES, help="reference cycles of the run")
    args = parser.parse_args()
    if args.cycles < lock.TAIL_CYCLES + lock.HELD_CYCLES:
        raise BenchError(f"{args.cycles} cycles are too few for the lock figures")
    env = lock.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    # characterisation at the corner
    jobs = {
        "tdc": ([str(ROOT / "benches/tdc/run.py"), "--gain", "--workers", "1", "--out", "result.json"], 1),
        "dco": ([str(ROOT / "benches/dco/run.py"), "--find", f"{lock.N_DIVIDE * lock.F_REF:.6e}", "--out",
                 "result.json"], 1),
        "pins": ([str(LOCK / "pin_loads.py"), "--out", "result.json"], 1),
    }
    results = inlock.run_jobs(folder, jobs, workers=1)
    dco, tdc, pins = results["dco"], results["tdc"], results["pins"]
    fit = divider_fit(folder, vdd)
    compile_divider(folder)
    gains = lock.loop_gains(dco, tdc)
    offset = int(tdc["offset_code"])
    codes, point = oscillator_fit(dco)
    for name, value in [("tdc_step_ps", tdc["step_ps"]), ("tdc_offset_code", offset),
                        ("fit_frequency_ghz", point["frequency"] * 1e-9), ("fit_coarse", dco["coarse"]),
                        ("fit_medium", point["medium"]), ("fit_fine", point["fine"]),
                        ("fit_kdco_fine_mhz", dco["kdco_hz"] * 1e-6), ("fit_r_fine_per_medium", dco["r_fine_per_medium"]),
                        ("fit_tc_rise_delay_ps", fit["tc_rise_delay"] * 1e12),
                        ("fit_tc_fall_delay_ps", fit["tc_fall_delay"] * 1e12), ("fit_tc_edge_ps", fit["tc_edge"] * 1e12),
                        ("phase_gain_lsb", gains[0]), ("preset_medium", codes["medium"]),
                        ("preset_fine", codes["fine"])]:
        print(f"{name} = {value:.6g}")

    # open-loop start places REF a phase step ahead of FB
    probe_delay = lock.RELEASE + lock.FIRST_REF_AFTER
    probe_stop = lock.RELEASE + (lock.START_CYCLES + 2.3) * lock.T_REF
    presets = lock.presets_for(codes, gains, offset, loop_enable=0)
    data = simulate(folder, env, "probe", presets, pins, dco, point, fit, probe_delay, probe_stop)
    frequency, drift = lock.dco_frequency(data, vdd, probe_stop)
    print(f"probe_oscillator_ghz = {frequency * 1e-9:.6f}")
    delay, _ = lock.reference_delay(data, vdd, probe_delay)

    # offset register from the sweep through zero
    lowest = sweep(folder, env, codes, gains, offset, pins, dco, point, fit, frequency, delay, tdc["step_ps"], vdd)
    offset = min(offset, lowest)
    print(f"sweep_smallest_raw = {lowest}")
    print(f"offset_register = {offset}")

    # closed loop from the preset codes
    presets = lock.presets_for(codes, gains, offset, loop_enable=1)
    stop = delay + (lock.START_CYCLES + 1 + args.cycles + 0.6) * lock.T_REF
    data = simulate(folder, env, "settle", presets, pins, dco, point, fit, delay, stop)

    ref = lock.rising(data, "ref", vdd)
    fb = lock.rising(data, "fb", vdd)
    ref = ref[ref > delay][lock.START_CYCLES + 1:]
    fb = fb[fb > ref[0] - lock.T_REF / 2]
    errors, slips = measure.edge_errors(ref, fb, lock.T_REF)
    errors_ps = np.asarray(errors) * 1e12
    late = ref + 0.9 * lock.T_REF
    flag = lock.bits(data, ["lock"], late, vdd).astype(bool)
    lost = bool(lock.bits(data, ["lol"], late, vdd).any())
    # The logic shows the class of a conversion on the CKR edge after the one that takes it.
    classes = lock.bits(data, ["class0", "class1"], late, vdd)[1:]
    words = tdc_words(data, ref + WORD_READ * lock.T_REF, vdd)
    coarse = set(lock.bits(data, [f"c{i}" for i in range(5)], late, vdd).tolist())
    if coarse != {int(dco["coarse"])}:
        raise BenchError(f"the coarse code moved to {sorted(coarse)}, which the behavioural oscillator does not model")
    print(f"phase_step_ps = {errors_ps[0]:.3f}")
    print(f"final_error_ps = {errors_ps[-1]:.3f}")
    print(f"cycles = {len(errors_ps)}")
    print(f"slips = {slips}")
    print(f"loss_of_lock_flags = {int(lost)}")
    for kind, count in capture_counts(classes).items():
        print(f"captures_{kind} = {count}")

    figures = measure.lock_figures(errors_ps, lock.TAIL_CYCLES, bound=lock.SETTLE_BOUND_PS, slips=slips)
    set_at, held = measure.lock_flag_held(flag, lock.HELD_CYCLES)
    locked = held and not lost and figures.locked and figures.residual <= lock.RESIDUAL_BOUND_PS
    print(f"lock_set_cycle = {set_at}")
    print(f"settle_cycle = {figures.settle_index}")
    print(f"locked = {int(locked)}")
    print(f"residual_ps = {figures.residual:.4f}")
    print(f"static_error_ps = {figures.static:.4f}")

    write_cycles(folder / "settle_errors.csv", errors_ps, flag, words, offset,
                 [logic.KINDS[number] for number in classes])
    print(f"cpu_s = {lock.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"settle bench: {error}", file=sys.stderr)
        sys.exit(1)
