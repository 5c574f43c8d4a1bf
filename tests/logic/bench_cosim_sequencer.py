# ---------------------------------------------------------------------------
# bench_cosim_sequencer.py   cocotb case of the wrapper's PH and WRAP pins
# ---------------------------------------------------------------------------
import cocotb

from bench_cosim import start
from blare import clocking

PRESETS = {
    "sequencer": 1,
    "divider_select": 2,
}
PLUSARGS = [f"+{name}={value}" for name, value in PRESETS.items()]


@cocotb.test()
async def first_search_window_reads_ph_and_wrap(dut):
    # A divider that advances N - 1 DCO cycles a reference cycle reads 6 %
    # slow over the 8-cycle coarse window, so the search moves from coarse 0
    # to 1. Swapped or reversed WRAP or PH elements read fast and stop it at 0.
    ratio = 16
    codes = clocking.phase_codes(2)
    pins = await start(dut)
    cycles = 0
    seen = []
    for _ in range(2 + 1 + 16 + 12 + 2):
        if pins.pins()["RSTB"]:
            cycles += ratio - 1
        phase, wrap = codes[cycles % ratio], (cycles // ratio) % 16
        pins.set(**{f"PH{i}": (phase >> i) & 1 for i in range(5)}, **{f"WRAP{i}": (wrap >> i) & 1 for i in range(4)})
        await pins.ckr_edge()
        seen.append((pins.pins()["EN"], pins.pins()["RSTB"], pins.word("C", 5)))

    # two edges carry the start bit, the DCO runs 16 with the divider held
    assert [en for en, _, _ in seen[:3]] == [0, 0, 1]
    assert [rstb for _, rstb, _ in seen[2:20]] == [0] * 16 + [1, 1]
    assert {coarse for _, _, coarse in seen[2:30]} == {0}
    assert [coarse for _, _, coarse in seen[30:]] == [1] * 3
