# ---------------------------------------------------------------------------
# cases.py   cocotb cases of the logic closed around the model
# ---------------------------------------------------------------------------
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from blare import logic
from blare.logic import ONE, word_for
from closed_loop import DIVIDER_TOP, MEDIUM_HIGH, MEDIUM_LOW, T_REFERENCE, Fit, Plant

ROOT    = Path(__file__).resolve().parents[2]
PLANTS  = Path(os.environ.get("BLARE_PLANTS") or ROOT / "tests" / "cases")
CORNERS = ("typical", "slow", "fast")
RATIOS  = (14, 16, 18)

LOOP_GAIN      = 0.07
START_LIMIT    = 4000
LOCKED_TAIL    = 300
TAIL_ERROR_LSB = 8
G_TOLERANCE    = 0.1
R_TOLERANCE    = 0.1
TRIM_LIMIT     = 3000
TRACK_SPACING  = logic.TRACK_ABOVE * logic.TRACK_WINDOW
LOSS_LIMIT     = 16
TRIM_EDGES     = 12000
ZERO_LOW       = 0.75
ZERO_HIGH      = 1.25

# A failing search ends within the start synchroniser, the enable step,
# every coarse trial, both medium searches, the check and its decision edge.
SEARCH_LIMIT = (2 + logic.ENABLE_CYCLES + 32 * (logic.COARSE_LAST + 1) + 2 * 6 * (logic.WINDOW_LAST + 1)
                + logic.WINDOW_LAST + 1 + 1)

NORMAL_ORDER = [logic.IDLE, logic.ENABLE, logic.COARSE, logic.MEDIUM, logic.CHECK, logic.RESTART, logic.CLOSE,
                logic.MEASURE_G, logic.CLOSE, logic.MEASURE_R, logic.GAINS, logic.ACQUIRE, logic.LOCKED]
COUNTS = {logic.VALID: "count_valid", logic.SATURATED: "count_saturated", logic.NONE: "count_none",
          logic.CORRUPT: "count_corrupt"}
PORTS = ["enable", "coarse_code", "medium_code", "fine_code", "select", "divider_reset_n", "code", "capture_class",
         "rail", "lock", "loss_of_lock", "state", "failure", "g_measured", "r_measured", "kp_used", "ki_used",
         "offset_used", "trimmed", "fine_thermometer", "trim_level", "trim_units", "trim_thermometer", *COUNTS.values()]


def fit_of(corner):
    return Fit.load(PLANTS / f"logic_plant_{corner}.json")


