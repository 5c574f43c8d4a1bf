#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# retime.py   Retime bench: setup, hold, delay and margins
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np

import clockpath
from blare import clocking
from blare.waveform import crossings

TEMPLATE = Path(__file__).with_name("retime.sp")
CELLS = ["div_prescaler", "div_counter", "div_sync", "div_start", "div_wrap", "div_latch", "retime"]
VECTORS = ["CK", "D", "FB"]

CLOCK_HZ = {"slow": 7.3e9}
CLOCK_HZ_OTHERS = 6.2e9
POINTS_PER_CYCLE = 80
DATA_EDGE = 20e-12
SEARCH_STEPS = 10
SAMPLE_AT = 0.45

# Data edges fall on clock edges 2 (rising) and 4 (falling); 1 and 3 settle FB.
RISE_EDGE, FALL_EDGE, LAST_EDGE = 2, 4, 6

TIMED_DATA = """Vdata DATA_SOURCE 0 pwl(0 0 {rise_start:.6e} 0 {rise_stop:.6e} {{vdd}} {fall_start:.6e} {{vdd}} {fall_stop:.6e} 0)
Rdata DATA_SOURCE D 100"""

DIVIDER_DATA = """Vcontrol CONTROL_IN 0 {{vdd}}
Vrstb RSTB_IN 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release_end:.6e} 0)
Vref REF_SOURCE 0 pwl(0 0 {start:.6e} 0 {start_end:.6e} {{vdd}})
Rref REF_SOURCE REF 100
Xs0 0 VDD CONTROL_IN S0 INVx1_ASAP7_75t_R
Xs1 0 VDD CONTROL_IN S1 INVx1_ASAP7_75t_R
Xs2 0 VDD CONTROL_IN S2 INVx1_ASAP7_75t_R
Xrstb 0 VDD RSTB_IN RSTB INVx1_ASAP7_75t_R
Xdivider CK REF S0 S1 S2 RSTB D PH0 PH1 PH2 PH3 PH4 W0 W1 W2 W3 VDD 0 divider
.nodeset v(xdivider.hold)={vdd:.4f} v(xdivider.run)=0 v(xdivider.x)={vdd:.4f} v(xdivider.yb)=0
Xph0 0 VDD PH0 PH0_LOAD INVx1_ASAP7_75t_R
Xph1 0 VDD PH1 PH1_LOAD INVx1_ASAP7_75t_R
Xph2 0 VDD PH2 PH2_LOAD INVx1_ASAP7_75t_R
Xph3 0 VDD PH3 PH3_LOAD INVx1_ASAP7_75t_R
Xph4 0 VDD PH4 PH4_LOAD INVx1_ASAP7_75t_R
Xw0 0 VDD W0 W0_LOAD INVx1_ASAP7_75t_R
Xw1 0 VDD W1 W1_LOAD INVx1_ASAP7_75t_R
Xw2 0 VDD W2 W2_LOAD INVx1_ASAP7_75t_R
Xw3 0 VDD W3 W3_LOAD INVx1_ASAP7_75t_R"""


def clock_hz(corner):
    return CLOCK_HZ.get(corner.split("_")[0], CLOCK_HZ_OTHERS)


