# ---------------------------------------------------------------------------
# phase_noise.py   DCO phase noise from kicks and .noise
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from blare import dco, simlog, waveform
from blare.runtime import cpu_seconds

BOLTZMANN  = 1.380649e-23
RING_NODES = ("p1", "n1", "p2", "n2", "ckp", "ckn")
BITS       = ["EN"] + [f"C{i}" for i in range(5)] + [f"M{i}" for i in range(8)] + [f"F{i}" for i in range(64)]

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
MAX_STEP        = 1e-12
PILOT_STOP      = 2.4e-9
SETTLE_TIME     = 1.0e-9
KICK_PHASES     = 8
KICK_SPACING    = 2
KICK_CHARGE     = 1e-15
KICKED          = (("single", 1), ("double", 2))
KICK_WIDTH      = 2e-12
SNAPSHOTS       = 32
HARMONICS       = 6
RAIL_FRACTION   = 0.1
NOISE_SWEEP     = (1, 1e3, 1e9)
WHITE_AT_HZ     = 1e9
FLICKER_AT_HZ   = 1e4
MIN_SWING       = 0.7
TABLE_OFFSETS   = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)

# Reference buffer: rising REF edges, kicks at two nodes every cycle
BUFFER_NODES    = ("ref_in_b", "ref")
BUFFER_PERIOD   = 300e-12
BUFFER_DELAY    = 100e-12
BUFFER_EDGE     = 40e-12
BUFFER_SOURCE   = 100.0
BUFFER_OFFSETS  = tuple(-10e-12 + 2e-12 * k for k in range(30))
BUFFER_CHARGE   = 0.01e-15
BUFFER_WINDOW   = (-15e-12, 70e-12, 2.5e-12)
REFERENCE_HZ    = 312.5e6
JITTER_BAND     = (1e4, 1e8)

# Thermal noise of 1 S at 400 K, far above any ring node's
NODE_NOISE_LIMIT = 4 * BOLTZMANN * 400 * 1.0

# Held operating points, start levels as fractions of the supply
RAIL_MARGIN      = 0.1
ENABLE_START     = {"xstage1.enb": 0.0, "xstage1.xp": 1.0, "xstage1.xn": 0.0}


class NoiseError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------

def ring_nets(name):
    """Net of each ring node of the DCO instance X<name>."""
    nets = {node: f"x{name}.{node}" for node in RING_NODES[:4]}
    nets["ckp"] = f"{name}_ckp"
    nets["ckn"] = f"{name}_ckn"
    return nets


def ring_lines(name, loads=True):
    nets = ring_nets(name)
    ports = " ".join(BITS)
    ring = [f"X{name} {ports}", f"+ {nets['ckp']} {nets['ckn']} VDD 0 dco"]
    if not loads:
        return ring
    return ring + [
        f"X{name}_load1 {nets['ckp']} {name}_load1 VDD 0 bench_inverter",
        f"X{name}_load2 {nets['ckp']} {name}_load2 VDD 0 bench_inverter",
        f"X{name}_load3 {nets['ckp']} {name}_load3 VDD 0 bench_inverter",
        f"X{name}_load4 {nets['ckp']} {name}_load4 VDD 0 bench_inverter",
        f"X{name}_load5 {nets['ckn']} {name}_load5 VDD 0 bench_inverter",
        f"X{name}_dummy {nets['ckn']} VDD 0 ckload",
    ]


def start_condition(name):
    nets = ring_nets(name)
    high = {"n1", "p2", "ckn"}
    values = [f"v({nets[node]})={{vdd}}" if node in high else f"v({nets[node]})=0" for node in RING_NODES]
    return ".ic " + " ".join(values)


def bit_lines(codes, vdd):
    levels = dco.bank_levels(*codes)
    return [f"Vbit_{bit} {bit} 0 dc {vdd * levels[bit]:.4f}" for bit in BITS]


def header_lines(title, env, codes):
    return [
        title,
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        f'.include "{env["assembly"]}"',
        "",
        "* next stages' clock inputs, as in the DCO tuning bench",
        ".subckt bench_inverter A Y VDD VSS",
        "N1 Y A VDD VDD pmos_lvt l=20n nfin=2",
        "N2 Y A VSS VSS nmos_lvt l=20n nfin=2",
        "C1 Y VSS {1f*cap_scale}",
        ".ends bench_inverter",
        "",
        "Vsupply VDD 0 {vdd}",
        "",
        f"* codes {codes[0]} {codes[1]} {codes[2]}",
        *bit_lines(codes, env["vdd"]),
        "",
    ]


def pilot_deck(env, codes):
    nets = ring_nets("pilot")
    vectors = " ".join(f"v({nets[node]})" for node in RING_NODES)
    return "\n".join([
        *header_lines("DCO pilot run for the phase noise decks", env, codes),
        "* ring under test",
        ".options method=trap",
        *ring_lines("pilot"),
        start_condition("pilot"),
        f".save {vectors}",
        "",
        ".control",
        f"tran 0.1p {PILOT_STOP:.4e} 0 {MAX_STEP:.3e}",
        f"wrdata pilot.dat {vectors}",
        'echo "pilot complete"',
        ".endc",
        ".end",
        "",
    ])


# ---------------------------------------------------------------------------
# Pilot analysis
# ---------------------------------------------------------------------------

