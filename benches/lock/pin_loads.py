#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pin_loads.py   Kit pin loads and drives for the lock deck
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

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from blare import waveform  # noqa: E402

# ---------------------------------------------------------------------------
# Stimulus and bounds
# ---------------------------------------------------------------------------
BRIDGE_EDGE    = 20e-12      # t_rise of the lock deck's to_analog bridge
HOLD_CURRENT   = 1e-6
FIRST_EDGE     = 100e-12
SECOND_EDGE    = 400e-12
CLOCK_PERIOD   = 200e-12
CLOCK_EDGE     = 15e-12      # 0 to 100 %, about the 9 ps 20 to 80 % edge of outbuf
CLOCK_SKIP     = 3
CLOCK_CYCLES   = 3
STOP           = FIRST_EDGE + (CLOCK_SKIP + CLOCK_CYCLES) * CLOCK_PERIOD
MAX_STEP       = 0.5e-12
FLOPS_PER_SIDE = 4
MIN_GATE_DELAY = 1e-12       # XSPICE gates need a positive delay
CHECK_DELAY    = 2e-12       # a doubled R or C misses these by far
CHECK_EDGE     = 0.2
KIND_SECOND    = 600e-12
KIND_STOP      = 1100e-12
KIND_STEP      = 1e-12
RECORD_SPAN    = 250e-12

ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                        r"no such command|Unable to open|^Too (few|many) parameters")


class PinLoadError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Measurement arithmetic
# ---------------------------------------------------------------------------
def delivered_charge(t, current, start, stop):
    """Charge that a voltage source delivers between two times, from its ngspice branch current."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or len(t) < 2:
        raise PinLoadError("time and current must be one-dimensional and of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))) or np.any(np.diff(t) <= 0):
        raise PinLoadError("current waveform holds a non-finite value or a time that does not increase")
    if not t[0] <= start < stop <= t[-1]:
        raise PinLoadError(f"window {start * 1e12:.1f} to {stop * 1e12:.1f} ps lies outside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])

    # ngspice's branch current flows into the positive terminal
    return -float(np.trapezoid(np.interp(times, t, current), times))


def edge_capacitances(rise_charge, fall_charge, swing):
    """Capacitance of a pin on its rising and on its falling full swing.

    The two differ where a gate shares charge with a node of its block, so
    each edge keeps its own and the replacement check judges the result.
    """
    if not (math.isfinite(rise_charge) and math.isfinite(fall_charge)):
        raise PinLoadError(f"rise charge {rise_charge} C or fall charge {fall_charge} C is not a number")
    if not swing > 0:
        raise PinLoadError(f"swing {swing} V is not positive")
    if not (rise_charge > 0 and fall_charge < 0):
        raise PinLoadError(f"rise charge {rise_charge:.4g} C and fall charge {fall_charge:.4g} C do not have "
                           "the signs of a pin charged and discharged; edges swapped?")
    return rise_charge / swing, -fall_charge / swing


def edge_figures(name, rise_charge, fall_charge, swing):
    """Rise, fall and mean capacitance in fF; a linear capacitor in the decks takes the mean."""
    try:
        rise, fall = edge_capacitances(rise_charge, fall_charge, swing)
    except PinLoadError as error:
        raise PinLoadError(f"{name}: {error}") from None
    return {f"{name}_rise_ff": rise * 1e15, f"{name}_fall_ff": fall * 1e15, f"{name}_ff": (rise + fall) / 2 * 1e15}


def first_crossing(t, v, level, edge, after):
    times = waveform.crossings(t, v, level, edge)
    later = times[times > after]
    if not len(later):
        raise PinLoadError(f"no {edge} crossing of {level:.4g} V after {after * 1e12:.1f} ps")
    return float(later[0])


def transition_time(t, v, vdd, edge, after):
    """20 to 80 % time of the first edge of one sense after a time."""
    if edge == "rise":
        low = first_crossing(t, v, 0.2 * vdd, "rise", after)
        return first_crossing(t, v, 0.8 * vdd, "rise", low) - low
    if edge == "fall":
        high = first_crossing(t, v, 0.8 * vdd, "fall", after)
        return first_crossing(t, v, 0.2 * vdd, "fall", high) - high
    raise PinLoadError(f"edge must be 'rise' or 'fall', not {edge!r}")


def inverter_delay(t, v_in, v_out, vdd, input_edge, after):
    """50 % delay from an input edge to the opposite output edge that follows it."""
    opposite = {"rise": "fall", "fall": "rise"}
    if input_edge not in opposite:
        raise PinLoadError(f"edge must be 'rise' or 'fall', not {input_edge!r}")
    start = first_crossing(t, v_in, vdd / 2, input_edge, after)
    return first_crossing(t, v_out, vdd / 2, opposite[input_edge], start) - start


def ramp_response(ramp, tau):
    """50 % delay after the ramp's midpoint and 20 to 80 % edge of a linear ramp through an RC."""
    if not (ramp >= 0 and tau > 0):
        raise PinLoadError(f"ramp {ramp} s and time constant {tau} s must be non-negative and positive")
    length = ramp / tau

    def level(x):
        if length == 0:
            return -math.expm1(-x)
        if x <= length:
            return (x + math.expm1(-x)) / length
        return 1 - (-math.expm1(-length)) / length * math.exp(-(x - length))

    def at(share):
        return brentq(lambda x: level(x) - share, 0, length + 60, xtol=1e-12)

    return (at(0.5) - length / 2) * tau, (at(0.8) - at(0.2)) * tau


