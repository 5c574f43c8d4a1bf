# ---------------------------------------------------------------------------
# bench_cosim_rail.py   cocotb case of the wrapper's rail element
# ---------------------------------------------------------------------------
import cocotb

from bench_cosim import started
from blare.logic import ONE
from plant import beyond

PRESETS = {
    "medium": 0,
    "fine_start": 2 * ONE,
    "loop_enable": 1,
    "kp": ONE // 4,
    "ki": ONE // 64,
}
PLUSARGS = [f"+{name}={value}" for name, value in PRESETS.items()]


@cocotb.test()
async def rail_element_follows_the_banks(dut):
    # Medium 0 cannot carry down, so -48 drives fine to 0 and RAIL rises,
    # and +48 lifts fine off the rail again, to u = 12.75 and the
    # modulator's carry of the 0.75 it has held since.
    pins = await started(dut)
    await pins.ckr_edge()
    assert pins.pins()["RAIL"] == 0
    seen = []
    for sign in [0] * 4 + [1] * 2:
        pins.capture(*beyond(sign))
        await pins.ckr_edge()
        seen.append((pins.word("M", 8), pins.word("FINE", 7), pins.pins()["RAIL"]))
    assert seen == [(0, 2, 0), (0, 0, 1), (0, 0, 1), (0, 0, 1), (0, 0, 1), (0, 13, 0)]