def rising_edges(t, v, vdd):
    """Rising mid-supply crossings, refined on the cubic through the four samples around each.

    Linear interpolation leaves errors of several fs at a 1 ps step, which
    the kick shifts of a few hundred fs cannot afford.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - 0.5 * vdd
    rough = waveform.crossings(t, v, 0.0, "rise")
    index = np.searchsorted(t, rough, side="right") - 1
    inner = (index >= 1) & (index + 2 < len(t))
    edges = rough.copy()
    for k in np.flatnonzero(inner):
        i = index[k]
        times, values = t[i - 1:i + 3], v[i - 1:i + 3]
        polynomial = np.polynomial.Polynomial.fit(times, values, 3)
        guess = rough[k]
        for _ in range(8):
            slope = polynomial.deriv()(guess)
            if slope <= 0:
                break
            guess -= polynomial(guess) / slope
        if t[i] <= guess <= t[i + 1]:
            edges[k] = guess
    return edges


def pilot_cycle(waves, vdd, count=SNAPSHOTS):
    """Period, each node's rising crossing and the node voltages at count phases of the last full cycle.

    Phases are fractions of a cycle from the CKP rising crossing that
    opens the cycle. A node's offset is its first rising crossing after
    that one, also as a fraction of a cycle.
    """
    t, ckp = waves["ckp"]
    edges = rising_edges(t, ckp, vdd)
    if len(edges) < 4:
        raise NoiseError(f"pilot run shows {len(edges)} rising edges of CKP, at least 4 are needed")
    for node in RING_NODES:
        swing = np.ptp(waves[node][1][t >= edges[-3]])
        if swing < MIN_SWING * vdd:
            raise NoiseError(f"node {node} swings only {swing:.3f} V in the pilot run")
    period = edges[-1] - edges[-2]
    start = edges[-2]
    offsets = {}
    for node in RING_NODES:
        node_edges = rising_edges(*waves[node], vdd)
        later = node_edges[node_edges >= start]
        if len(later) == 0:
            raise NoiseError(f"node {node} has no rising edge in the last cycle of the pilot run")
        offsets[node] = ((later[0] - start) / period) % 1.0
    phases = np.arange(count) / count
    voltages = {node: np.interp(start + phases * period, *waves[node]) for node in RING_NODES}
    return period, offsets, phases, voltages


# ---------------------------------------------------------------------------
# Noise deck
# ---------------------------------------------------------------------------

def noise_deck(env, codes, voltages):
    """One DCO with every ring node held by an ideal source, stepped through the snapshots.

    The held nodes open the ring, so the copy sits at the bias point of
    each snapshot in turn. The ideal sources are silent, and the current
    that each one sinks is the short-circuit noise current of its node,
    read through a current-controlled source with a gain of 1 V/A.

    The next stages are left out. Their gates draw no noise current of
    note from held nodes, but an inverter held at its threshold has an
    output of unbounded DC gain, and its gate leakage then returns absurd
    noise to the node.

    The operating point of every snapshot is written beside its noise,
    so that a solve that went astray is caught before its noise is used.
    """
    nets = ring_nets("dut")
    count = len(voltages["ckp"])
    lines = [*header_lines("DCO noise at bias points across the cycle", env, codes), "* ring held at a snapshot"]
    lines += ring_lines("dut", loads=False)
    lines += [f"Vhold_{node} {nets[node]} 0 dc {voltages[node][0]:.6f}" for node in RING_NODES]

    # Start the enable stage's inner nodes at their enabled levels. From
    # the default start the solve at some snapshots meets a singular matrix
    # at ENB and settles with ENB near -1e23 V.
    starts = " ".join(f"v(xdut.{node})={level * env['vdd']:.4f}" for node, level in ENABLE_START.items())
    lines += ["", f".nodeset {starts}"]
    lines += ["", "* node currents"]
    lines += [f"Hsense_{node} sense_{node} 0 Vhold_{node} 1" for node in RING_NODES]

    # .noise needs an input; this one drives nothing
    lines += ["", "Vnoise noise_in 0 dc 0 ac 1", "Rnoise noise_in 0 1k", "", ".options sparse itl1=500"]

    points, start, stop = NOISE_SWEEP
    control = [".control", "set filetype=ascii"]
    for index in range(count):
        control += [f"alter Vhold_{node} dc = {voltages[node][index]:.6f}" for node in RING_NODES]
        control += ["op", f"write operating_{index}.raw all", "destroy all"]
        for node in RING_NODES:
            control += [
                f"noise v(sense_{node}) Vnoise dec {points} {start:.3e} {stop:.3e} 1",
                "setplot noise1",
                f"write noise_{index}_{node}.raw all",
                "destroy all",
            ]
    control += ['echo "noise complete"', ".endc", ".end", ""]
    return "\n".join(lines + [""] + control)


# ---------------------------------------------------------------------------
# Noise results
# ---------------------------------------------------------------------------

def read_ascii_raw(path):
    """Vectors of the first plot of an ngspice ASCII raw file, as {name: real array}."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ngspice ASCII raw file") from None
    names = []
    for line in lines[names_at:names_at + count]:
        words = line.split()
        if len(words) < 2:
            raise NoiseError(f"{path}: unparsed variable line {line!r}")
        names.append(words[1])
    words = " ".join(lines[values_at:]).split()
    if len(words) != points * (count + 1):
        raise NoiseError(f"{path}: {len(words)} values, expected {points * (count + 1)}")
    try:
        table = np.array([float(word.split(",")[0]) for word in words]).reshape(points, count + 1)
    except ValueError:
        raise NoiseError(f"{path}: unparsed value in the data") from None
    if not np.all(np.isfinite(table[:, 1:])):
        raise NoiseError(f"{path}: non-finite value in the data")
    return {name: table[:, column + 1] for column, name in enumerate(names)}


# ---------------------------------------------------------------------------
# Kick deck
# ---------------------------------------------------------------------------