def hold_resistance(v_source, v_sink, current=HOLD_CURRENT):
    """Output resistance of a held pin from its voltages with a small current pushed in and pulled out."""
    if not current > 0:
        raise PinLoadError(f"hold current {current} A is not positive")
    resistance = (v_source - v_sink) / (2 * current)
    if not resistance > 0:
        raise PinLoadError(f"pin moved {(v_source - v_sink) * 1e3:.4g} mV against the current; probes swapped?")
    return resistance


def ramp_length(edge, tau):
    """Bridge ramp that gives a 20 to 80 % edge through an RC of time constant tau."""
    if not tau > 0:
        raise PinLoadError(f"time constant {tau} s is not positive")
    if not edge > math.log(4) * tau * (1 + 1e-9):
        raise PinLoadError(f"edge {edge * 1e12:.3g} ps is faster than the {tau * 1e12:.3g} ps RC alone allows")
    longest = 1.01 * edge / 0.6
    return brentq(lambda ramp: ramp_response(ramp, tau)[1] - edge, 0, longest, xtol=longest * 1e-9)


def gate_delay(delay, tau, ramp, lead=BRIDGE_EDGE / 2):
    """Digital delay ahead of the ramp that restores a driver's delay from the digital event."""
    added = lead + delay - ramp / 2 - ramp_response(ramp, tau)[0]
    if added < MIN_GATE_DELAY:
        raise PinLoadError(f"the ramp and resistance alone are {(-added) * 1e12:.3g} ps slower than the driver")
    return added


def fitted_drive(delay, edge, tau, lead=BRIDGE_EDGE / 2):
    """Bridge ramp and digital delay of a replacement, with the delay kept where the edge cannot be.

    A kit inverter on a heavy load starts its output swing early, so a linear
    ramp with its 20 to 80 % edge would cross 50 % too late. The ramp is then
    shortened until the minimum gate delay restores the 50 % delay, and the
    edge comes out faster than the cell's.
    """
    ramp = ramp_length(edge, tau)
    if lead + delay - ramp / 2 - ramp_response(ramp, tau)[0] >= MIN_GATE_DELAY:
        return ramp, gate_delay(delay, tau, ramp, lead)
    budget = lead + delay - MIN_GATE_DELAY

    def late(length):
        return length / 2 + ramp_response(length, tau)[0] - budget

    if late(0) > 0:
        raise PinLoadError(f"the resistance alone is {late(0) * 1e12:.3g} ps slower than the driver")
    ramp = brentq(late, 0, ramp, xtol=ramp * 1e-9)
    return ramp, MIN_GATE_DELAY


def relative_error(value, reference):
    if not reference > 0:
        raise PinLoadError(f"reference {reference} is not positive")
    return abs(value - reference) / reference


# ---------------------------------------------------------------------------
# Lock deck lines
# ---------------------------------------------------------------------------
def wrapped(words, width=90):
    """A bracketed SPICE vector on continuation lines."""
    lines, line = [], "+ ["
    for word in words:
        if len(line) + len(word) > width:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    return lines + [line.rstrip() + "]"]


def pin_models(figures, vdd):
    return [
        f".model pin_in d_inverter rise_delay={figures['inv_input_delay_rise_ps']:.3f}p "
        f"fall_delay={figures['inv_input_delay_fall_ps']:.3f}p input_load=1f",
        f".model pin_out d_inverter rise_delay={figures['pin_gate_delay_rise_ps']:.3f}p "
        f"fall_delay={figures['pin_gate_delay_fall_ps']:.3f}p input_load=1f",
        f".model to_pin dac_bridge out_low=0 out_high={vdd} out_undef={vdd}",
        f"+ t_rise={figures['pin_bridge_rise_ps']:.3f}p t_fall={figures['pin_bridge_fall_ps']:.3f}p input_load=1f",
    ]


