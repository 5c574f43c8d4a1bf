#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# outbuf.py   Output buffer bench: edges, duty cycle and power
# ---------------------------------------------------------------------------
from pathlib import Path

import clockpath
from blare import clocking
from blare.waveform import crossings

TEMPLATE = Path(__file__).with_name("outbuf.sp")
CELLS = ["outbuf"]
VECTORS = ["CKP", "CKN", "OUTP", "OUTN"]

FREQUENCY = 5.0e9
SETTLE_CYCLES = 4
CYCLES = 12
POINTS_PER_CYCLE = 200


def bench():
    env = clockpath.environment("outbuf", CELLS, "Output buffer block bench")
    vdd = env["vdd"]
    period = 1 / FREQUENCY
    values = {
        "HEADER": env["header"], "NETLIST": env["netlist"], "PERIOD": f"{period:.6e}",
        "SETTLE": f"{SETTLE_CYCLES * period:.6e}", "STOP": f"{(SETTLE_CYCLES + CYCLES) * period:.6e}",
        "STEP": f"{period / POINTS_PER_CYCLE:.4e}", "NAME": "outbuf",
    }
    output = clockpath.run(env, "outbuf", clockpath.fill(TEMPLATE, values))
    current = clockpath.measures(output, ["buffer_current"])["buffer_current"]
    waves = clockpath.waves(env, "outbuf", VECTORS)

    # settled part only
    start = SETTLE_CYCLES * period
    settled = {}
    for name, (t, v) in waves.items():
        keep = t >= start
        settled[name] = (t[keep], v[keep])

    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    figures = [("clock_ghz", FREQUENCY / 1e9)]
    duties = []
    for name in ("OUTP", "OUTN"):
        rise = clocking.transition_times(*settled[name], low, high, "rise")
        fall = clocking.transition_times(*settled[name], low, high, "fall")
        duty = clocking.duty_cycle(crossings(*settled[name], half, "rise"), crossings(*settled[name], half, "fall"))
        duties.append(duty)
        figures += [(f"{name.lower()}_rise_ps", rise.max() * 1e12), (f"{name.lower()}_fall_ps", fall.max() * 1e12),
                    (f"{name.lower()}_duty_pct", duty * 100)]
    clock = crossings(*settled["CKP"], half, "rise")[0]
    out = crossings(*settled["OUTP"], half, "rise")
    delay = out[out > clock][0] - clock
    figures += [
        ("duty_error_pct", clocking.worst_duty_error(duties) * 100),
        ("delay_ps", delay * 1e12),
        ("power_uw", -current * vdd * 1e6),
    ]
    clockpath.report(figures)


if __name__ == "__main__":
    clockpath.main(bench)
