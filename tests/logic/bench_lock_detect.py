# ---------------------------------------------------------------------------
# bench_lock_detect.py   cocotb cases of lock and loss-of-lock detection
# ---------------------------------------------------------------------------
import cocotb
from cocotb.triggers import Timer

from blare import logic
from blare.logic import CORRUPT, KINDS, NONE, SATURATED, VALID

FULL = {SATURATED: 48}


async def start(dut, lock_cycles=8, lock_bound=4, loss_bound=24, missed_limit=4):
    dut.clock.value = 0
    dut.run.value = 1
    dut.take.value = 1
    dut.code.value = 0
    dut.capture_class.value = 0
    dut.lock_cycles.value = lock_cycles
    dut.lock_bound.value = lock_bound
    dut.loss_bound.value = loss_bound
    dut.missed_limit.value = missed_limit
    dut.reset_n.value = 0
    await Timer(5, unit="ns")
    dut.reset_n.value = 1
    await Timer(5, unit="ns")
    return logic.LockDetect(lock_cycles=lock_cycles, lock_bound=lock_bound, loss_bound=loss_bound,
                            missed_limit=missed_limit)


def capture(code, kind=VALID):
    return logic.Capture(kind, None, code)


async def cycle(dut, code, kind=VALID, take=1):
    dut.code.value = code
    dut.capture_class.value = KINDS.index(kind)
    dut.take.value = take
    await Timer(1, unit="ns")
    dut.clock.value = 1
    await Timer(5, unit="ns")
    dut.clock.value = 0
    await Timer(4, unit="ns")
    return bool(dut.lock.value), bool(dut.loss_of_lock.value)


async def follow(dut, model, steps, take=1):
    for k, (code, kind) in enumerate(steps):
        got = await cycle(dut, code, kind, take)
        expected = model.step(capture(code, kind), take=bool(take))
        assert got == expected, f"step {k} code {code} {kind}: {got}, expected {expected}"
    return got


async def locked(dut, model):
    return await follow(dut, model, [(0, VALID)] * model.lock_cycles)


def valid(*codes):
    return [(code, VALID) for code in codes]


@cocotb.test()
async def lock_after_exactly_lock_cycles(dut):
    await start(dut, lock_cycles=8)
    for k in range(7):
        assert await cycle(dut, 4 if k % 2 else -4) == (False, False)
    assert await cycle(dut, 3) == (True, False)

    # a code of 5 either way restarts the count
    for code in (5, -5):
        await start(dut, lock_cycles=8)
        for _ in range(6):
            await cycle(dut, 0)
        await cycle(dut, code)
        for _ in range(7):
            assert await cycle(dut, 0) == (False, False)
        assert await cycle(dut, 0) == (True, False)


@cocotb.test()
async def default_count_of_64(dut):
    model = await start(dut, lock_cycles=64)
    assert await follow(dut, model, valid(1) * 63) == (False, False)
    assert await follow(dut, model, valid(-1)) == (True, False)


@cocotb.test()
async def only_valid_captures_count_toward_lock(dut):
    # none, corrupt and saturated captures carry code 0 or full scale, and
    # each restarts the count
    for kind in (NONE, CORRUPT, SATURATED):
        model = await start(dut, lock_cycles=8)
        steps = valid(0) * 7 + [(FULL.get(kind, 0), kind)] + valid(0) * 7
        assert await follow(dut, model, steps) == (False, False)
        assert await follow(dut, model, valid(0)) == (True, False)


@cocotb.test()
async def lock_holds_up_to_24(dut):
    model = await start(dut)
    await locked(dut, model)
    assert await follow(dut, model, valid(24, -24, 10, -17) * 4) == (True, False)


@cocotb.test()
async def loss_on_large_code(dut):
    for code in (25, -25):
        model = await start(dut)
        await locked(dut, model)
        assert await follow(dut, model, valid(code)) == (False, True)

        # sticky while the error returns to zero, and lock may come back
        assert await follow(dut, model, valid(0) * 7) == (False, True)
        assert await follow(dut, model, valid(0)) == (True, True)


@cocotb.test()
async def loss_on_one_saturated_capture(dut):
    for code in (48, -48):
        model = await start(dut)
        await locked(dut, model)
        assert await follow(dut, model, [(code, SATURATED)]) == (False, True)


@cocotb.test()
async def loss_on_four_missed_in_sixteen(dut):
    model = await start(dut)
    await locked(dut, model)

    # three misses keep the lock
    steps = [(0, NONE)] + valid(0, 0) + [(0, CORRUPT)] + valid(0, 0) + [(0, NONE)]
    assert await follow(dut, model, steps) == (True, False)

    # the fourth within sixteen captures flags the loss
    assert await follow(dut, model, valid(0) * 8 + [(0, CORRUPT)]) == (False, True)


@cocotb.test()
async def misses_spread_wider_than_the_window(dut):
    model = await start(dut)
    await locked(dut, model)
    steps = ([(0, CORRUPT)] + valid(0) * 5) * 6
    assert await follow(dut, model, steps) == (True, False)

    # four misses spanning seventeen captures keep the lock
    model = await start(dut)
    await locked(dut, model)
    miss = [(0, NONE)]
    steps = miss + valid(0) * 4 + miss + valid(0) * 4 + miss + valid(0) * 5 + miss
    assert await follow(dut, model, steps) == (True, False)


@cocotb.test()
async def bounds_and_limit_are_registers(dut):
    # lock bound 2: a code of 3 restarts the count
    model = await start(dut, lock_cycles=4, lock_bound=2)
    assert await follow(dut, model, valid(2, -2, 1, 3, 0, 0, 0)) == (False, False)
    assert await follow(dut, model, valid(-2)) == (True, False)

    # loss bound 10: 10 holds and 11 loses
    model = await start(dut, lock_cycles=4, loss_bound=10)
    await locked(dut, model)
    assert await follow(dut, model, valid(10, -10)) == (True, False)
    assert await follow(dut, model, valid(-11)) == (False, True)

    # missed limit 2: the second miss loses
    model = await start(dut, lock_cycles=4, missed_limit=2)
    await locked(dut, model)
    assert await follow(dut, model, [(0, NONE)] + valid(0) * 10) == (True, False)
    assert await follow(dut, model, [(0, CORRUPT)]) == (False, True)


@cocotb.test()
async def skipped_capture_changes_nothing(dut):
    model = await start(dut, lock_cycles=8)
    await follow(dut, model, valid(0) * 7)
    await follow(dut, model, [(48, SATURATED), (0, NONE), (0, VALID)], take=0)
    assert await follow(dut, model, valid(0)) == (True, False)
    await follow(dut, model, [(0, NONE), (0, CORRUPT), (0, NONE), (0, CORRUPT), (48, SATURATED), (30, VALID)],
                 take=0)
    assert await follow(dut, model, [(0, NONE)] * 3) == (True, False)


@cocotb.test()
async def stopping_clears_the_flags(dut):
    model = await start(dut)
    await locked(dut, model)
    await follow(dut, model, valid(30))
    dut.run.value = 0
    assert await cycle(dut, 0) == (False, False)
