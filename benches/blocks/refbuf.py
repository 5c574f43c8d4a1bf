#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# refbuf.py   Reference buffer bench: delay, edges and power
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np

import clockpath
from blare import clocking
from blare.waveform import crossings

TEMPLATE = Path(__file__).with_name("refbuf.sp")
CELLS = ["refbuf", "div_sync"]
VECTORS = ["REF_IN", "REF", "REFB"]

PERIOD = 3.2e-9
PERIODS = 3
STEP = 1e-12


def delays(waves, output, half, inverting):
    """Input to output delay of each rising and falling input edge."""
    into = {edge: crossings(*waves["REF_IN"], half, edge) for edge in ("rise", "fall")}
    found = {}
    for edge, times in into.items():
        out_edge = edge if not inverting else ("fall" if edge == "rise" else "rise")
        out = crossings(*waves[output], half, out_edge)
        pairs = [out[out > start][0] - start for start in times if np.any(out > start)]
        if len(pairs) != len(times):
            raise clockpath.BenchError(f"{output} missed an edge of REF_IN")
        found[edge] = np.array(pairs)
    return found


def bench():
    env = clockpath.environment("refbuf", CELLS, "Reference buffer block bench")
    vdd = env["vdd"]
    values = {
        "HEADER": env["header"], "NETLIST": env["netlist"], "PERIOD": f"{PERIOD:.6e}",
        "STOP": f"{PERIODS * PERIOD:.6e}", "STEP": f"{STEP:.3e}", "NAME": "refbuf",
    }
    output = clockpath.run(env, "refbuf", clockpath.fill(TEMPLATE, values))
    current = clockpath.measures(output, ["buffer_current"])["buffer_current"]
    waves = clockpath.waves(env, "refbuf", VECTORS)

    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    ref = delays(waves, "REF", half, inverting=False)
    refb = delays(waves, "REFB", half, inverting=True)
    edges = {name: (clocking.transition_times(*waves[name], low, high, "rise"),
                    clocking.transition_times(*waves[name], low, high, "fall")) for name in ("REF", "REFB")}
    duty = clocking.duty_cycle(crossings(*waves["REF"], half, "rise"), crossings(*waves["REF"], half, "fall"))

    clockpath.report([
        ("ref_delay_rise_ps", ref["rise"].mean() * 1e12),
        ("ref_delay_fall_ps", ref["fall"].mean() * 1e12),
        ("refb_delay_rise_ps", refb["fall"].mean() * 1e12),
        ("refb_delay_fall_ps", refb["rise"].mean() * 1e12),
        ("ref_rise_ps", edges["REF"][0].max() * 1e12),
        ("ref_fall_ps", edges["REF"][1].max() * 1e12),
        ("refb_rise_ps", edges["REFB"][0].max() * 1e12),
        ("refb_fall_ps", edges["REFB"][1].max() * 1e12),
        ("ref_duty_pct", duty * 100),
        ("power_uw", -current * vdd * 1e6),
    ])


if __name__ == "__main__":
    clockpath.main(bench)