# ---------------------------------------------------------------------------
# RTL and its copy, edge by edge
# ---------------------------------------------------------------------------
class Bench:
    """Drives blare_logic and blare.logic together and compares every output on every edge."""

    def __init__(self, dut, **registers):
        self.dut = dut
        self.model = logic.Logic(**registers)
        self.edges = 0
        self.ports = {name: getattr(dut, name) for name in PORTS}

    async def write(self, **registers):
        for name, value in registers.items():
            setattr(self.model.registers, name, value)
        dut = self.dut
        for address, value in self.model.registers.writes():
            dut.register_address.value = address
            dut.register_write_data.value = value
            dut.register_write.value = 1
            await Timer(10, unit="ps")
            dut.register_clock.value = 1
            await Timer(10, unit="ps")
            dut.register_clock.value = 0
        dut.register_write.value = 0
        await Timer(10, unit="ps")

    async def reset(self):
        dut = self.dut
        for name in ("ckr", "register_clock", "register_write", "register_address", "register_write_data", "phase",
                     "wrap", "sign", "samples", "laps", "done"):
            getattr(dut, name).value = 0

        # Verilator starts every signal at 0, so the resets rise first to give
        # the asynchronous reset a falling edge.
        dut.reset_n.value = 1
        dut.register_reset_n.value = 1
        await Timer(1, unit="ns")
        dut.reset_n.value = 0
        dut.register_reset_n.value = 0
        await Timer(1, unit="ns")
        dut.register_reset_n.value = 1
        await self.write()
        await Timer(1, unit="ns")
        dut.reset_n.value = 1
        await Timer(1, unit="ns")
        self.model.reset()
        return self.check("reset")

    async def read(self, name):
        self.dut.register_address.value = logic.ADDRESSES[name]
        await Timer(10, unit="ps")
        value = int(self.dut.register_read_data.value)
        assert value == self.model.read(logic.ADDRESSES[name]), f"{name}: RTL {value}, copy {self.model.read(logic.ADDRESSES[name])}"
        return value

    async def edge(self, word, phase, wrap):
        dut = self.dut
        dut.sign.value, dut.samples.value, dut.laps.value, dut.done.value = word
        dut.phase.value = phase
        dut.wrap.value = wrap
        await Timer(1, unit="ns")
        dut.ckr.value = 1
        await Timer(2, unit="ns")
        dut.ckr.value = 0
        await Timer(1, unit="ns")
        self.model.edge(*word, phase=phase, wrap=wrap)
        self.edges += 1
        return self.check(f"edge {self.edges}")

    def outputs(self):
        values = {}
        for name, port in self.ports.items():
            value = port.value
            assert value.is_resolvable, f"{name} is {value}"
            values[name] = value.to_signed() if name == "code" else int(value)
        assert values["fine_thermometer"] == (1 << values["fine_code"]) - 1, "fine thermometer"
        assert values["trim_thermometer"] == (1 << values["trim_units"]) - 1, "trim thermometer"
        del values["fine_thermometer"], values["trim_thermometer"]
        return values

    def expected(self):
        model = self.model
        return {
            "enable": int(model.enable), "coarse_code": model.coarse, "medium_code": model.medium,
            "fine_code": model.fine, "select": model.select, "divider_reset_n": int(model.divider_reset_n),
            "code": model.code, "capture_class": model.capture_class, "rail": int(model.rail),
            "lock": int(model.lock), "loss_of_lock": int(model.loss_of_lock), "state": model.state,
            "failure": model.failure, "g_measured": model.g_measured, "r_measured": model.r_measured,
            "kp_used": model.kp, "ki_used": model.ki, "offset_used": model.offset, "trimmed": int(model.trimmed),
            "trim_level": model.trim_level, "trim_units": model.trim_units,
            **{port: model.counts[kind] for kind, port in COUNTS.items()},
        }

    def check(self, context):
        got = self.outputs()
        expected = self.expected()
        different = {name: (got[name], expected[name]) for name in got if got[name] != expected[name]}
        assert not different, f"after {context}, RTL against copy: {different}"
        return got


# ---------------------------------------------------------------------------
# Closed loop
# ---------------------------------------------------------------------------
async def close(bench, plant, edges, until=None, replace=None):
    """The plant closed around the RTL, one reference cycle an edge.

    replace(k, word) may return another TDC word for cycle k. Each record
    holds the outputs after the edge, the cycle's frequency and its error.
    """
    seen = []
    for k in range(edges):
        now = bench.check("cycle") if not seen else seen[-1]
        word, phase, wrap, frequency, error = plant.cycle(now["enable"], now["coarse_code"], now["medium_code"],
                                                          now["fine_code"], now["divider_reset_n"], now["trim_units"])
        if replace:
            word = replace(k, word)
        state = await bench.edge(word, phase, wrap)
        seen.append({**state, "frequency": frequency, "error": error, "word": word})
        if until and until(state):
            break
    return seen


def states(seen):
    order = []
    for record in seen:
        if not order or order[-1] != record["state"]:
            order.append(record["state"])
    return order


def names(order):
    return [logic.STATES[state] for state in order]


def ended(state):
    return state["state"] in (logic.LOCKED, logic.FAILED)


def sequencer_registers(ratio):
    """Every register at its reset value but the mode, the start and N."""
    return {"mode": logic.MODE_SEQUENCER, "start": 1, "divider_select": ratio - 14}