def pin_cell_lines(figures, inputs, outputs, vdd, held=None, ready=0.0):
    """Lines that replace the kit inverters at the logic pins.

    The deck's input bridge then reads each input pin itself into d_NAME, and
    the logic keeps its complemented vectors d_NAME_N in both directions.
    Each output drives through the replacement fitted to its own load kind,
    or through the kit inverter itself where its kind is in KIT.
    Each output in held stays at its level (0 or 1) until the time ready.
    """
    if not inputs or not outputs:
        raise PinLoadError("no input or no output pins given")
    held = held or {}
    strays = sorted(set(held) - set(outputs))
    if strays:
        raise PinLoadError(f"held pins that are not outputs: {', '.join(strays)}")
    if any(level not in (0, 1) for level in held.values()):
        raise PinLoadError("a held pin's level must be 0 or 1")
    if held and not ready > 0:
        raise PinLoadError(f"held pins need a release time after zero, not {ready!r}")

    kinds = {}
    for name in outputs:
        kinds.setdefault(kind_of(name), []).append(name)
    kept = [name for name in outputs if kind_of(name) in KIT]
    fitted = [name for name in outputs if kind_of(name) not in KIT]

    def driver(name):
        suffix = model_suffix(kind_of(name))
        if name not in held:
            return f"AOUT_{name} d_{name}_N d_{name} pin_out{suffix}"
        return (f"AOUT_{name} [d_{name}_N d_ready] d_{name} pin_held_high{suffix}" if held[name]
                else f"AOUT_{name} [d_{name}_N d_waiting] d_{name} pin_held_low{suffix}")

    # held kit pins hold their inverter's input at the opposite level
    def kit_input(name):
        if name not in held:
            return []
        return ([f"AOUT_{name} [d_{name}_N d_ready] d_{name}_A pin_kit_held_high"] if held[name]
                else [f"AOUT_{name} [d_{name}_N d_waiting] d_{name}_A pin_kit_held_low"])

    models = [line for kind in kinds if kind not in KIT for line in kind_models(figures, vdd, kind)]
    lines = pin_models(figures, vdd)[:1] + models + (kit_models(vdd) if kept else []) + [
        *[f"CPIN_{name} {name} 0 {figures['inv_input_cap_ff']:.4f}f" for name in inputs],
        *[f"AIN_{name} d_{name} d_{name}_N pin_in" for name in inputs],
        *[driver(name) for name in fitted],
        *[f"RPIN_{name} {name}_D {name} {figures['pin_source_res_ohm']:.0f}" for name in fitted],
        *[line for name in kept for line in kit_input(name) + kit_lines(name, name, "VDD_PIN")],
    ]
    for kind, names in kinds.items():
        if kind not in KIT:
            lines += [f"APIN{model_suffix(kind).upper()}", *wrapped([f"d_{name}" for name in names]),
                      *wrapped([f"{name}_D" for name in names]), f"+ to_pin{model_suffix(kind)}"]
    if kept:
        # no supply of the deck feeds the logic, so the kit inverters get their own
        lines += [f"VPINKIT VDD_PIN 0 {vdd}", "APINKIT",
                  *wrapped([f"d_{name}_A" if name in held else f"d_{name}_N" for name in kept]),
                  *wrapped([f"{name}_A" for name in kept]), "+ to_kit"]
    if held:
        for kind in [kind for kind, names in kinds.items() if set(names) & set(held) and kind not in KIT]:
            suffix, name = model_suffix(kind), kind.lower()
            keys = ("pin_gate_delay_rise_ps", "pin_gate_delay_fall_ps") if kind == "F" else \
                (f"pin_{name}_gate_delay_rise_ps", f"pin_{name}_gate_delay_fall_ps")
            delays = f"rise_delay={figures[keys[0]]:.3f}p fall_delay={figures[keys[1]]:.3f}p input_load=1f"
            lines += [f".model pin_held_high{suffix} d_nand {delays}", f".model pin_held_low{suffix} d_nor {delays}"]
        if set(kept) & set(held):
            delays = f"rise_delay={MIN_GATE_DELAY * 1e12:g}p fall_delay={MIN_GATE_DELAY * 1e12:g}p input_load=1f"
            lines += [f".model pin_kit_held_high d_and {delays}", f".model pin_kit_held_low d_or {delays}"]
        lines += [
            f"VPINREADY PIN_READY 0 PWL(0 0 {ready:.6e} 0 {ready + 10e-12:.6e} {vdd})",
            "APINREADY [PIN_READY] [d_ready] pin_ready",
            f".model pin_ready adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
            "APINWAIT d_ready d_waiting pin_wait",
            ".model pin_wait d_inverter rise_delay=1p fall_delay=1p",
        ]
    return lines


def pin_start_lines(held, vdd):
    """Initial levels of held output pins and of the nets behind them."""
    if any(level not in (0, 1) for level in held.values()):
        raise PinLoadError("a held pin's level must be 0 or 1")
    lines = []
    for name, level in held.items():
        behind = f"v({name}_A)={(1 - level) * vdd:.4g}" if kind_of(name) in KIT else f"v({name}_D)={level * vdd:.4g}"
        lines.append(f".ic v({name})={level * vdd:.4g} {behind}")
    return lines


def kit_models(vdd):
    return [f".model to_kit dac_bridge out_low=0 out_high={vdd} out_undef={vdd}",
            f"+ t_rise={BRIDGE_EDGE * 1e12:g}p t_fall={BRIDGE_EDGE * 1e12:g}p input_load=1f"]


def kit_lines(name, pin, supply):
    """Kit inverter from the analog net NAME_A to a pin, as the logic drives it."""
    return [f"CW_{name}_A {name}_A 0 {{0.15f*cap_scale}}", f"XPIN_{name} 0 {supply} {name}_A {pin} INVx1_ASAP7_75t_R"]


def serializer_lines(figures, sides=("P", "N")):
    """Lines that replace the serializer flip-flops on OUTP and OUTN."""
    clock = FLOPS_PER_SIDE * figures["flop_clock_cap_ff"]
    return [f"CFLOP_{side} OUT{side} 0 {clock:.4f}f" for side in sides]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def pwl(vdd, first, second, edge, rising):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    points = [(0, low), (first, low), (first + edge, high), (second, high), (second + edge, low)]
    return "PWL(" + " ".join(f"{time:.6e} {value:.4g}" for time, value in points) + ")"


def clock_source(vdd, inverted=False):
    low, high = (vdd, 0) if inverted else (0, vdd)
    high_time = CLOCK_PERIOD / 2 - CLOCK_EDGE
    return (f"PULSE({low:.4g} {high:.4g} {FIRST_EDGE:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
            f"{high_time:.6e} {CLOCK_PERIOD:.6e})")


def header(env, title):
    return [
        f"* {title}",
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        ".options method=trap klu rshunt=1e10",
        "",
        "VDD VDD 0 {vdd}",
    ]


def tail(stem, vectors, stop=STOP, step=MAX_STEP):
    return [
        "",
        f".tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        ".control",
        "run",
        "set numdgt=15",
        f"wrdata {stem}.dat " + " ".join(vectors),
        "rusage totiter traniter tranpoints trantime",
        ".endc",
        ".end",
    ]


MEASURE_VECTORS = ["v(in)", "i(vin)", "v(in_y)", "v(drive)", "v(pin)", "v(load)", "i(vload)", "v(clock)",
                   "i(vclock)", "v(hold_low_source)", "v(hold_low_sink)", "v(hold_high_source)", "v(hold_high_sink)"]