def kick_plan(period, phases=KICK_PHASES, spacing=KICK_SPACING, settle=SETTLE_TIME):
    """Node and start time of every kick, one kick every spacing cycles.

    Kick k goes to node k mod 6, at the phase (k div 6 + node / 6) / phases
    of its cycle, so that the kicks of the six nodes interleave in phase.
    """
    plan = []
    for k in range(phases * len(RING_NODES)):
        node = k % len(RING_NODES)
        phase = (k // len(RING_NODES) + node / len(RING_NODES)) / phases
        plan.append((RING_NODES[node], settle + (spacing * k + phase) * period))
    return plan


def kick_deck(env, codes, plan, period, charge=KICK_CHARGE, width=KICK_WIDTH):
    """Three copies of the ring from one start, two of them kicked by charge pulses of q and 2 q."""
    reference = ring_nets("ref")
    stop = plan[-1][1] + (KICK_SPACING + 1) * period
    saved = [f"v({reference[node]})" for node in RING_NODES]
    saved += [f"v({ring_nets('single')[node]})" for node in RING_NODES]
    saved.append(f"v({ring_nets('double')['ckp']})")
    vectors = " ".join(saved)

    lines = [*header_lines("DCO impulse sensitivity from charge kicks", env, codes)]
    lines += ["* reference ring", *ring_lines("ref"), start_condition("ref"), ""]
    for name, multiple in KICKED:
        nets = ring_nets(name)
        peak = 2.0 * multiple * charge / width
        lines += [f"* ring kicked by {multiple * charge * 1e15:.3g} fC triangles {width * 1e12:.3g} ps wide"]
        lines += [*ring_lines(name), start_condition(name)]
        for node in RING_NODES:
            points = ["0 0"]
            for target, start in plan:
                if target == node:
                    points += [f"{start:.6e} 0", f"{start + width / 2:.6e} {peak:.6e}", f"{start + width:.6e} 0"]
            lines.append(f"Ikick_{name}_{node} 0 {nets[node]} PWL(")
            lines += [f"+ {point}" for point in points]
            lines.append("+ )")
        lines.append("")
    lines += [
        ".options method=trap",
        f".save {vectors}",
        "",
        ".control",
        f"tran 0.1p {stop:.6e} 0 {MAX_STEP:.3e}",
        f"wrdata kicks.dat {vectors}",
        'echo "kicks complete"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), stop


# ---------------------------------------------------------------------------
# Kick analysis
# ---------------------------------------------------------------------------

def _increasing(values, what):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) < 2:
        raise NoiseError(f"{what} needs at least two values")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{what} holds a non-finite value")
    if np.any(np.diff(array) <= 0):
        raise NoiseError(f"{what} does not strictly increase")
    return array


def kick_shifts(reference_edges, kicked_edges, starts, width, period):
    """Time shift that each kick leaves on the kicked edge train, in seconds.

    Edges are paired by index. A kick's shift is the lag of the kicked
    train (kicked minus reference) at the last edge before the next kick
    less its lag at the last edge before this kick, so a positive shift
    is a delay. The later edge must fall at least a cycle after the kick.
    Returns the shifts and the lag before each kick.
    """
    reference = _increasing(reference_edges, "reference edges")
    kicked = _increasing(kicked_edges, "kicked edges")
    starts = _increasing(starts, "kick starts") if len(starts) > 1 else np.asarray(starts, dtype=float)
    if len(starts) == 0:
        raise NoiseError("no kicks")
    count = min(len(reference), len(kicked))
    lag = kicked[:count] - reference[:count]
    if np.any(np.abs(lag) > period / 4):
        raise NoiseError(f"kicked and reference edges part by {np.max(np.abs(lag)) * 1e12:.3g} ps, more than a quarter cycle")
    edges = kicked[:count]

    shifts, lags = [], []
    for index, start in enumerate(starts):
        limit = starts[index + 1] if index + 1 < len(starts) else np.inf
        before = np.flatnonzero(edges < start)
        after = np.flatnonzero(edges < limit)
        if len(before) == 0 or len(after) == 0:
            raise NoiseError(f"kick {index} at {start * 1e9:.4f} ns has no edge before it")
        first, last = before[-1], after[-1]
        if edges[last] < start + width + period:
            raise NoiseError(f"kick {index} at {start * 1e9:.4f} ns has no edge a cycle after it")
        shifts.append(lag[last] - lag[first])
        lags.append(lag[first])
    return np.array(shifts), np.array(lags)


def kick_phases(node_edges, starts, width, lags):
    """Phase of each kick's centre in its node's cycle, in cycles from the node's rising edge.

    node_edges are the node's rising edges in the reference ring, and the
    kicked ring runs lags behind it before each kick. The kicked ring's own
    edges are not used, because a kick near the threshold can add a crossing.
    """
    edges = _increasing(node_edges, "node edges")
    centres = np.asarray(starts, dtype=float) + width / 2 - np.asarray(lags, dtype=float)
    phases = []
    for centre in centres:
        index = np.searchsorted(edges, centre, side="right") - 1
        if index < 0 or index + 1 >= len(edges):
            raise NoiseError(f"kick at {centre * 1e9:.4f} ns is not inside a full cycle of its node")
        phases.append((centre - edges[index]) / (edges[index + 1] - edges[index]))
    return np.array(phases)


def node_capacitance(times, reference, kicked, starts, width, lags, charge, vdd):
    """Node capacitance from the voltage step of the kicks that land near a rail.

    The kicked ring lags the reference by the lag before each kick, so the
    reference is read that much earlier. Kicks where the node sits within
    RAIL_FRACTION of a rail over the pulse are used, where the step is
    almost all charge on the capacitance.
    """
    values = []
    for start, lag in zip(starts, lags):
        stop = start + width
        before = np.interp([start - lag, stop - lag], times, reference)
        after = np.interp([start, stop], times, kicked)
        low = max(before) < RAIL_FRACTION * vdd
        high = min(before) > (1 - RAIL_FRACTION) * vdd
        if not (low or high):
            continue
        step = (after[1] - after[0]) - (before[1] - before[0])
        if step * charge <= 0:
            raise NoiseError(f"kick at {start * 1e9:.4f} ns moved its node the wrong way")
        values.append(charge / step)
    if not values:
        raise NoiseError("no kick landed near a rail, so the node capacitance is unknown")
    return float(np.median(values))


# ---------------------------------------------------------------------------
# Impulse sensitivity function
# ---------------------------------------------------------------------------

def isf_samples(shifts, period, charge, node_charge):
    """ISF values from kick shifts: Gamma = -2 pi (shift / T) q_max / q."""
    return -2.0 * math.pi * np.asarray(shifts, dtype=float) / period * node_charge / charge


def fit_isf(phases, values, nodes, harmonics=HARMONICS):
    """One ISF shape shared by every node, with a DC term of each node's own.

    The model is Gamma_n(x) = a0 + d_n + sum of a_h cos(2 pi h x) + b_h
    sin(2 pi h x), x in cycles from the node's rising edge, with the d_n
    summing to zero. Returns the coefficients, each node's DC value and
    rms, and the rms residual.
    """
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    names = sorted(set(nodes))
    unknowns = 1 + 2 * harmonics + len(names) - 1
    if len(values) <= unknowns:
        raise NoiseError(f"{len(values)} kicks cannot fit {unknowns} ISF coefficients")
    columns = [np.ones_like(phases)]
    for h in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * h * phases), np.sin(2 * math.pi * h * phases)]

    # node offsets, the last node's being minus the sum of the others
    for name in names[:-1]:
        columns.append(np.array([1.0 if node == name else -1.0 if node == names[-1] else 0.0 for node in nodes]))
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = values - matrix @ solution

    mean = solution[0]
    cosines = solution[1:1 + 2 * harmonics:2]
    sines = solution[2:2 + 2 * harmonics:2]
    offsets = dict(zip(names[:-1], solution[1 + 2 * harmonics:]))
    offsets[names[-1]] = -sum(offsets.values())
    ripple = float(np.sum(cosines ** 2 + sines ** 2) / 2)
    return {
        "mean": float(mean),
        "cosines": cosines,
        "sines": sines,
        "offsets": offsets,
        "dc": {name: float(mean + offsets[name]) for name in names},
        "rms": {name: float(math.sqrt((mean + offsets[name]) ** 2 + ripple)) for name in names},
        "residual_rms": float(np.sqrt(np.mean(residual ** 2))),
    }