def preset_registers(fit, ratio, coarse, medium, fine_start, r, **values):
    """The loop closed from presets with Kp g = 0.07 and Ki = Kp^2 g / 6 at the plant's own g."""
    g = fit.phase_gain(ratio, coarse, medium)
    kp = LOOP_GAIN / g
    return {"mode": logic.MODE_CLOSED, "start": 1, "dco_enable": 1, "divider_release": 1,
            "divider_select": ratio - 14, "coarse": coarse, "medium": medium, "fine_start": int(fine_start * ONE),
            "kp": round(kp * ONE), "ki": max(1, round(kp * kp * g / 6 * ONE)), "medium_step": round(r * ONE),
            "offset": fit.register, **values}


async def cold_start(dut, fit, ratio, plant=None):
    bench = Bench(dut, **sequencer_registers(ratio))
    await bench.reset()
    plant = plant or Plant(fit, ratio)
    seen = await close(bench, plant, START_LIMIT, until=ended)
    state = seen[-1]
    assert (state["state"], state["failure"]) == (logic.LOCKED, 0), \
        f"ended in {logic.STATES[state['state']]}, failure {logic.FAILURES[state['failure']]}, states {names(states(seen))}"
    return bench, plant, seen


def tail_figures(seen, fit):
    errors = [abs(record["error"]) for record in seen if record["error"] is not None]
    return {"largest_code": max(abs(record["code"]) for record in seen),
            "largest_error_lsb": max(errors) / fit.step if errors else float("inf"),
            "classes": {logic.KINDS[record["capture_class"]] for record in seen},
            "lock_lost": any(record["loss_of_lock"] or not record["lock"] for record in seen)}


# ---------------------------------------------------------------------------
# Cold start and lock
# ---------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(corner=CORNERS, ratio=RATIOS)
async def cold_start_locks(dut, corner, ratio):
    # Every check runs and the case fails with all that missed, so that a
    # known miss of one check still leaves the others judged.
    fit = fit_of(corner)
    bench, plant, seen = await cold_start(dut, fit, ratio)
    locked_after = len(seen)
    problems = []
    if states(seen) != NORMAL_ORDER:
        problems.append(f"states {' '.join(names(states(seen)))}")

    # no search trial above the divider's limit, medium within 32 of mid
    search = [record for record in seen if record["state"] in (logic.COARSE, logic.MEDIUM, logic.CHECK)]
    fastest = max(record["frequency"] for record in search)
    if not fastest < DIVIDER_TOP:
        problems.append(f"search trial at {fastest / 1e9:.3f} GHz")
    if not all(MEDIUM_LOW <= record["medium_code"] <= MEDIUM_HIGH for record in search):
        problems.append("medium search beyond 96 to 160")

    # g against the plant at the locked codes
    state = seen[-1]
    coarse, medium = state["coarse_code"], state["medium_code"]
    g = fit.phase_gain(ratio, coarse, medium, state["fine_code"])
    measured_g = state["g_measured"] / 256
    if not abs(measured_g / g - 1) <= G_TOLERANCE:
        problems.append(f"g {measured_g:.4f} against the plant's {g:.4f}")

    # r against the medium step that the measurement took
    stepped = {record["medium_code"] for record in seen if record["state"] == logic.MEASURE_R} - {medium}
    measured_r = state["r_measured"] / ONE
    r = fit.medium_ratio(ratio, coarse, min(medium, *stepped)) if len(stepped) == 1 else math.nan
    if len(stepped) != 1:
        problems.append(f"medium codes {sorted(stepped)} in the r measurement at {medium}")
    elif not abs(measured_r / r - 1) < R_TOLERANCE:
        problems.append(f"r {measured_r:.3f} against the plant's {r:.3f}")

    # held in lock, every capture valid, no slip
    tail = await close(bench, plant, LOCKED_TAIL)
    figures = tail_figures(tail, fit)
    if figures["lock_lost"]:
        problems.append("lock dropped in the locked tail")
    if figures["classes"] != {logic.VALID}:
        problems.append(f"tail classes {sorted(figures['classes'])}")
    if not figures["largest_error_lsb"] < TAIL_ERROR_LSB:
        problems.append(f"tail error {figures['largest_error_lsb']:.2f} LSB")
    await bench.read("status")
    dut._log.info(f"{corner} N = {ratio}: locked after {locked_after} edges ({locked_after * T_REFERENCE * 1e6:.2f} us) "
                  f"at coarse {coarse} medium {medium}, g {measured_g:.4f} (plant {g:.4f}), "
                  f"r {measured_r:.2f} (plant {r:.2f}), largest tail error {figures['largest_error_lsb']:.2f} LSB")
    assert not problems, "; ".join(problems)


