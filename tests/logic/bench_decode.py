# ---------------------------------------------------------------------------
# bench_decode.py   cocotb cases of the TDC decoder
# ---------------------------------------------------------------------------
import random

import cocotb
from cocotb.triggers import Timer

import logic_reference as reference


async def convert(dut, sign, samples, lap, done, offset):
    dut.sign.value = sign
    dut.samples.value = samples
    dut.lap.value = lap
    dut.done.value = done
    dut.offset.value = offset
    await Timer(1, unit="ns")
    assert dut.code.value.is_resolvable, f"code is {dut.code.value}"
    return dut.code.value.to_signed()


@cocotb.test()
async def every_raw_code_both_signs(dut):
    for offset in (5, 6, 7):
        for raw in range(48):
            for sign in (0, 1):
                code = await convert(dut, sign, reference.samples_for(raw), raw // 16, 1, offset)
                expected = raw - offset if sign else offset - raw
                assert code == expected, f"raw {raw} sign {sign} offset {offset}: {code}, expected {expected}"


@cocotb.test()
async def known_answers(dut):
    # 40 ps late at 2.5 ps a step with a 6.5-step offset pulse ends at raw 21
    assert await convert(dut, 1, 0b0000_0000_0011_0000, 1, 1, 5) == 16
    assert await convert(dut, 0, 0b0000_0000_0011_0000, 1, 1, 5) == -16

    # zero error sits in the middle of code 0 for either arbiter decision
    assert await convert(dut, 1, 0b0000_0000_0011_0000, 0, 1, 5) == 0
    assert await convert(dut, 0, 0b0000_0000_0011_0000, 0, 1, 5) == 0

    # one step either side of zero
    assert await convert(dut, 1, 0b0000_0000_0110_0000, 0, 1, 5) == 1
    assert await convert(dut, 0, 0b0000_0000_0110_0000, 0, 1, 5) == -1


@cocotb.test()
async def wrap_from_stage_15_to_0(dut):
    # the pulse left stage 15 and died in stage 0 of the second lap
    samples = (1 << 15) | 1
    assert await convert(dut, 1, samples, 1, 1, 5) == 16 - 5
    assert await convert(dut, 0, samples, 1, 1, 5) == 5 - 16

    # the same wrap one lap later
    assert await convert(dut, 1, samples, 2, 1, 5) == 32 - 5

    # a lone first sampler in the first lap is raw 0
    assert await convert(dut, 1, 1, 0, 1, 5) == -5


@cocotb.test()
async def done_low_gives_full_scale(dut):
    for samples, lap in [(0, 0), (0b11 << 7, 1), (0xFFFF, 2), (0b1, 3), (0, 7)]:
        assert await convert(dut, 1, samples, lap, 0, 5) == 48
        assert await convert(dut, 0, samples, lap, 0, 5) == -48


@cocotb.test()
async def lap_three_with_done_is_full_scale(dut):
    assert await convert(dut, 1, 0b11, 3, 1, 5) == 48
    assert await convert(dut, 0, 0b11, 3, 1, 5) == -48
    assert await convert(dut, 1, 0b11, 5, 1, 5) == 48


@cocotb.test()
async def offset_register_moves_zero(dut):
    for offset in range(0, 16):
        code = await convert(dut, 1, reference.samples_for(offset), offset // 16, 1, offset)
        assert code == 0, f"offset {offset}: {code}"
        code = await convert(dut, 1, reference.samples_for(offset + 3), (offset + 3) // 16, 1, offset)
        assert code == 3, f"offset {offset}: {code}"


@cocotb.test()
async def bubbles_match_the_gate_model(dut):
    generator = random.Random(20240617)
    for _ in range(2000):
        samples = generator.getrandbits(16)
        lap = generator.randrange(3)
        sign = generator.getrandbits(1)
        code = await convert(dut, sign, samples, lap, 1, 6)
        assert code == reference.decode(sign, samples, lap, 1, 6), f"samples {samples:016b} lap {lap} sign {sign}"