def isf_value(fit, node, phases):
    """The fitted ISF of a node at phases in cycles from its rising edge."""
    phases = np.asarray(phases, dtype=float)
    value = fit["mean"] + fit["offsets"][node] + np.zeros_like(phases)
    for h, (a, b) in enumerate(zip(fit["cosines"], fit["sines"]), start=1):
        value = value + a * np.cos(2 * math.pi * h * phases) + b * np.sin(2 * math.pi * h * phases)
    return value


# ---------------------------------------------------------------------------
# Device noise
# ---------------------------------------------------------------------------

def device_noise(vectors, white_at=WHITE_AT_HZ, flicker_at=FLICKER_AT_HZ):
    """White density (A^2/Hz) and flicker coefficient K (A^2, density K/f) of every device.

    vectors holds one .noise run's spectra in A/sqrt(Hz) through a 1 V/A
    sense: the frequency, onoise_spectrum and, for each device, its total
    onoise_DEVICE and its flicker onoise_DEVICE_1overf. The white part is
    the total less the flicker, read at white_at. The device totals must
    add up to the spectrum.
    """
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise NoiseError(f"noise results lack {name}")
    frequency = np.asarray(vectors["frequency"], dtype=float)
    picks = {}
    for what, target in (("white", white_at), ("flicker", flicker_at)):
        matches = np.flatnonzero(np.isclose(frequency, target, rtol=1e-6))
        if len(matches) != 1:
            raise NoiseError(f"noise results have no point at {target:.3g} Hz for the {what} noise")
        picks[what] = int(matches[0])

    devices = {}
    total = np.zeros_like(frequency)
    for name, values in vectors.items():
        flicker_name = name + "_1overf"
        if not name.startswith("onoise_") or flicker_name not in vectors:
            continue
        values = np.asarray(values, dtype=float)
        flicker = np.asarray(vectors[flicker_name], dtype=float)
        if np.any(values < 0) or np.any(flicker < 0):
            raise NoiseError(f"negative noise density in {name}")
        total = total + values ** 2
        white = values[picks["white"]] ** 2 - flicker[picks["white"]] ** 2
        coefficient = flicker[picks["flicker"]] ** 2 * flicker_at
        devices[name[len("onoise_"):]] = (max(white, 0.0), coefficient)
    if not devices:
        raise NoiseError("noise results name no device")
    spectrum = np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    if not np.allclose(total, spectrum, rtol=1e-3, atol=0):
        raise NoiseError("device noise does not add up to the output spectrum")
    return devices


# ---------------------------------------------------------------------------
# Phase noise
# ---------------------------------------------------------------------------

def noise_coefficients(sensitivity, white, flicker):
    """Thermal and flicker coefficients of L(f) = thermal / f^2 + flicker / f^3.

    sensitivity maps each node to its phase sensitivity Gamma / q_max in
    rad/C at each snapshot, equally spaced over one cycle. white and flicker
    map each node to a (sources, snapshots) array of single-sided white
    densities in A^2/Hz and flicker coefficients K in A^2 (density K/f) of
    the independent sources at that node. White noise enters through the
    mean of Gamma^2 times its density, flicker through the square of the
    mean of Gamma times its amplitude (Hajimiri and Lee, "A general theory
    of phase noise in electrical oscillators", IEEE JSSC 1998), and
    L = S_phi / 2.
    """
    thermal = 0.0
    flicker_sum = 0.0
    if not sensitivity:
        raise NoiseError("no node sensitivities")
    for node, values in sensitivity.items():
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
            raise NoiseError(f"sensitivity of node {node} must be finite values at two or more snapshots")
        for what, table in (("white", white), ("flicker", flicker)):
            if node not in table:
                raise NoiseError(f"no {what} noise for node {node}")
            array = np.asarray(table[node], dtype=float)
            if array.ndim != 2 or array.shape[1] != len(values):
                raise NoiseError(f"{what} noise of node {node} must be sources by {len(values)} snapshots")
            if not np.all(np.isfinite(array)) or np.any(array < 0):
                raise NoiseError(f"{what} noise of node {node} holds a negative or non-finite value")
        thermal += float(np.sum(np.mean(values ** 2 * np.asarray(white[node]), axis=1)))
        flicker_sum += float(np.sum(np.mean(values * np.sqrt(np.asarray(flicker[node])), axis=1) ** 2))
    scale = 1.0 / (8.0 * math.pi ** 2)
    return thermal * scale, flicker_sum * scale