# ---------------------------------------------------------------------------
# Band search that cannot succeed
# ---------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(direction=["slow", "fast", "beyond_top"])
async def band_search_fails(dut, direction):
    # The DCO is scaled so that its fastest search codes run 10 % below the
    # target, or its slowest 10 % above the target or above the divider's
    # top frequency, where every trial is miscounted.
    fit = fit_of("typical")
    ratio = 16
    bench = Bench(dut, **sequencer_registers(ratio))
    await bench.reset()
    plant = Plant(fit, ratio)
    target = ratio / T_REFERENCE
    slowest = fit.frequency(ratio, 0, MEDIUM_LOW, 32)
    if direction == "slow":
        plant.scale, failure = 0.9 * target / fit.frequency(ratio, 31, MEDIUM_HIGH, 32), logic.TOO_SLOW
    elif direction == "fast":
        plant.scale, failure = 1.1 * target / slowest, logic.TOO_FAST
    else:
        plant.scale, failure = 1.1 * DIVIDER_TOP / slowest, logic.TOO_FAST
    seen = await close(bench, plant, SEARCH_LIMIT, until=lambda state: state["state"] == logic.FAILED)
    state = seen[-1]
    assert (state["state"], state["failure"]) == (logic.FAILED, failure), \
        f"after {len(seen)} edges: {logic.STATES[state['state']]}, failure {logic.FAILURES[state['failure']]}"
    assert states(seen)[-2] == logic.CHECK, names(states(seen))
    status = await bench.read("status")
    assert (status & 15, (status >> 4) & 7, (status >> 8) & 1) == (logic.FAILED, failure, 0), hex(status)

    # it stays failed with the DCO running, and a stop returns it to idle
    held = await close(bench, plant, 64)
    assert {(record["state"], record["failure"], record["enable"]) for record in held} == {(logic.FAILED, failure, 1)}
    await bench.write(start=0)
    state = (await close(bench, plant, 3))[-1]
    assert (state["state"], state["failure"], state["enable"]) == (logic.IDLE, 0, 0)
    trials = [record["frequency"] for record in seen if record["state"] in (logic.COARSE, logic.MEDIUM, logic.CHECK)]
    fastest = max(trials)
    if direction == "beyond_top":
        assert min(trials) > DIVIDER_TOP, f"a trial at {min(trials) / 1e9:.2f} GHz is counted right"
    dut._log.info(f"DCO at {plant.scale:.3f} times: failure {logic.FAILURES[failure]} after {len(seen)} edges, "
                  f"trials from {min(trials) / 1e9:.2f} to {fastest / 1e9:.2f} GHz against the divider's top of "
                  f"{DIVIDER_TOP / 1e9:.1f} GHz")


