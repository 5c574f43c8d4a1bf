# ---------------------------------------------------------------------------
# bench_cosim_start.py   cocotb case of the wrapper's delayed loop start
# ---------------------------------------------------------------------------
import cocotb

from bench_cosim import start
from blare.logic import ONE

PRESETS = {
    "fine_start": 30 * ONE,
    "loop_enable": 1,
    "loop_start": 3,
    "offset": 4,
    "kp": ONE // 2,
    "ki": ONE // 64,
}
PLUSARGS = [f"+{name}={value}" for name, value in PRESETS.items()]


@cocotb.test()
async def loop_closes_after_loop_start_edges(dut):
    # Three CKR edges count the start and the fourth starts the loop. The
    # capture held on the fifth is ignored, so the sixth edge is the first
    # that moves the fine code: code +8 gives 30 + 8/64 + 8/2 = 34.1, then
    # the integrator alone moves it by 8/64 a cycle.
    pins = await start(dut)
    fine = []
    for _ in range(7):
        pins.conversion(1, 12)
        await pins.ckr_edge()
        fine.append(pins.word("FINE", 7))
    assert fine == [30, 30, 30, 30, 30, 34, 34]