def phase_noise_dbc_hz(result, offsets_hz):
    """Single-sideband phase noise L(f) in dBc/Hz at offsets in Hz."""
    try:
        thermal = float(result["thermal_coefficient_hz"])
        flicker = float(result["flicker_coefficient_hz2"])
    except (KeyError, TypeError, ValueError):
        raise NoiseError("result lacks thermal_coefficient_hz or flicker_coefficient_hz2") from None
    if not (math.isfinite(thermal) and math.isfinite(flicker)) or thermal <= 0 or flicker < 0:
        raise NoiseError("phase noise coefficients must be finite, the thermal one positive")
    offsets = np.asarray(offsets_hz, dtype=float)
    if not np.all(np.isfinite(offsets)) or np.any(offsets <= 0):
        raise NoiseError("offsets must be positive and finite")
    return 10.0 * np.log10(thermal / offsets ** 2 + flicker / offsets ** 3)


def frequency_noise_hz2_hz(result, offsets_hz):
    """Single-sided density of the DCO's frequency deviation in Hz^2/Hz, f^2 S_phi = 2 f^2 L(f)."""
    offsets = np.asarray(offsets_hz, dtype=float)
    return 2.0 * offsets ** 2 * 10.0 ** (phase_noise_dbc_hz(result, offsets) / 10.0)


def period_jitter(thermal, frequency):
    """rms period jitter in s of the 1/f^2 part, L(f) = thermal / f^2, at carrier frequency."""
    return math.sqrt(thermal / frequency ** 3)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def assembly(netlist):
    """dco.spice beside the leaf cells that the netlist includes."""
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.I)
        if match:
            path = (Path(netlist).parent / match[1]).parent / "dco.spice"
            if not path.is_file():
                raise NoiseError(f"no dco.spice beside the leaf cells in {path.parent}")
            return path
    raise NoiseError(f"{netlist} includes no leaf cell netlist")


def settings(env):
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not env.get(name)]
    if missing:
        raise NoiseError(f"environment lacks {', '.join(missing)}")
    for name in names[:2]:
        if not Path(env[name]).is_file():
            raise NoiseError(f"{name} names a missing file {env[name]}")
    try:
        vdd = float(env["SIGNOFF_VDD"])
    except ValueError:
        raise NoiseError(f"SIGNOFF_VDD is not a number: {env['SIGNOFF_VDD']!r}") from None
    return {**{name: str(env[name]) for name in names}, "vdd": vdd, "assembly": assembly(env["SIGNOFF_NETLIST"])}


def start_deck(folder, name, text, env):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = open(folder / f"{name}.log", "w")
    child = {**os.environ, **{key: str(value) for key, value in env.items() if key.startswith(("SIGNOFF_", "SPICE_"))}}
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=child, stdout=log,
                               stderr=subprocess.STDOUT)
    return process, log


def finish_deck(folder, name, started):
    process, log = started
    process.wait()
    log.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    check_log(text, name, process.returncode)
    return text


def check_log(text, name, returncode=0):
    """A deck's log must end its control block and show no failure line."""
    if returncode != 0:
        raise NoiseError(f"ngspice exited with {returncode} on {name}.sp")
    bad = simlog.problems(text)
    if bad:
        raise NoiseError(f"{name}.sp failed: {bad[0]}")
    if f"{name} complete" not in text:
        raise NoiseError(f"{name}.sp did not reach its end")


def run_deck(folder, name, text, env):
    return finish_deck(folder, name, start_deck(folder, name, text, env))


# ---------------------------------------------------------------------------
# Characterisation
# ---------------------------------------------------------------------------

def _snapshot_noise(folder, stem, nodes, count):
    """White and flicker of each node's sources, (sources, snapshots), from the raw files, which are then removed."""
    white, flicker = {}, {}
    for node in nodes:
        per_snapshot = []
        for index in range(count):
            path = folder / f"{stem}_{index}_{node}.raw"
            per_snapshot.append(device_noise(read_ascii_raw(path)))
            path.unlink()
        names = sorted(set().union(*per_snapshot))
        white[node] = np.array([[snapshot.get(name, (0.0, 0.0))[0] for snapshot in per_snapshot] for name in names])
        worst = int(np.argmax(white[node].sum(axis=0)))
        if white[node][:, worst].sum() > NODE_NOISE_LIMIT:
            raise NoiseError(f"node {node} shows {white[node][:, worst].sum():.3g} A^2/Hz of white noise at "
                             f"snapshot {worst}, more than any device can give")
        flicker[node] = np.array([[snapshot.get(name, (0.0, 0.0))[1] for snapshot in per_snapshot] for name in names])
    return white, flicker


def operating_point_check(folder, stem, count, vdd, margin=RAIL_MARGIN):
    """Fail unless every node of each snapshot's operating point lies within margin of the rails, then remove the files.

    Sense outputs carry currents, not voltages, and are skipped.
    """
    for index in range(count):
        path = folder / f"{stem}_{index}.raw"
        vectors = read_ascii_raw(path)
        nodes = {name: float(values[0]) for name, values in vectors.items()
                 if name.startswith("v(") and not name.startswith("v(sense_")}
        if not nodes:
            raise NoiseError(f"{path.name} holds no node voltage")
        name, value = max(nodes.items(), key=lambda item: max(-margin - item[1], item[1] - vdd - margin))
        if not -margin <= value <= vdd + margin:
            raise NoiseError(f"operating point of snapshot {index} puts {name} at {value:.4g} V, "
                             f"outside the rails by more than {margin:g} V")
        path.unlink()


def _kick_results(folder, plan, period, vdd, charge=KICK_CHARGE, width=KICK_WIDTH):
    names = [f"reference_{node}" for node in RING_NODES] + [f"single_{node}" for node in RING_NODES] + ["double_ckp"]
    waves = waveform.read_wrdata(folder / "kicks.dat", names)
    times = waves[names[0]][0]
    starts = np.array([start for _, start in plan])
    reference = rising_edges(*waves["reference_ckp"], vdd)
    single, lags = kick_shifts(reference, rising_edges(*waves["single_ckp"], vdd), starts, width, period)
    double, _ = kick_shifts(reference, rising_edges(*waves["double_ckp"], vdd), starts, width, period)

    # The linear part of the response to q, with the square term of the
    # kicks of q and 2 q cancelled.
    shifts = 2.0 * single - double / 2.0
    nonlinearity = float(np.sqrt(np.mean((double - 2.0 * single) ** 2) / np.mean((2.0 * single) ** 2)))

    phases = np.zeros(len(plan))
    capacitance = {}
    for node in RING_NODES:
        mine = np.array([target == node for target, _ in plan])
        phases[mine] = kick_phases(rising_edges(*waves[f"reference_{node}"], vdd), starts[mine], width, lags[mine])
        capacitance[node] = node_capacitance(times, waves[f"reference_{node}"][1], waves[f"single_{node}"][1],
                                             starts[mine], width, lags[mine], charge, vdd)
    nodes = [target for target, _ in plan]
    values = np.array([isf_samples(shift, period, charge, capacitance[node] * vdd)
                       for shift, node in zip(shifts, nodes)])
    return nodes, phases, values, shifts, capacitance, nonlinearity