# ---------------------------------------------------------------------------
# Loss of lock and recovery
# ---------------------------------------------------------------------------
@cocotb.test()
async def loss_of_lock_and_recovery(dut):
    # A frequency step of 1.5 times the fine bank's span, as the bring-up
    # code would see it, recovered by a new start of the sequencer.
    fit = fit_of("typical")
    bench, plant, seen = await cold_start(dut, fit, 16)
    await close(bench, plant, 100)
    state = seen[-1]
    coarse, medium = state["coarse_code"], state["medium_code"]
    span = fit.frequency(16, coarse, medium, 64) - fit.frequency(16, coarse, medium, 0)
    plant.scale = 1 + 1.5 * span / fit.frequency(16, coarse, medium, 32)

    stepped = await close(bench, plant, LOSS_LIMIT, until=lambda state: state["loss_of_lock"])
    assert stepped[-1]["loss_of_lock"] and not stepped[-1]["lock"], f"no loss of lock within {LOSS_LIMIT} edges"
    status = await bench.read("status")
    assert (status >> 8) & 3 == 0b10, hex(status)

    # a stop and a start clear the flag and the sequencer locks again
    await close(bench, plant, 50)
    await bench.write(start=0)
    state = (await close(bench, plant, 4))[-1]
    assert (state["state"], state["loss_of_lock"], state["lock"]) == (logic.IDLE, 0, 0)
    await bench.write(start=1)
    again = await close(bench, plant, START_LIMIT, until=ended)
    assert (again[-1]["state"], again[-1]["failure"], again[-1]["loss_of_lock"]) == (logic.LOCKED, 0, 0), \
        names(states(again))
    tail = await close(bench, plant, LOCKED_TAIL)
    figures = tail_figures(tail, fit)
    assert not figures["lock_lost"] and figures["classes"] == {logic.VALID}, figures
    dut._log.info(f"step of {(plant.scale - 1) * 100:.2f} %: lost after {len(stepped)} edges, locked again "
                  f"{len(again)} edges after the new start at medium {again[-1]['medium_code']} against {medium}")


# ---------------------------------------------------------------------------
# Medium carry with r wrong by 10 %
# ---------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(error=[-0.1, 0.1])
async def carry_with_wrong_r(dut, error):
    # The loop locks from presets at fine 52, then a step of 6 fine codes
    # downwards moves its integrator past 56, so the medium code carries
    # up once and the fine code jumps by the preset r.
    fit = fit_of("typical")
    ratio = 16
    coarse, medium = fit.calibrated(ratio)
    r = fit.medium_ratio(ratio, coarse, medium)
    preset = r * (1 + error)
    bench = Bench(dut, **preset_registers(fit, ratio, coarse, medium, 52, preset))
    await bench.reset()
    plant = Plant(fit, ratio)
    plant.scale = ratio / T_REFERENCE / fit.frequency(ratio, coarse, medium, 52)
    settled = await close(bench, plant, 400)
    assert settled[-1]["lock"] and settled[-1]["medium_code"] == medium, "no lock from the presets"
    assert settled[-1]["r_measured"] == round(preset * ONE)

    gain = fit.frequency(ratio, coarse, medium, 33) - fit.frequency(ratio, coarse, medium, 32)
    plant.scale *= 1 - 6 * gain / fit.frequency(ratio, coarse, medium, 52)
    carried = await close(bench, plant, 600)
    mediums = [record["medium_code"] for record in carried]
    assert mediums[-1] == medium + 1 and sum(a != b for a, b in zip(mediums, mediums[1:])) == 1, \
        f"medium codes {sorted(set(mediums))}"
    assert not any(record["loss_of_lock"] for record in carried), "loss of lock at the carry"
    assert carried[-1]["lock"], "no lock after the carry"
    largest = max(abs(record["code"]) for record in carried)
    assert largest <= logic.LOSS_BOUND, largest

    # r moves from the preset towards the plant's step, by the bound at most
    tracked = carried[-1]["r_measured"] / ONE
    assert abs(tracked - r) < abs(preset - r) and abs(tracked - preset) <= 1.0 + 1 / ONE, \
        f"r from {preset:.3f} to {tracked:.3f}, plant {r:.3f}"
    dut._log.info(f"r {preset:.3f} against {r:.3f}: {tracked:.3f} after the carry, largest code {largest}")