def measure_deck(env, vdd):
    return header(env, "Blare kit pin loads") + [
        "",
        "* inverter A pin, output on its wire",
        f"VIN IN 0 {pwl(vdd, FIRST_EDGE, SECOND_EDGE, BRIDGE_EDGE, True)}",
        "XINV_IN 0 VDD IN IN_Y INVx1_ASAP7_75t_R",
        "CW_IN_Y IN_Y 0 {0.15f*cap_scale}",
        "",
        "* inverter driving a fine switch gate",
        f"VDRIVE DRIVE 0 {pwl(vdd, FIRST_EDGE, SECOND_EDGE, BRIDGE_EDGE, False)}",
        "XINV_OUT 0 VDD DRIVE PIN INVx1_ASAP7_75t_R",
        "CW_PIN PIN 0 {0.15f*cap_scale}",
        "XFINE_PIN 0 PIN VDD dco_fine",
        "",
        "* inverter outputs held low and high, a small current pushed in and pulled out",
        "VHIGH HIGH 0 {vdd}",
        *[f"XHOLD_{level}_{way} 0 VDD {source} HOLD_{level}_{way} INVx1_ASAP7_75t_R"
          for level, source in (("LOW", "HIGH"), ("HIGH", "0")) for way in ("SOURCE", "SINK")],
        *[f"IHOLD_{level}_SOURCE 0 HOLD_{level}_SOURCE {HOLD_CURRENT:g}" for level in ("LOW", "HIGH")],
        *[f"IHOLD_{level}_SINK HOLD_{level}_SINK 0 {HOLD_CURRENT:g}" for level in ("LOW", "HIGH")],
        "",
        "* the same load from a ramp",
        f"VLOAD LOAD 0 {pwl(vdd, FIRST_EDGE, SECOND_EDGE, BRIDGE_EDGE, True)}",
        "CW_LOAD LOAD 0 {0.15f*cap_scale}",
        "XFINE_LOAD 0 LOAD VDD dco_fine",
        "",
        "* flip-flop clock pin at 5 GHz, D held low",
        f"VCLOCK CLOCK 0 {clock_source(vdd)}",
        "XFLOP 0 VDD CLOCK 0 QN DFFHQNx1_ASAP7_75t_R",
        "CQN QN 0 {1f*cap_scale}",
    ] + tail("pin_loads", MEASURE_VECTORS)


CHECK_VECTORS = ["v(real)", "v(kept)", "v(sense_real)", "v(sense_kept)", "v(outp_real)", "v(outp_kept)"]


def check_deck(env, vdd, figures):
    lines = header(env, "Blare kit pin load check") + [
        "",
        "* digital event",
        f"VSTIM STIM 0 {pwl(vdd, FIRST_EDGE, SECOND_EDGE, 10e-12, True)}",
        f".model stimulus adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
        "ASTIM [STIM] [d_stim] stimulus",
        f".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd}",
        f"+ t_rise={BRIDGE_EDGE * 1e12:g}p t_fall={BRIDGE_EDGE * 1e12:g}p input_load=1f",
        *pin_models(figures, vdd),
        "",
        "* output pin through the kit inverter",
        "ABRIDGE [d_stim] [REAL_N] to_analog",
        "CW_REAL_N REAL_N 0 {0.15f*cap_scale}",
        "XINV_REAL 0 VDD REAL_N REAL INVx1_ASAP7_75t_R",
        "CW_REAL REAL 0 {0.15f*cap_scale}",
        "XFINE_REAL 0 REAL VDD dco_fine",
        "",
        "* output pin through its replacement",
        "AOUT_KEPT d_stim d_KEPT pin_out",
        "APIN [d_KEPT] [KEPT_D] to_pin",
        f"RPIN_KEPT KEPT_D KEPT {figures['pin_source_res_ohm']:.0f}",
        "CW_KEPT KEPT 0 {0.15f*cap_scale}",
        "XFINE_KEPT 0 KEPT VDD dco_fine",
        "",
        "* input pin on a kit inverter and on its capacitance",
        f"VSENSE SENSE 0 {pwl(vdd, FIRST_EDGE, SECOND_EDGE, BRIDGE_EDGE, False)}",
        "XDRIVE_REAL 0 VDD SENSE SENSE_REAL INVx1_ASAP7_75t_R",
        "CW_SENSE_REAL SENSE_REAL 0 {0.15f*cap_scale}",
        "XINV_SENSE 0 VDD SENSE_REAL SENSE_REAL_N INVx1_ASAP7_75t_R",
        "CW_SENSE_REAL_N SENSE_REAL_N 0 {0.15f*cap_scale}",
        "XDRIVE_KEPT 0 VDD SENSE SENSE_KEPT INVx1_ASAP7_75t_R",
        "CW_SENSE_KEPT SENSE_KEPT 0 {0.15f*cap_scale}",
        f"CPIN_SENSE SENSE_KEPT 0 {figures['inv_input_cap_ff']:.4f}f",
        "",
        "* output buffer on the flip-flops and on their capacitance",
        "* OUTN carries the capacitance in both copies to halve the cost of the check.",
        f"VCKP CKP 0 {clock_source(vdd)}",
        f"VCKN CKN 0 {clock_source(vdd, inverted=True)}",
    ]
    for kind in ("REAL", "KEPT"):
        lines.append(f"XOUTBUF_{kind} CKP CKN OUTP_{kind} OUTN_{kind} VDD 0 outbuf")
        for side in "PN":
            net = f"OUT{side}_{kind}"
            lines += [f"CLOAD_{side}_{kind} {net} 0 {{5f*cap_scale}}", f"CW_{side}_{kind} {net} 0 {{0.15f*cap_scale}}"]
        lines += serializer_lines(figures, [f"N_{kind}"] + (["P_KEPT"] if kind == "KEPT" else []))
    for index in range(FLOPS_PER_SIDE):
        lines += [f"XFLOP_{index} 0 VDD OUTP_REAL 0 QN_{index} DFFHQNx1_ASAP7_75t_R",
                  f"CQN_{index} QN_{index} 0 {{1f*cap_scale}}"]
    return lines + tail("pin_check", CHECK_VECTORS)