class Retime:
    def __init__(self, env, frequency):
        self.env = env
        self.period = 1 / frequency
        self.runs = 0

    def edge(self, index):
        return index * self.period + 7.5e-12

    def simulate(self, name, data, stop):
        values = {
            "HEADER": self.env["header"], "NETLIST": self.env["netlist"],
            "FOLDER": clockpath.leaf_folder(self.env["netlist"]), "PERIOD": f"{self.period:.6e}",
            "DATA": data, "STOP": f"{stop:.6e}", "STEP": f"{self.period / POINTS_PER_CYCLE:.4e}", "NAME": name,
        }
        clockpath.run(self.env, name, clockpath.fill(TEMPLATE, values))
        self.runs += 1
        return clockpath.waves(self.env, name, VECTORS)

    def timed(self, offset):
        """Data edges at offset before (positive) or after (negative) edges 2 and 4."""
        rise = self.edge(RISE_EDGE) - offset - DATA_EDGE / 2
        fall = self.edge(FALL_EDGE) - offset - DATA_EDGE / 2
        data = TIMED_DATA.format(rise_start=rise, rise_stop=rise + DATA_EDGE,
                                 fall_start=fall, fall_stop=fall + DATA_EDGE)
        return self.simulate("retime_timed", data, self.edge(LAST_EDGE))

    def captured(self, waves, index):
        t, v = waves["FB"]
        sample = self.edge(index) + SAMPLE_AT * self.period
        return int(np.interp(sample, t, v) > self.env["vdd"] / 2)

    def new_value_taken(self, offset):
        waves = self.timed(offset)
        return self.captured(waves, RISE_EDGE) == 1 and self.captured(waves, FALL_EDGE) == 0

    def old_value_kept(self, offset):
        waves = self.timed(offset)
        return self.captured(waves, RISE_EDGE) == 0 and self.captured(waves, FALL_EDGE) == 1

    def search(self, passes, failing, passing):
        """Bisect between a failing and a passing data offset."""
        if passes(failing) or not passes(passing):
            raise clockpath.BenchError("retime search bounds do not bracket the limit")
        for _ in range(SEARCH_STEPS):
            middle = (failing + passing) / 2
            if passes(middle):
                passing = middle
            else:
                failing = middle
        return passing

    def delays(self):
        """Clock to FB delay, rising and falling, with data well set up."""
        waves = self.timed(self.period / 2)
        half = self.env["vdd"] / 2
        clock = crossings(*waves["CK"], half, "rise")
        settled = self.edge(RISE_EDGE - 1) + SAMPLE_AT * self.period
        rise, fall = crossings(*waves["FB"], half, "rise"), crossings(*waves["FB"], half, "fall")
        rise, fall = rise[rise > settled], fall[fall > settled]
        if len(rise) != 1 or len(fall) != 1:
            raise clockpath.BenchError(f"FB made {len(rise)} rising and {len(fall)} falling edges")
        return (rise[0] - clock[clocking.launch_edges(clock, rise)[0]],
                fall[0] - clock[clocking.launch_edges(clock, fall)[0]])

    def divider_delays(self):
        """Delays from CK to TC with the divider driving D, over two periods.

        The divider stays held after RSTB rises until REF rises, a quarter
        period after the next clock edge.
        """
        release = self.edge(3) + 0.2 * self.period
        start = self.edge(4) + 0.25 * self.period
        data = DIVIDER_DATA.format(release=release, release_end=release + 30e-12, start=start,
                                   start_end=start + 40e-12, vdd=self.env["vdd"])
        stop = release + 2.5 * clocking.division_ratio(0) * self.period
        waves = self.simulate("retime_divider", data, stop)
        half = self.env["vdd"] / 2
        clock = crossings(*waves["CK"], half, "rise")
        changes = np.sort(np.concatenate([crossings(*waves["D"], half, "rise"), crossings(*waves["D"], half, "fall")]))
        changes = changes[(changes > release) & (changes < clock[-1])]
        if len(changes) < 3:
            raise clockpath.BenchError(f"TC changed {len(changes)} times after reset")
        delays = changes - clock[clocking.launch_edges(clock, changes)]
        fb = crossings(*waves["FB"], half, "rise")
        if len(fb) < 2:
            raise clockpath.BenchError(f"FB rose {len(fb)} times behind the divider")
        return delays.max(), delays.min()


def bench():
    env = clockpath.environment("retime", CELLS, "Retime block bench")
    frequency = clock_hz(env["corner"])
    retime = Retime(env, frequency)
    period = retime.period

    setup = retime.search(retime.new_value_taken, -period / 4, period / 2)
    hold = -retime.search(retime.old_value_kept, period / 4, -period / 2)
    rise_delay, fall_delay = retime.delays()
    tc_latest, tc_earliest = retime.divider_delays()

    clockpath.report([
        ("clock_ghz", frequency / 1e9),
        ("setup_ps", setup * 1e12),
        ("hold_ps", hold * 1e12),
        ("ck_to_fb_rise_ps", rise_delay * 1e12),
        ("ck_to_fb_fall_ps", fall_delay * 1e12),
        ("tc_delay_max_ps", tc_latest * 1e12),
        ("tc_delay_min_ps", tc_earliest * 1e12),
        ("setup_margin_ps", (period - tc_latest - setup) * 1e12),
        ("hold_margin_ps", (tc_earliest - hold) * 1e12),
        ("runs", retime.runs),
    ])


if __name__ == "__main__":
    clockpath.main(bench)
