# ---------------------------------------------------------------------------
# bench_lock_detect.py   cocotb cases of lock and loss-of-lock detection
# ---------------------------------------------------------------------------
import cocotb
from cocotb.triggers import Timer

import logic_reference as reference


async def start(dut, lock_cycles=8):
    dut.clock.value = 0
    dut.run.value = 1
    dut.code.value = 0
    dut.done.value = 1
    dut.lock_cycles.value = lock_cycles
    dut.reset_n.value = 0
    await Timer(5, unit="ns")
    dut.reset_n.value = 1
    await Timer(5, unit="ns")
    return reference.LockDetect(lock_cycles=lock_cycles)


async def cycle(dut, code, done=1):
    dut.code.value = code
    dut.done.value = done
    await Timer(1, unit="ns")
    dut.clock.value = 1
    await Timer(5, unit="ns")
    dut.clock.value = 0
    await Timer(4, unit="ns")
    return bool(dut.lock.value), bool(dut.loss_of_lock.value)


async def follow(dut, model, steps):
    for k, (code, done) in enumerate(steps):
        got = await cycle(dut, code, done)
        expected = model.step(code, done)
        assert got == expected, f"step {k} code {code} done {done}: {got}, expected {expected}"
    return got


async def locked(dut, model):
    return await follow(dut, model, [(0, 1)] * model.lock_cycles)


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
    assert await follow(dut, model, [(1, 1)] * 63) == (False, False)
    assert await follow(dut, model, [(-1, 1)]) == (True, False)


@cocotb.test()
async def lock_holds_up_to_24(dut):
    model = await start(dut)
    await locked(dut, model)
    assert await follow(dut, model, [(24, 1), (-24, 1), (10, 1), (-17, 1)] * 4) == (True, False)


@cocotb.test()
async def loss_on_large_code(dut):
    for code in (25, -25):
        model = await start(dut)
        await locked(dut, model)
        assert await follow(dut, model, [(code, 1)]) == (False, True)

        # sticky while the error returns to zero, and lock may come back
        assert await follow(dut, model, [(0, 1)] * 7) == (False, True)
        assert await follow(dut, model, [(0, 1)]) == (True, True)


@cocotb.test()
async def loss_on_four_missed_in_sixteen(dut):
    model = await start(dut)
    await locked(dut, model)

    # three misses, carrying full-scale codes, keep the lock
    steps = [(48, 0), (0, 1), (0, 1), (-48, 0), (0, 1), (0, 1), (48, 0)]
    assert await follow(dut, model, steps) == (True, False)

    # the fourth within sixteen cycles flags the loss
    assert await follow(dut, model, [(0, 1)] * 8 + [(-48, 0)]) == (False, True)


@cocotb.test()
async def misses_spread_wider_than_the_window(dut):
    model = await start(dut)
    await locked(dut, model)
    steps = ([(48, 0)] + [(0, 1)] * 5) * 6
    assert await follow(dut, model, steps) == (True, False)

    # four misses spanning seventeen cycles keep the lock
    model = await start(dut)
    await locked(dut, model)
    miss = [(-48, 0)]
    steps = miss + [(0, 1)] * 4 + miss + [(0, 1)] * 4 + miss + [(0, 1)] * 5 + miss
    assert await follow(dut, model, steps) == (True, False)


@cocotb.test()
async def stopping_clears_the_flags(dut):
    model = await start(dut)
    await locked(dut, model)
    await follow(dut, model, [(30, 1)])
    dut.run.value = 0
    assert await cycle(dut, 0) == (False, False)