def lock_codes(codes):
    """(coarse, medium, fine) from a sequence or a mapping with those keys; a fractional fine code is rounded."""
    if isinstance(codes, dict):
        try:
            codes = (codes["coarse"], codes["medium"], codes["fine"])
        except KeyError as missing:
            raise NoiseError(f"codes lack {missing}") from None
    codes = tuple(codes)
    if len(codes) != 3:
        raise NoiseError(f"expected coarse, medium and fine codes, not {codes!r}")
    coarse, medium, fine = codes
    try:
        fine = int(round(float(fine)))
    except (TypeError, ValueError):
        raise NoiseError(f"fine code is not a number: {fine!r}") from None
    dco.bank_levels(coarse, medium, fine)
    return int(coarse), int(medium), fine


def characterise(folder, env, codes):
    """DCO phase noise at the given coarse, medium and fine codes, estimated from kicks and .noise.

    Runs a pilot transient, the kick transient and the noise deck in
    folder with $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and returns plain
    numbers. Densities are single-sided, L(f) is in dBc/Hz at the DCO
    output, L(f) = thermal_coefficient_hz / f^2 + flicker_coefficient_hz2 / f^3.
    Every failure raises NoiseError.
    """
    try:
        return _characterise(folder, env, codes)
    except ValueError as error:
        raise NoiseError(str(error)) from error


def _characterise(folder, env, codes):
    start_cpu = cpu_seconds()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run = settings(env)
    codes = lock_codes(codes)
    vdd = run["vdd"]

    # pilot: period, node offsets and snapshots
    run_deck(folder, "pilot", pilot_deck(run, codes), env)
    pilot = waveform.read_wrdata(folder / "pilot.dat", RING_NODES)
    period, offsets, snapshot_phases, voltages = pilot_cycle(pilot, vdd)

    # kicks, then noise, one simulation at a time
    plan = kick_plan(period)
    text, _ = kick_deck(run, codes, plan, period)
    run_deck(folder, "kicks", text, env)
    run_deck(folder, "noise", noise_deck(run, codes, voltages), env)
    operating_point_check(folder, "operating", len(snapshot_phases), vdd)
    white, flicker = _snapshot_noise(folder, "noise", RING_NODES, len(snapshot_phases))
    nodes, phases, values, shifts, capacitance, nonlinearity = _kick_results(folder, plan, period, vdd)

    # ISF at every snapshot, as phase sensitivity in rad/C
    fit = fit_isf(phases, values, nodes)
    sensitivity = {}
    for node in RING_NODES:
        node_phases = (snapshot_phases - offsets[node]) % 1.0
        sensitivity[node] = isf_value(fit, node, node_phases) / (capacitance[node] * vdd)
    thermal, flicker_coefficient = noise_coefficients(sensitivity, white, flicker)

    frequency = 1.0 / period
    result = {
        "frequency_hz": frequency,
        "codes": list(codes),
        "thermal_coefficient_hz": thermal,
        "flicker_coefficient_hz2": flicker_coefficient,
        "flicker_corner_hz": flicker_coefficient / thermal,
        "period_jitter_fs": period_jitter(thermal, frequency) * 1e15,
        "isf_rms": float(np.sqrt(np.mean([fit["rms"][node] ** 2 for node in RING_NODES]))),
        "isf_dc": float(np.mean([fit["dc"][node] for node in RING_NODES])),
        "isf_residual_rms": fit["residual_rms"],
        "isf_fourier": {"mean": fit["mean"], "cosines": [float(x) for x in fit["cosines"]],
                        "sines": [float(x) for x in fit["sines"]]},
        "kicks": len(plan),
        "kick_charge_fc": KICK_CHARGE * 1e15,
        "kick_nonlinearity": nonlinearity,
        "snapshots": len(snapshot_phases),
        "nodes": {node: {"isf_rms": fit["rms"][node], "isf_dc": fit["dc"][node],
                         "capacitance_ff": capacitance[node] * 1e15, "offset_cycles": offsets[node]}
                  for node in RING_NODES},
        "isf_samples": [{"node": node, "phase_cycles": float(phase), "isf": float(value), "shift_fs": float(shift * 1e15)}
                        for node, phase, value, shift in zip(nodes, phases, values, shifts)],
        "basis": "estimate: ISF from charge kicks in a transient and cyclostationary device noise from .noise at "
                 "bias points; ngspice has no periodic noise analysis and its devices are silent in transient",
    }
    result["thermal_dbc_at_1mhz"] = 10.0 * math.log10(thermal / 1e12)
    result["dbc_at_1mhz"] = float(phase_noise_dbc_hz(result, [1e6])[0])
    result["table"] = [[offset, float(level)] for offset, level in
                       zip(TABLE_OFFSETS, phase_noise_dbc_hz(result, TABLE_OFFSETS))]
    result["cpu_s"] = cpu_seconds() - start_cpu
    return result


# ---------------------------------------------------------------------------
# Reference buffer
# ---------------------------------------------------------------------------

def buffer_nets(name):
    return {"ref_in": f"{name}_in", "ref_in_b": f"x{name}.ref_in_b", "ref": f"{name}_ref", "refb": f"{name}_refb"}