# ---------------------------------------------------------------------------
# Offset trim in lock
# ---------------------------------------------------------------------------
@cocotb.test()
async def offset_trim_in_lock(dut):
    # The register is written two codes below the smallest raw code that
    # the fitted TDC gives in lock. The trim must climb one code after every
    # four windows whose minimum lies above it, stop at that smallest code,
    # and keep it through a single runt code below it.
    fit = fit_of("typical")
    ratio = 16
    coarse, medium = fit.calibrated(ratio)
    written = fit.register - 2
    bench = Bench(dut, **preset_registers(fit, ratio, coarse, medium, 32, fit.medium_ratio(ratio, coarse, medium),
                                          offset=written, trim_enable=1))
    await bench.reset()
    plant = Plant(fit, ratio)
    plant.scale = ratio / T_REFERENCE / fit.frequency(ratio, coarse, medium, 32)
    seen = await close(bench, plant, TRIM_LIMIT)

    # lock once, then held; each step up one code and four windows apart
    locked = next((k for k, record in enumerate(seen) if record["lock"]), None)
    assert locked is not None, f"no lock within {TRIM_LIMIT} edges"
    assert all(record["lock"] and not record["loss_of_lock"] for record in seen[locked:]), "lock dropped"
    steps = [k for k in range(1, len(seen)) if seen[k]["offset_used"] != seen[k - 1]["offset_used"]]
    offsets = [written] + [seen[k]["offset_used"] for k in steps]
    assert offsets == list(range(written, written + len(steps) + 1)), f"offsets {offsets}"
    starts = [locked] + steps
    assert all(b - a >= TRACK_SPACING for a, b in zip(starts, starts[1:])), f"steps at edges {steps}"

    # the last value is the smallest raw code of every locked capture
    raws = [logic.converted_raw(*record["word"][1:]) for record in seen[locked + 2:]]
    smallest = min(raw for raw in raws if raw is not None)
    trimmed = seen[-1]["offset_used"]
    assert trimmed == smallest, f"offset {trimmed} against the smallest locked raw code {smallest}"
    assert await bench.read("offset_used") == smallest and await bench.read("offset") == written

    # one code below is corrupt, the code itself reads zero
    below = (1, *word_for(smallest - 1), 1)
    at = (1, *word_for(smallest), 1)
    injected = {0: below, 1: at}
    probe = await close(bench, plant, 3, replace=lambda k, word: injected.get(k, word))
    assert probe[1]["capture_class"] == logic.KINDS.index(logic.CORRUPT), probe[1]
    assert probe[1]["count_corrupt"] == probe[0]["count_corrupt"] + 1
    assert (probe[2]["capture_class"], probe[2]["code"]) == (logic.KINDS.index(logic.VALID), 0), probe[2]

    # and the runt moves nothing over the next windows
    tail = await close(bench, plant, TRACK_SPACING)
    assert all(record["lock"] and not record["loss_of_lock"] for record in tail), "lock lost after the trim"
    assert {record["offset_used"] for record in tail} == {smallest}, "the trim moved after one runt code"
    dut._log.info(f"offset written {written}, trimmed to {smallest} at edges {steps}, lock from edge {locked}")


# ---------------------------------------------------------------------------
# Fractional trim of code 0
# ---------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def trim_centres_code_zero(dut, corner):
    # From the cold start the crossings of code 0 must bring its width,
    # found from the plant over the level's dither, within 0.75 to 1.25 LSB,
    # with lock held and no capture beyond the loss bound.
    fit = fit_of(corner)
    bench, plant, seen = await cold_start(dut, fit, 16)
    before = plant.zero_width(seen[-1]["trim_level"], seen[-1]["offset_used"])
    tail = await close(bench, plant, TRIM_EDGES, until=lambda state: bench.model.level_trim.settled)
    state = tail[-1]
    width = plant.zero_width(state["trim_level"], state["offset_used"])
    figures = tail_figures(tail, fit)
    dut._log.info(f"{corner}: code 0 {before:.3f} LSB at lock, {width:.3f} LSB after {len(tail)} edges at level "
                  f"{state['trim_level']} and offset {state['offset_used']}, largest error "
                  f"{figures['largest_error_lsb']:.2f} LSB")
    assert bench.model.level_trim.settled, f"the level did not settle within {TRIM_EDGES} edges"
    assert ZERO_LOW <= width <= ZERO_HIGH, f"code 0 {width:.3f} LSB wide"
    assert not figures["lock_lost"] and figures["largest_error_lsb"] < TAIL_ERROR_LSB, figures