# ---------------------------------------------------------------------------
# Output pin kinds
# ---------------------------------------------------------------------------
# Every output pin with a load of its own is checked with every gate that it
# drives in the analog top. Other inputs of the blocks sit at a level they
# can hold in the loop, and the ring nodes stay at ground because the banks
# reach them through capacitors only.
def bank_loads(bank, bits, bit):
    words = " ".join("{pin}" if index == bit else "VDD" for index in range(bits))
    return (["XBIAS_{copy} VMID_{copy} VDD 0 dco_bias"]
            + [f"X{bank.upper()}{index}_{{copy}} 0 0 {words} VMID_{{copy}} VDD dco_{bank}" for index in range(3)])


PIN_KINDS = {
    "F":    ["XFINE_{copy} 0 {pin} VDD dco_fine"],
    **{f"C{bit}": bank_loads("coarse", 5, bit) for bit in range(5)},
    **{f"M{bit}": bank_loads("medium", 8, bit) for bit in range(8)},
    "EN":   ["XSTAGE_{copy} 0 VDD OP_{copy} ON_{copy} {pin} VDD 0 dco_stage_enable"],
    "S":    ["XCOUNTER_{copy} 0 {pin} 0 0 0 VDD Q0_{copy} Q1_{copy} Q2_{copy} MCB_{copy} TC_{copy} VDD 0 div_counter"],
    "RSTB": ["XSTART_{copy} {pin} 0 SAMPLED_{copy} RUN_{copy} HOLD_{copy} VDD 0 div_start",
             "XRESET_{copy} 0 {pin} RST_{copy} RSTN_{copy} VDD 0 tdc_reset"],
    "T":    ["XTRIM_{copy} {pin} 0 VDD 0 tdc_trim"],
}

# A kind in BUSES serves the numbered pins of its name below its width
# (F0 to F63). Every other kind is one pin of the same name.
BUSES    = {"F": 64, "S": 3, "T": 6}

# No ramp through the hold resistance gives both the delay and the edge of
# C4 at slow, nor of M7 once its switches have 128 fins, so these two keep
# the kit inverter. Every device costs its evaluation at every iteration of
# the lock deck, switching or not, so the other pins keep their fits.
KIT      = ["C4", "M7"]
MEASURED = [kind for kind in PIN_KINDS if kind != "F"]
FITTED   = [kind for kind in MEASURED if kind not in KIT]
KIND_REAL_VECTORS = (["v(drive_n)"] + [f"v(pin_{kind.lower()}_real)" for kind in PIN_KINDS]
                     + [f"i(vload_{kind.lower()})" for kind in MEASURED])
KIND_KEPT_VECTORS = [f"v(pin_{kind.lower()}_kept)" for kind in PIN_KINDS]


def kind_of(pin):
    """Load kind of an output pin of the logic."""
    bus = re.fullmatch(r"([A-Z]+)(0|[1-9]\d*)", pin)
    if bus and int(bus[2]) < BUSES.get(bus[1], 0):
        return bus[1]
    if pin not in PIN_KINDS or pin in BUSES:
        raise PinLoadError(f"output pin {pin} has no load kind")
    return pin


def kind_models(figures, vdd, kind):
    """Digital inverter and pin bridge of one kind; the fine pins keep pin_out and to_pin."""
    if kind == "F":
        return pin_models(figures, vdd)[1:]
    name = kind.lower()
    return [
        f".model pin_out_{name} d_inverter rise_delay={figures[f'pin_{name}_gate_delay_rise_ps']:.3f}p "
        f"fall_delay={figures[f'pin_{name}_gate_delay_fall_ps']:.3f}p input_load=1f",
        f".model to_pin_{name} dac_bridge out_low=0 out_high={vdd} out_undef={vdd}",
        f"+ t_rise={figures[f'pin_{name}_bridge_rise_ps']:.3f}p t_fall={figures[f'pin_{name}_bridge_fall_ps']:.3f}p "
        "input_load=1f",
    ]


def model_suffix(kind):
    return "" if kind == "F" else f"_{kind.lower()}"


def kind_stimulus(vdd):
    return [
        "",
        "* digital event",
        f"VSTIM STIM 0 {pwl(vdd, FIRST_EDGE, KIND_SECOND, 10e-12, True)}",
        f".model stimulus adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
        "ASTIM [STIM] [d_stim] stimulus",
    ]


def kind_loads(kind, copy, pin):
    return [f"CW_{pin} {pin} 0 {{0.15f*cap_scale}}",
            *[load.format(copy=f"{kind}_{copy}", pin=pin) for load in PIN_KINDS[kind]]]