def buffer_lines(name, loads=True):
    """refbuf behind its own 100 ohm from the shared source, with the loads of the refbuf bench."""
    nets = buffer_nets(name)
    lines = [
        f"R{name}_source ref_source {nets['ref_in']} {{{BUFFER_SOURCE:g}*res_scale}}",
        f"X{name} {nets['ref_in']} {nets['ref']} {nets['refb']} VDD 0 refbuf",
    ]
    if not loads:
        return lines
    return lines + [
        f"N{name}_tdc_p1 {name}_tdc1 {nets['ref']} VDD VDD pmos_lvt l=20n nfin=4",
        f"N{name}_tdc_n1 {name}_tdc1 {nets['ref']} 0 0 nmos_lvt l=20n nfin=4",
        f"N{name}_tdc_p2 {name}_tdc2 {nets['ref']} VDD VDD pmos_lvt l=20n nfin=4",
        f"N{name}_tdc_n2 {name}_tdc2 {nets['ref']} 0 0 nmos_lvt l=20n nfin=4",
        f"X{name}_sync {nets['ref']} 0 {name}_enable {name}_enable_b {name}_wrap_enable {name}_wrap_enable_b "
        f"{name}_ref_sampled_b VDD 0 div_sync",
        f"N{name}_reset_p {name}_reset {nets['refb']} VDD VDD pmos_lvt l=20n nfin=2",
        f"N{name}_reset_n {name}_reset {nets['refb']} 0 0 nmos_lvt l=20n nfin=2",
        f"X{name}_clock 0 VDD {nets['refb']} {name}_clock INVx1_ASAP7_75t_R",
    ]


def buffer_plan():
    """Node and start time of every buffer kick, one a cycle from the second REF_IN edge."""
    plan = []
    for k, (node, offset) in enumerate((node, offset) for offset in BUFFER_OFFSETS for node in BUFFER_NODES):
        plan.append((node, BUFFER_DELAY + (k + 1) * BUFFER_PERIOD + offset))
    return plan


