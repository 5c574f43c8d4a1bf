# ---------------------------------------------------------------------------
# bench_trim.py   cocotb cases of the fractional offset trim
# ---------------------------------------------------------------------------
import cocotb

from bench_logic import Bench
from bench_sequencer import run
from blare import logic
from plant import IDLE, Plant

# Loop from the presets around the test plant, Kp g = 0.07 at g = 0.256
CLOSED = {"mode": logic.MODE_CLOSED, "start": 1, "dco_enable": 1, "divider_release": 1, "offset": 5,
          "kp": 17920, "ki": 210, "lock_cycles": 16}
CROSSING_LIMIT = 1500


async def first_crossing(bench, plant):
    """Runs the loop until its first crossing of code 0 ends; the level before and after and the offsets."""
    model = bench.model
    before, offsets = model.trim_level, []
    for _ in range(CROSSING_LIMIT):
        await run(bench, plant, 1)
        offsets.append(model.offset)
        if model.level_trim.crossed and not model.level_trim.active:
            return before, model.trim_level, offsets
    raise AssertionError(f"no crossing ended within {CROSSING_LIMIT} edges")


@cocotb.test()
async def dither_mean_follows_the_level(dut):
    # With the crossings off the level is the register's. Over 16 edges a
    # first-order dither gives the fraction exactly.
    bench = Bench(dut, **CLOSED, crossing_enable=0)
    await bench.reset()
    await bench.edges([IDLE] * 4)
    for level in (53, 0, 96, 1, 95, 48, 70):
        await bench.write(trim_level=level)
        await bench.edges([IDLE] * 2)
        units = [(await bench.edge(IDLE))["trim_units"] for _ in range(64)]
        assert sum(units) == 4 * level, f"level {level}: {units[:16]}"
        assert max(units) - min(units) <= 1, f"level {level}: {units[:16]}"
        assert await bench.read("trim_level_used") == level


@cocotb.test()
async def crossing_moves_the_level_towards_one_lsb(dut):
    # Code 0 two LSB wide (offset pulse 5.0) must raise the level, one LSB
    # wide (5.5) leave it within two sixteenths, and 0.4 LSB wide (5.8)
    # lower it.
    moves = {}
    for fraction in (0.0, 0.5, 0.8):
        bench = Bench(dut, **CLOSED)
        await bench.reset()
        plant = Plant(offset=5, offset_fraction=fraction, start_cycles=0.05)
        before, after, offsets = await first_crossing(bench, plant)
        moves[fraction] = after - before
        assert set(offsets) == {5}, f"offset pulse {5 + fraction}: offsets {sorted(set(offsets))}"
        assert not bench.model.loss_of_lock
    assert moves[0.0] >= 4 and abs(moves[0.5]) <= 2 and moves[0.8] <= -2, moves
    dut._log.info(f"level moves at offset fractions 0, 0.5 and 0.8: {moves}")


@cocotb.test()
async def trim_at_either_end_steps_the_register(dut):
    # At the top the register steps down and the level back by 64
    # sixteenths, one LSB of four units, on the same edge, and at the bottom
    # the other way. Level 94 lengthens the pulse by 0.72 LSB, so a plant
    # pulse of 4.38 LSB gives 5.1 LSB and code 0 1.8 LSB wide, and level 2
    # shortens it by as much, so 6.52 LSB gives 5.8 LSB and 0.4 LSB.
    for level, pulse, step in ((94, 4.38, -1), (2, 6.52, 1)):
        bench = Bench(dut, **CLOSED, trim_level=level)
        await bench.reset()
        plant = Plant(offset=int(pulse), offset_fraction=pulse - int(pulse), start_cycles=0.05)
        before, after, offsets = await first_crossing(bench, plant)
        assert offsets[-1] == 5 + step and offsets[-2] == 5, f"level {level}: offsets {sorted(set(offsets))}"
        change = after - before
        assert 0 <= after <= logic.TRIM_LEVEL_MAX and change * step > 0, (before, after)
        assert await bench.read("offset_used") == 5 + step and await bench.read("offset") == 5
        dut._log.info(f"level {before} to {after}, offset 5 to {5 + step}")