def kind_measure_deck(env, vdd):
    lines = header(env, "Blare kit output pins on the load of every kind") + kind_stimulus(vdd) + [
        f".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd}",
        f"+ t_rise={BRIDGE_EDGE * 1e12:g}p t_fall={BRIDGE_EDGE * 1e12:g}p input_load=1f",
        "ABRIDGE [d_stim] [DRIVE_N] to_analog",
        "CW_DRIVE_N DRIVE_N 0 {0.15f*cap_scale}",
    ]
    for kind in PIN_KINDS:
        lines += ["", f"* {kind} pin through the kit inverter",
                  f"XINV_{kind} 0 VDD DRIVE_N PIN_{kind}_REAL INVx1_ASAP7_75t_R",
                  *kind_loads(kind, "REAL", f"PIN_{kind}_REAL")]
        if kind in MEASURED:
            lines += [f"* {kind} load from a ramp",
                      f"VLOAD_{kind} LOAD_{kind} 0 {pwl(vdd, FIRST_EDGE, KIND_SECOND, BRIDGE_EDGE, True)}",
                      *kind_loads(kind, "LOAD", f"LOAD_{kind}")]
    return lines + tail("pin_kinds", KIND_REAL_VECTORS, KIND_STOP, KIND_STEP)


def kind_check_deck(env, vdd, figures, stem="pin_kind_check"):
    lines = header(env, "Blare output pin replacements on the load of every kind") + kind_stimulus(vdd)
    lines += ["", *kit_models(vdd)]
    for kind in PIN_KINDS:
        suffix = model_suffix(kind)
        if kind in KIT:
            lines += ["", f"* {kind} pin through the kit inverter, as in the lock deck",
                      f"APIN_{kind} [d_stim] [PIN_{kind}_A] to_kit",
                      *kit_lines(f"PIN_{kind}", f"PIN_{kind}_KEPT", "VDD")]
        else:
            lines += ["", f"* {kind} pin through its replacement",
                      *kind_models(figures, vdd, kind),
                      f"AOUT_{kind} d_stim d_{kind} pin_out{suffix}",
                      f"APIN_{kind} [d_{kind}] [PIN_{kind}_D] to_pin{suffix}",
                      f"RPIN_{kind} PIN_{kind}_D PIN_{kind}_KEPT {figures['pin_source_res_ohm']:.0f}"]
        lines += kind_loads(kind, "KEPT", f"PIN_{kind}_KEPT")
    return lines + tail(stem, KIND_KEPT_VECTORS, KIND_STOP, KIND_STEP)

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def log_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def simulate(folder, stem, lines, vectors, stop=STOP):
    deck = folder / f"{stem}.sp"
    deck.write_text("\n".join(lines) + "\n")
    with open(folder / f"{stem}.log", "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    return results(folder, stem, vectors, done.returncode, stop)


def results(folder, stem, vectors, returncode, stop=STOP):
    """Waveforms of a finished run, or an error naming what is wrong with it."""
    log = Path(folder) / f"{stem}.log"
    if not log.is_file():
        raise PinLoadError(f"no log {log}")
    bad = log_errors(log.read_text(errors="replace"))
    if returncode != 0 or bad:
        raise PinLoadError(f"ngspice failed on {stem}.sp: {bad[:3] or returncode}; see {log}")
    try:
        data = waveform.read_wrdata(Path(folder) / f"{stem}.dat", vectors)
    except ValueError as error:
        raise PinLoadError(f"{stem}.sp: {error}") from None
    end = data[vectors[0]][0][-1]
    if end < 0.999 * stop:
        raise PinLoadError(f"{stem}.sp stopped at {end * 1e12:.1f} ps of {stop * 1e12:.1f} ps; see {log}")
    return data


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise PinLoadError(f"environment lacks {', '.join(missing)}")
    env = {name: os.environ[name] for name in names}
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(env[name]).is_file():
            raise PinLoadError(f"{name} names a missing file {env[name]}")
    try:
        env["vdd"] = float(env["SIGNOFF_VDD"])
    except ValueError:
        raise PinLoadError(f"SIGNOFF_VDD is not a number: {env['SIGNOFF_VDD']!r}") from None
    return env


def vectors_of(data, names):
    missing = [name for name in names if name not in data]
    if missing:
        raise PinLoadError(f"the run holds no {', '.join(missing)}")
    t = data[names[0]][0]
    for name in names:
        if len(data[name][0]) != len(t) or np.any(data[name][0] != t):
            raise PinLoadError(f"{name} has a time scale of its own")
    return t, {name: data[name][1] for name in names}


def pin_figures(data, vdd):
    t, traces = vectors_of(data, MEASURE_VECTORS)

    # inverter input pin
    settle = SECOND_EDGE - FIRST_EDGE
    windows = [(FIRST_EDGE - 10e-12, SECOND_EDGE - 10e-12), (SECOND_EDGE - 10e-12, SECOND_EDGE + settle - 10e-12)]
    input_charges = [delivered_charge(t, traces["i(vin)"], *window) for window in windows]
    load_charges = [delivered_charge(t, traces["i(vload)"], *window) for window in windows]
    figures = {
        **edge_figures("inv_input_cap", *input_charges, vdd),
        "inv_input_delay_rise_ps": inverter_delay(t, traces["v(in)"], traces["v(in_y)"], vdd, "fall", 0) * 1e12,
        "inv_input_delay_fall_ps": inverter_delay(t, traces["v(in)"], traces["v(in_y)"], vdd, "rise", 0) * 1e12,
        **edge_figures("fine_gate_load", *load_charges, vdd),
    }

    # inverter output pin
    # The resistance is the cell's hold resistance, because one fitted to the edge alone holds the
    # DCO bank gates too weakly and moved the DCO by 8.6 MHz in the lock deck. The bridge ramp and
    # a digital delay then restore the edge and the delay.
    delays = {"rise": inverter_delay(t, traces["v(drive)"], traces["v(pin)"], vdd, "fall", 0),
              "fall": inverter_delay(t, traces["v(drive)"], traces["v(pin)"], vdd, "rise", 0)}
    edges = {"rise": transition_time(t, traces["v(pin)"], vdd, "rise", 0),
             "fall": transition_time(t, traces["v(pin)"], vdd, "fall", 0)}
    for level in ("low", "high"):
        figures[f"inv_hold_{level}_ohm"] = hold_resistance(traces[f"v(hold_{level}_source)"][-1],
                                                           traces[f"v(hold_{level}_sink)"][-1])
    resistance = (figures["inv_hold_low_ohm"] + figures["inv_hold_high_ohm"]) / 2
    figures["pin_source_res_ohm"] = resistance
    for edge in ("rise", "fall"):
        tau = resistance * figures[f"fine_gate_load_{edge}_ff"] * 1e-15
        ramp = ramp_length(edges[edge], tau)
        figures[f"inv_output_delay_{edge}_ps"] = delays[edge] * 1e12
        figures[f"inv_output_edge_{edge}_ps"] = edges[edge] * 1e12
        figures[f"pin_bridge_{edge}_ps"] = ramp * 1e12
        figures[f"pin_gate_delay_{edge}_ps"] = gate_delay(delays[edge], tau, ramp) * 1e12

    # flip-flop clock pin over whole cycles
    start = FIRST_EDGE + CLOCK_SKIP * CLOCK_PERIOD - 5e-12
    rise, fall = [], []
    for cycle in range(CLOCK_CYCLES):
        edge = start + cycle * CLOCK_PERIOD
        rise.append(delivered_charge(t, traces["i(vclock)"], edge, edge + CLOCK_PERIOD / 2))
        fall.append(delivered_charge(t, traces["i(vclock)"], edge + CLOCK_PERIOD / 2, edge + CLOCK_PERIOD))
    figures |= edge_figures("flop_clock_cap", float(np.mean(rise)), float(np.mean(fall)), vdd)
    return figures


def compare(t, real, kept, vdd, edges, after, lookback=CLOCK_PERIOD / 4):
    """Largest 50 % time difference and largest relative 20 to 80 % edge difference of two nets."""
    delay, edge_error = 0.0, 0.0
    for edge in ("rise", "fall"):
        real_times = waveform.crossings(t, real, vdd / 2, edge)
        kept_times = waveform.crossings(t, kept, vdd / 2, edge)
        real_times, kept_times = real_times[real_times > after], kept_times[kept_times > after]
        if len(real_times) < edges or len(kept_times) < edges:
            raise PinLoadError(f"check shows {len(real_times)} and {len(kept_times)} {edge} edges, expected {edges}")
        delay = max(delay, float(np.max(np.abs(kept_times[:edges] - real_times[:edges]))))
        for moment in real_times[:edges]:
            begin = moment - lookback
            edge_error = max(edge_error, relative_error(transition_time(t, kept, vdd, edge, begin),
                                                        transition_time(t, real, vdd, edge, begin)))
    return delay, edge_error


def check_figures(data, vdd):
    t, traces = vectors_of(data, CHECK_VECTORS)
    after_clock = FIRST_EDGE + CLOCK_SKIP * CLOCK_PERIOD - 5e-12
    pairs = {
        "output": (traces["v(real)"], traces["v(kept)"], 1, 0),
        "input": (traces["v(sense_real)"], traces["v(sense_kept)"], 1, 0),
        "clock": (traces["v(outp_real)"], traces["v(outp_kept)"], CLOCK_CYCLES, after_clock),
    }
    figures = {}
    for name, (real, kept, edges, after) in pairs.items():
        delay, edge = compare(t, real, kept, vdd, edges, after)
        figures[f"check_{name}_delay_ps"] = delay * 1e12
        figures[f"check_{name}_edge_pct"] = edge * 100
        if delay > CHECK_DELAY or edge > CHECK_EDGE:
            raise PinLoadError(f"the {name} replacement misses the kit part by {delay * 1e12:.2f} ps in delay and "
                               f"{edge:.0%} in edge, beyond {CHECK_DELAY * 1e12:g} ps and {CHECK_EDGE:.0%}")
    return figures


def kind_targets(data, vdd):
    """Load, 50 % delay and 20 to 80 % edge of the kit inverter on each kind of output pin."""
    t, traces = vectors_of(data, KIND_REAL_VECTORS)
    windows = [(FIRST_EDGE - 10e-12, KIND_SECOND - 10e-12), (KIND_SECOND - 10e-12, KIND_STOP)]
    targets = {}
    for kind in MEASURED:
        name = kind.lower()
        charges = [delivered_charge(t, traces[f"i(vload_{name})"], *window) for window in windows]
        targets |= edge_figures(f"pin_{name}_load", *charges, vdd)
        for edge, input_edge in (("rise", "fall"), ("fall", "rise")):
            pin = traces[f"v(pin_{name}_real)"]
            targets[f"pin_{name}_delay_{edge}_ps"] = inverter_delay(t, traces["v(drive_n)"], pin, vdd, input_edge,
                                                                    0) * 1e12
            targets[f"pin_{name}_edge_{edge}_ps"] = transition_time(t, pin, vdd, edge, 0) * 1e12
    return targets


def kind_fit(targets, resistance, trims=None):
    """Bridge ramp and digital delay of each kind, aimed past the misses of a first check where given."""
    trims = trims or {}
    fitted = {}
    for kind in FITTED:
        name = kind.lower()
        for edge in ("rise", "fall"):
            tau = resistance * targets[f"pin_{name}_load_{edge}_ff"] * 1e-15
            late, slow = trims.get((kind, edge), (0.0, 1.0))
            ramp, added = fitted_drive(targets[f"pin_{name}_delay_{edge}_ps"] * 1e-12 - late,
                                       targets[f"pin_{name}_edge_{edge}_ps"] * 1e-12 / slow, tau)
            fitted[f"pin_{name}_bridge_{edge}_ps"] = ramp * 1e12
            fitted[f"pin_{name}_gate_delay_{edge}_ps"] = added * 1e12
    return fitted


def kind_trims(real_data, kept_data, vdd):
    """50 % lateness and edge ratio of each replacement against the kit inverter, by kind and edge."""
    t_real, real = vectors_of(real_data, KIND_REAL_VECTORS)
    t_kept, kept = vectors_of(kept_data, KIND_KEPT_VECTORS)
    trims = {}
    for kind in FITTED:
        name = kind.lower()
        pins = ((t_real, real[f"v(pin_{name}_real)"]), (t_kept, kept[f"v(pin_{name}_kept)"]))
        for edge in ("rise", "fall"):
            times = [first_crossing(t, v, vdd / 2, edge, 0) for t, v in pins]
            edges = [transition_time(t, v, vdd, edge, 0) for t, v in pins]
            trims[(kind, edge)] = (times[1] - times[0], edges[1] / edges[0])
    return trims


def kind_check(real_data, kept_data, vdd):
    """Each replacement against the kit inverter on the same load, from two runs of one stimulus."""
    t_real, real = vectors_of(real_data, KIND_REAL_VECTORS)
    t_kept, kept = vectors_of(kept_data, KIND_KEPT_VECTORS)
    t = np.union1d(t_real, t_kept)
    figures, misses = {}, []
    for kind in PIN_KINDS:
        name = kind.lower()
        delay, edge = compare(t, np.interp(t, t_real, real[f"v(pin_{name}_real)"]),
                              np.interp(t, t_kept, kept[f"v(pin_{name}_kept)"]), vdd, 1, 0,
                              lookback=(KIND_SECOND - FIRST_EDGE) / 2)
        figures[f"check_{name}_delay_ps"] = delay * 1e12
        figures[f"check_{name}_edge_pct"] = edge * 100
        if delay > CHECK_DELAY or edge > CHECK_EDGE:
            misses.append(f"{kind} by {delay * 1e12:.2f} ps and {edge:.0%}")
    if misses:
        raise PinLoadError(f"output pin replacements miss the kit inverter beyond {CHECK_DELAY * 1e12:g} ps or "
                           f"{CHECK_EDGE:.0%}: {', '.join(misses)}")
    return figures


def measure(env, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    figures = pin_figures(simulate(folder, "pin_loads", measure_deck(env, vdd), MEASURE_VECTORS), vdd)
    figures |= check_figures(simulate(folder, "pin_check", check_deck(env, vdd, figures), CHECK_VECTORS), vdd)

    # output pins of every kind
    # The bank gates are not linear capacitances, so the analytic fit misses
    # heavy pins by up to a quarter of the edge. One run of the replacements
    # measures that miss, the fit is aimed past it, and a second run checks.
    real = simulate(folder, "pin_kinds", kind_measure_deck(env, vdd), KIND_REAL_VECTORS, KIND_STOP)
    targets = kind_targets(real, vdd)
    resistance = figures["pin_source_res_ohm"]
    first = simulate(folder, "pin_kind_fit",
                     kind_check_deck(env, vdd, figures | kind_fit(targets, resistance), "pin_kind_fit"),
                     KIND_KEPT_VECTORS, KIND_STOP)
    figures |= targets | kind_fit(targets, resistance, kind_trims(real, first, vdd))
    kept = simulate(folder, "pin_kind_check", kind_check_deck(env, vdd, figures), KIND_KEPT_VECTORS, KIND_STOP)
    return figures | kind_check(real, kept, vdd)


def record(folder, stem, corner):
    """Edge windows of the output pin runs, as a recorded case for the tests."""
    for run, vectors, side in (("pin_kinds", KIND_REAL_VECTORS, "real"), ("pin_kind_check", KIND_KEPT_VECTORS, "kept")):
        t, traces = vectors_of(results(folder, run, vectors, 0, KIND_STOP), vectors)
        keep = ((t <= FIRST_EDGE + RECORD_SPAN) | ((t >= KIND_SECOND - 20e-12) & (t <= KIND_SECOND + RECORD_SPAN))
                | (t == t[-1]))
        np.savetxt(f"{stem}_{side}.csv.gz", np.column_stack([t[keep]] + [traces[name][keep] for name in vectors]),
                   fmt="%.7g", header=f"generated by benches/lock/pin_loads.py --record from {run}.sp at {corner}\n"
                   + " ".join(["time"] + vectors))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="Kit pin loads and drives for the lock deck at the SIGNOFF corner")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    parser.add_argument("--out", default="pin_loads.json", help="figures file, in the run folder")
    parser.add_argument("--record", metavar="STEM", help="also write the output pin edges to STEM_real and _kept")
    args = parser.parse_args()
    try:
        env = environment()
        figures = measure(env, args.dir)
        if args.record:
            record(args.dir, args.record, os.environ.get("SIGNOFF_CORNER", "an unnamed corner"))
    except PinLoadError as error:
        print(f"pin loads: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu_seconds()
    (Path(args.dir) / args.out).write_text(json.dumps(figures, indent=2) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