def buffer_kick_deck(env, plan, charge=BUFFER_CHARGE, width=KICK_WIDTH):
    """Three copies of refbuf on one source, two of them kicked by q and 2 q before their REF edges.

    The source runs at BUFFER_PERIOD rather than the reference period,
    since every node of the buffer settles within a quarter of it.
    """
    stop = plan[-1][1] + 3 * BUFFER_PERIOD
    saved = [f"v({buffer_nets('ref')[node]})" for node in ("ref_in", "ref_in_b", "ref", "refb")]
    saved += [f"v({buffer_nets(name)['ref']})" for name, _ in KICKED]
    lines = [
        "Reference buffer timing sensitivity from charge kicks",
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        "",
        "Vsupply VDD 0 {vdd}",
        "",
        f"* reference with {BUFFER_EDGE * 1e12:.3g} ps edges, behind {BUFFER_SOURCE:g} ohm in each copy",
        f"Vref ref_source 0 PULSE(0 {{vdd}} {BUFFER_DELAY:.4e} {BUFFER_EDGE:.4e} {BUFFER_EDGE:.4e} "
        f"{BUFFER_PERIOD / 2 - BUFFER_EDGE:.4e} {BUFFER_PERIOD:.4e})",
        "",
        "* reference copy",
        *buffer_lines("ref"),
        "",
    ]
    for name, multiple in KICKED:
        nets = buffer_nets(name)
        peak = 2.0 * multiple * charge / width
        lines += [f"* copy kicked by {multiple * charge * 1e18:.3g} aC triangles {width * 1e12:.3g} ps wide",
                  *buffer_lines(name)]
        for node in BUFFER_NODES:
            points = ["0 0"]
            for target, start in plan:
                if target == node:
                    points += [f"{start:.6e} 0", f"{start + width / 2:.6e} {peak:.6e}", f"{start + width:.6e} 0"]
            lines.append(f"Ikick_{name}_{node} 0 {nets[node]} PWL(")
            lines += [f"+ {point}" for point in points]
            lines.append("+ )")
        lines.append("")

    # The synchroniser's dynamic nodes float at DC, as in the refbuf bench.
    lines += [
        ".options method=trap rshunt=1e10",
        f".save {' '.join(saved)}",
        "",
        ".control",
        f"tran 0.1p {stop:.6e} 0 {MAX_STEP:.3e}",
        f"wrdata buffer_kicks.dat {' '.join(saved)}",
        'echo "buffer_kicks complete"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def buffer_shifts(reference_edges, kicked_edges, starts):
    """Delay that each kick gives the first kicked edge after it, in seconds.

    The buffer forgets a kick within a cycle, so the lag of the kicked
    copy at that edge is the kick's own. The copies must agree again at
    the last edge, after the kicks have stopped.
    """
    reference = _increasing(reference_edges, "reference edges")
    kicked = _increasing(kicked_edges, "kicked edges")
    if len(reference) != len(kicked):
        raise NoiseError(f"{len(reference)} reference edges but {len(kicked)} kicked edges")
    lag = kicked - reference
    starts = np.asarray(starts, dtype=float)
    if reference[-1] <= starts.max() + BUFFER_PERIOD:
        raise NoiseError("no edge follows the kicks a cycle after the last one")
    if abs(lag[-1]) > 1e-15:
        raise NoiseError(f"the copies still part by {lag[-1] * 1e15:.3g} fs after the kicks")
    shifts = []
    for start in starts:
        after = np.flatnonzero(reference > start)
        if len(after) == 0:
            raise NoiseError(f"buffer kick at {start * 1e9:.4f} ns has no edge after it")
        shifts.append(lag[after[0]])
    return np.array(shifts)


def buffer_noise_deck(env, voltages):
    """refbuf with REF_IN, its inner node, REF and REFB held, stepped through the snapshots of a REF edge."""
    nets = buffer_nets("dut")
    held = ("ref_in", "ref_in_b", "ref", "refb")
    count = len(voltages["ref"])
    lines = [
        "Reference buffer noise at bias points across its REF edge",
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        "",
        "Vsupply VDD 0 {vdd}",
        f"Xdut {nets['ref_in']} {nets['ref']} {nets['refb']} VDD 0 refbuf",
        *[f"Vhold_{node} {nets[node]} 0 dc {voltages[node][0]:.6f}" for node in held],
        *[f"Hsense_{node} sense_{node} 0 Vhold_{node} 1" for node in BUFFER_NODES],
        "",
        "* .noise needs an input; this one drives nothing",
        "Vnoise noise_in 0 dc 0 ac 1",
        "Rnoise noise_in 0 1k",
        "",
        ".options sparse itl1=500",
        "",
        ".control",
        "set filetype=ascii",
    ]
    points, start, stop = NOISE_SWEEP
    for index in range(count):
        lines += [f"alter Vhold_{node} dc = {voltages[node][index]:.6f}" for node in held]
        lines += ["op", f"write buffer_operating_{index}.raw all", "destroy all"]
        for node in BUFFER_NODES:
            lines += [
                f"noise v(sense_{node}) Vnoise dec {points} {start:.3e} {stop:.3e} 1",
                "setplot noise1",
                f"write buffer_noise_{index}_{node}.raw all",
                "destroy all",
            ]
    lines += ['echo "buffer_noise complete"', ".endc", ".end", ""]
    return "\n".join(lines)


def buffer_jitter_variance(times, sensitivity, white, flicker, band=JITTER_BAND, reference_hz=REFERENCE_HZ):
    """White and flicker variance in s^2 of one edge, from sensitivities in s/C on a time grid.

    sensitivity maps each node to its delay per injected charge at each
    time of times. white and flicker map each node to (sources, times)
    arrays in A^2/Hz and A^2 (density K/f), single-sided. White noise gives
    the integral of h^2 S / 2 over the edge, folded into the first Nyquist
    zone of the reference and cut to the band. Flicker gives a slow delay
    of amplitude (integral of h sqrt(K))^2 a unit of ln f, over the band.
    """
    times = _increasing(times, "snapshot times")
    white_variance = 0.0
    flicker_variance = 0.0
    for node, values in sensitivity.items():
        values = np.asarray(values, dtype=float)
        if values.shape != times.shape:
            raise NoiseError(f"sensitivity of node {node} must have one value a snapshot")
        for what, table in (("white", white), ("flicker", flicker)):
            array = np.asarray(table.get(node, np.empty((0, 0))), dtype=float)
            if array.ndim != 2 or array.shape[1] != len(times) or np.any(array < 0):
                raise NoiseError(f"{what} noise of node {node} must be non-negative, sources by {len(times)} times")
        white_variance += float(np.sum(np.trapezoid(values ** 2 * np.asarray(white[node]) / 2, times, axis=1)))
        amplitude = np.trapezoid(values * np.sqrt(np.asarray(flicker[node])), times, axis=1)
        flicker_variance += float(np.sum(amplitude ** 2))
    low, high = band
    white_variance *= min((high - low) / (reference_hz / 2), 1.0)
    return white_variance, flicker_variance * math.log(high / low)


def reference_buffer_jitter(folder, env):
    """Additive jitter of REF's rising edge through refbuf, in fs, estimated from kicks and .noise.

    Every failure raises NoiseError.
    """
    try:
        return _reference_buffer_jitter(folder, env)
    except ValueError as error:
        raise NoiseError(str(error)) from error


def _reference_buffer_jitter(folder, env):
    start_cpu = cpu_seconds()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run = settings(env)
    vdd = run["vdd"]

    plan = buffer_plan()
    run_deck(folder, "buffer_kicks", buffer_kick_deck(run, plan), env)
    held = ("ref_in", "ref_in_b", "ref", "refb")
    names = [f"reference_{node}" for node in held] + [f"{name}_ref" for name, _ in KICKED]
    waves = waveform.read_wrdata(folder / "buffer_kicks.dat", names)
    reference = rising_edges(*waves["reference_ref"], vdd)
    starts = np.array([start for _, start in plan])
    single = buffer_shifts(reference, rising_edges(*waves["single_ref"], vdd), starts)
    double = buffer_shifts(reference, rising_edges(*waves["double_ref"], vdd), starts)
    delay_per_charge = (2.0 * single - double / 2.0) / BUFFER_CHARGE

    # kick times and snapshots from the REF_IN edge of their cycle
    inputs = waveform.crossings(*waves["reference_ref_in"], 0.5 * vdd, "rise")
    edge_starts = inputs - BUFFER_EDGE / 2
    kick_offsets = np.array([start + KICK_WIDTH / 2 - edge_starts[np.argmin(np.abs(edge_starts - start))]
                             for start in starts])
    first, last, step = BUFFER_WINDOW
    grid = np.arange(first, last + step / 2, step)
    snapshot = edge_starts[-2] + grid
    times = waves["reference_ref"][0]
    voltages = {node: np.interp(snapshot, times, waves[f"reference_{node}"][1]) for node in held}

    run_deck(folder, "buffer_noise", buffer_noise_deck(run, voltages), env)
    operating_point_check(folder, "buffer_operating", len(grid), vdd)
    white, flicker = _snapshot_noise(folder, "buffer_noise", BUFFER_NODES, len(grid))
    sensitivity = {}
    for node in BUFFER_NODES:
        mine = np.array([target == node for target, _ in plan])
        order = np.argsort(kick_offsets[mine])
        sensitivity[node] = np.interp(grid, kick_offsets[mine][order], delay_per_charge[mine][order], left=0.0, right=0.0)
    white_variance, flicker_variance = buffer_jitter_variance(grid, sensitivity, white, flicker)
    return {
        "refbuf_white_jitter_fs": math.sqrt(white_variance) * 1e15,
        "refbuf_flicker_jitter_fs": math.sqrt(flicker_variance) * 1e15,
        "refbuf_jitter_fs": math.sqrt(white_variance + flicker_variance) * 1e15,
        "refbuf_kicks": len(plan),
        "refbuf_snapshots": len(grid),
        "refbuf_samples": [{"node": node, "offset_ps": float(offset * 1e12), "delay_per_charge_s_per_c": float(value)}
                           for (node, _), offset, value in zip(plan, kick_offsets, delay_per_charge)],
        "cpu_s": cpu_seconds() - start_cpu,
    }
