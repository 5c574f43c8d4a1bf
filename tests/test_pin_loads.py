# ---------------------------------------------------------------------------
# test_pin_loads.py   Tests of the kit pin load arithmetic
# ---------------------------------------------------------------------------

import gzip
import math
from pathlib import Path

import numpy as np
import pytest

from bench_module import load


pins = load("pin_loads", "benches", "lock", "pin_loads.py")
CASES = Path(__file__).parent / "cases"
VDD = 0.7
PS = 1e-12
FF = 1e-15


def ramp(t, start, edge, rising=True):
    share = np.clip((t - start) / edge, 0, 1)
    return VDD * (share if rising else 1 - share)


def rc_edge(t, start, tau, rising=True):
    share = -np.expm1(-np.maximum(t - start, 0) / tau)
    return VDD * (share if rising else 1 - share)


def source_current(t, v, capacitance):
    """ngspice branch current of a source that drives a capacitance, or a (rise, fall) pair of them."""
    rise, fall = capacitance if isinstance(capacitance, tuple) else (capacitance, capacitance)
    slope = np.gradient(v, t)
    return -np.where(slope > 0, rise, fall) * slope


def filtered_ramp(t, ramp_length, tau):
    """A unit ramp through an RC, integrated exactly step by step on the grid."""
    out = np.zeros_like(t)
    drive = np.clip(t / ramp_length, 0, 1) if ramp_length > 0 else (t >= 0).astype(float)
    for k in range(1, len(t)):
        decay = math.exp(-(t[k] - t[k - 1]) / tau)
        slope = (drive[k] - drive[k - 1]) / (t[k] - t[k - 1])
        out[k] = drive[k] - slope * tau + (out[k - 1] - drive[k - 1] + slope * tau) * decay
    return out


# ---------------------------------------------------------------------------
# Charge and capacitance
# ---------------------------------------------------------------------------

def test_charge_of_a_linear_capacitance():
    t = np.linspace(0, 200 * PS, 2001)
    v = ramp(t, 50 * PS, 20 * PS)
    charge = pins.delivered_charge(t, source_current(t, v, 0.5 * FF), 10 * PS, 150 * PS)
    assert charge == pytest.approx(0.35e-15, rel=1e-3, abs=0)


def test_charge_window_between_samples():
    t = np.linspace(0, 200 * PS, 201)
    current = np.full_like(t, -1e-6)
    assert pins.delivered_charge(t, current, 10.5 * PS, 20.25 * PS) == pytest.approx(9.75e-18, rel=1e-9, abs=0)


def test_charge_rejects_bad_input():
    t = np.linspace(0, 200 * PS, 201)
    current = np.zeros_like(t)
    with pytest.raises(pins.PinLoadError, match="outside"):
        pins.delivered_charge(t, current, 100 * PS, 300 * PS)
    garbled = current.copy()
    garbled[50] = np.nan
    with pytest.raises(pins.PinLoadError, match="non-finite"):
        pins.delivered_charge(t, garbled, 0, 100 * PS)
    with pytest.raises(pins.PinLoadError, match="one length"):
        pins.delivered_charge(t, current[:-1], 0, 100 * PS)


def test_capacitance_of_each_edge():
    assert pins.edge_capacitances(0.35e-15, -0.35e-15, VDD) == pytest.approx((0.5e-15, 0.5e-15), rel=1e-9, abs=0)
    assert pins.edge_capacitances(0.35e-15, -0.35e-15, VDD / 2) == pytest.approx((1e-15, 1e-15), rel=1e-9, abs=0)


@pytest.mark.parametrize("rise, fall", [(0.5, 0.56), (0.56, 0.5), (1.0, 0.5), (0.5, 1.0)])
def test_capacitance_keeps_unequal_edges_in_both_orders(rise, fall):
    capacitances = pins.edge_capacitances(rise * VDD * FF, -fall * VDD * FF, VDD)
    assert capacitances == pytest.approx((rise * FF, fall * FF), rel=1e-9, abs=0)
    figures = pins.edge_figures("pin_x_load", rise * VDD * FF, -fall * VDD * FF, VDD)
    assert figures == pytest.approx({"pin_x_load_rise_ff": rise, "pin_x_load_fall_ff": fall,
                                     "pin_x_load_ff": (rise + fall) / 2}, rel=1e-9)


@pytest.mark.parametrize("rise, fall", [(-0.35e-15, 0.35e-15), (0.35e-15, 0.35e-15), (-0.35e-15, -0.35e-15),
                                        (0.0, -0.35e-15), (0.35e-15, 0.0)])
def test_capacitance_rejects_charges_of_the_wrong_sign(rise, fall):
    with pytest.raises(pins.PinLoadError, match="swapped"):
        pins.edge_capacitances(rise, fall, VDD)


@pytest.mark.parametrize("rise, fall, swing, match", [(math.nan, -0.35e-15, VDD, "not a number"),
                                                      (0.35e-15, -math.inf, VDD, "not a number"),
                                                      (0.35e-15, -0.35e-15, 0.0, "swing"),
                                                      (0.35e-15, -0.35e-15, math.nan, "swing")])
def test_capacitance_rejects_garbled_input(rise, fall, swing, match):
    with pytest.raises(pins.PinLoadError, match=match):
        pins.edge_capacitances(rise, fall, swing)
    with pytest.raises(pins.PinLoadError, match=f"^pin_x_load: .*{match}"):
        pins.edge_figures("pin_x_load", rise, fall, swing)


# ---------------------------------------------------------------------------
# Edges and delays
# ---------------------------------------------------------------------------

def test_transition_of_an_rc_step():
    t = np.linspace(0, 100 * PS, 20001)
    tau = 3 * PS
    expected = pytest.approx(tau * math.log(4), rel=1e-4, abs=0)
    assert pins.transition_time(t, rc_edge(t, 10 * PS, tau), VDD, "rise", 0) == expected
    assert pins.transition_time(t, rc_edge(t, 10 * PS, tau, False), VDD, "fall", 0) == expected
    assert pins.transition_time(t, rc_edge(t, 10 * PS, 2 * tau), VDD, "rise", 0) != expected


def test_transition_takes_the_edge_after_the_time():
    t = np.linspace(0, 400 * PS, 40001)
    v = np.where(t < 200 * PS, rc_edge(t, 10 * PS, 2 * PS), rc_edge(t, 200 * PS, 5 * PS, False))
    v = np.maximum(v, rc_edge(t, 300 * PS, 4 * PS) * (t > 300 * PS))
    assert pins.transition_time(t, v, VDD, "rise", 0) == pytest.approx(2 * PS * math.log(4), rel=1e-3, abs=0)
    assert pins.transition_time(t, v, VDD, "rise", 100 * PS) == pytest.approx(4 * PS * math.log(4), rel=1e-3, abs=0)


def test_transition_without_the_edge_fails():
    t = np.linspace(0, 100 * PS, 1001)
    with pytest.raises(pins.PinLoadError, match="no fall"):
        pins.transition_time(t, rc_edge(t, 10 * PS, 3 * PS), VDD, "fall", 0)
    with pytest.raises(pins.PinLoadError, match="edge must"):
        pins.transition_time(t, rc_edge(t, 10 * PS, 3 * PS), VDD, "up", 0)


def inverter_pair():
    t = np.linspace(0, 700 * PS, 70001)
    v_in = np.where(t < 300 * PS, ramp(t, 100 * PS, 20 * PS), ramp(t, 400 * PS, 20 * PS, False))
    # output falls 7 ps and rises 9 ps after the input's midpoint
    v_out = np.where(t < 300 * PS, ramp(t, 115 * PS, 4 * PS, False), ramp(t, 417 * PS, 4 * PS))
    return t, v_in, v_out


def test_inverter_delay_pairs_opposite_edges():
    t, v_in, v_out = inverter_pair()
    assert pins.inverter_delay(t, v_in, v_out, VDD, "rise", 0) == pytest.approx(7 * PS, abs=0.02 * PS)
    assert pins.inverter_delay(t, v_in, v_out, VDD, "fall", 0) == pytest.approx(9 * PS, abs=0.02 * PS)


def test_inverter_delay_without_an_output_edge_fails():
    t, v_in, _ = inverter_pair()
    with pytest.raises(pins.PinLoadError, match="no fall"):
        pins.inverter_delay(t, v_in, np.full_like(t, VDD), VDD, "rise", 0)
    with pytest.raises(pins.PinLoadError, match="edge must"):
        pins.inverter_delay(t, v_in, v_in, VDD, "both", 0)


# ---------------------------------------------------------------------------
# Ramp through a resistance
# ---------------------------------------------------------------------------

def test_ramp_response_limits():
    tau = 3 * PS
    delay, edge = pins.ramp_response(0.0, tau)
    assert delay == pytest.approx(tau * math.log(2), rel=1e-9, abs=0)
    assert edge == pytest.approx(tau * math.log(4), rel=1e-9, abs=0)
    delay, edge = pins.ramp_response(20 * PS, 0.01 * PS)
    assert delay == pytest.approx(0.01 * PS, rel=1e-3, abs=0)
    assert edge == pytest.approx(12 * PS, rel=1e-3, abs=0)


@pytest.mark.parametrize("ramp_length, tau", [(2 * PS, 3 * PS), (20 * PS, 3 * PS), (2 * PS, 0.5 * PS)])
def test_ramp_response_against_integration(ramp_length, tau):
    t = np.linspace(0, ramp_length + 40 * tau, 200001)
    y = filtered_ramp(t, ramp_length, tau)

    def at(share):
        return float(np.interp(share, y, t))

    delay, edge = pins.ramp_response(ramp_length, tau)
    assert delay == pytest.approx(at(0.5) - ramp_length / 2, abs=1e-3 * PS)
    assert edge == pytest.approx(at(0.8) - at(0.2), abs=1e-3 * PS)


def test_ramp_length_round_trip():
    tau = 0.5 * PS
    for length in (0.5 * PS, 7.5 * PS, 20 * PS):
        edge = pins.ramp_response(length, tau)[1]
        assert pins.ramp_length(edge, tau) == pytest.approx(length, rel=1e-6, abs=0)
    assert pins.ramp_length(8 * PS, tau) == pytest.approx(2 * pins.ramp_length(4 * PS, tau), rel=0.1, abs=0)


def test_ramp_length_rejects_an_edge_faster_than_the_resistance():
    with pytest.raises(pins.PinLoadError, match="faster"):
        pins.ramp_length(0.6 * PS, 0.5 * PS)
    with pytest.raises(pins.PinLoadError, match="not positive"):
        pins.ramp_length(4 * PS, 0.0)


def test_hold_resistance():
    assert pins.hold_resistance(2e-3, -2e-3, 1e-6) == pytest.approx(2000)
    assert pins.hold_resistance(0.7027, 0.6973, 1e-6) == pytest.approx(2700)
    with pytest.raises(pins.PinLoadError, match="swapped"):
        pins.hold_resistance(-2e-3, 2e-3, 1e-6)
    with pytest.raises(pins.PinLoadError, match="not positive"):
        pins.hold_resistance(2e-3, -2e-3, 0.0)


def test_gate_delay_restores_the_driver_delay():
    tau = 3 * PS
    t = np.linspace(0, 200 * PS, 200001)
    lag = float(np.interp(0.5, filtered_ramp(t, 2 * PS, tau), t)) - 1 * PS
    assert pins.gate_delay(7 * PS, tau, 2 * PS, lead=10 * PS) == pytest.approx(16 * PS - lag, abs=1e-3 * PS)
    assert pins.gate_delay(9 * PS, tau, 2 * PS, lead=10 * PS) == pytest.approx(18 * PS - lag, abs=1e-3 * PS)


def test_gate_delay_rejects_a_resistance_slower_than_the_driver():
    with pytest.raises(pins.PinLoadError, match="slower than the driver"):
        pins.gate_delay(1 * PS, 30 * PS, 2 * PS, lead=10 * PS)


# ---------------------------------------------------------------------------
# Figures from a known run
# ---------------------------------------------------------------------------

def synthetic_run(c_in=0.6 * FF, c_load=0.2 * FF, c_clock=0.47 * FF, tau_rise=3 * PS, tau_fall=2.5 * PS,
                  hold_low=2000.0, hold_high=2700.0):
    t = np.arange(0, pins.STOP + 0.05 * PS, 0.05 * PS)
    first, second, bridge = pins.FIRST_EDGE, pins.SECOND_EDGE, pins.BRIDGE_EDGE
    v_in = np.where(t < 300 * PS, ramp(t, first, bridge), ramp(t, second, bridge, False))
    v_in_y = np.where(t < 300 * PS, ramp(t, first + 12 * PS, 4 * PS, False), ramp(t, second + 14 * PS, 4 * PS))
    drive = VDD - v_in
    pin = np.where(t < 300 * PS, rc_edge(t, first + 12 * PS, tau_rise), rc_edge(t, second + 13 * PS, tau_fall, False))
    clock = np.zeros_like(t)
    for cycle in range(8):
        start = first + cycle * pins.CLOCK_PERIOD
        clock += ramp(t, start, pins.CLOCK_EDGE) - ramp(t, start + pins.CLOCK_PERIOD / 2, pins.CLOCK_EDGE)
    clock = np.clip(clock, 0, VDD)
    columns = {
        "v(in)": v_in, "i(vin)": source_current(t, v_in, c_in), "v(in_y)": v_in_y, "v(drive)": drive,
        "v(pin)": pin, "v(load)": v_in, "i(vload)": source_current(t, v_in, c_load), "v(clock)": clock,
        "i(vclock)": source_current(t, clock, c_clock),
    }
    current = pins.HOLD_CURRENT
    for level, rail, resistance in (("low", 0.0, hold_low), ("high", VDD, hold_high)):
        columns[f"v(hold_{level}_source)"] = np.full_like(t, rail + resistance * current)
        columns[f"v(hold_{level}_sink)"] = np.full_like(t, rail - resistance * current)
    return {name: (t, values) for name, values in columns.items()}


def test_figures_of_a_known_run():
    figures = pins.pin_figures(synthetic_run(), VDD)
    assert figures["inv_input_cap_ff"] == pytest.approx(0.6, rel=1e-3)
    assert figures["fine_gate_load_ff"] == pytest.approx(0.2, rel=1e-3)
    assert figures["flop_clock_cap_ff"] == pytest.approx(0.47, rel=1e-3)
    assert figures["inv_input_delay_fall_ps"] == pytest.approx(4.0, abs=0.02)
    assert figures["inv_input_delay_rise_ps"] == pytest.approx(6.0, abs=0.02)
    assert figures["inv_output_edge_rise_ps"] == pytest.approx(3 * math.log(4), rel=1e-3)
    assert figures["inv_output_edge_fall_ps"] == pytest.approx(2.5 * math.log(4), rel=1e-3)
    assert figures["inv_output_delay_rise_ps"] == pytest.approx(2 + 3 * math.log(2), abs=0.02)
    assert figures["inv_output_delay_fall_ps"] == pytest.approx(3 + 2.5 * math.log(2), abs=0.02)
    assert figures["inv_hold_low_ohm"] == pytest.approx(2000)
    assert figures["inv_hold_high_ohm"] == pytest.approx(2700)
    assert figures["pin_source_res_ohm"] == pytest.approx(2350)


def test_pin_model_restores_the_edges_and_delays():
    figures = pins.pin_figures(synthetic_run(), VDD)
    for edge, tau_edge, delay in (("rise", 3 * PS, 2 * PS), ("fall", 2.5 * PS, 3 * PS)):
        assert figures[f"fine_gate_load_{edge}_ff"] == pytest.approx(0.2, rel=1e-3)
        tau = figures["pin_source_res_ohm"] * figures[f"fine_gate_load_{edge}_ff"] * FF
        ramp_length = figures[f"pin_bridge_{edge}_ps"] * PS
        lag, width = pins.ramp_response(ramp_length, tau)
        assert width == pytest.approx(tau_edge * math.log(4), rel=1e-4, abs=0)
        total = figures[f"pin_gate_delay_{edge}_ps"] * PS + ramp_length / 2 + lag
        assert total == pytest.approx(pins.BRIDGE_EDGE / 2 + delay + tau_edge * math.log(2), abs=0.02 * PS)
    assert figures["pin_bridge_rise_ps"] > 1.1 * figures["pin_bridge_fall_ps"]


def test_figures_follow_the_hold_and_the_load():
    light = pins.pin_figures(synthetic_run(), VDD)
    weak = pins.pin_figures(synthetic_run(hold_low=4000.0, hold_high=5400.0), VDD)
    heavy = pins.pin_figures(synthetic_run(c_load=0.4 * FF), VDD)
    assert weak["pin_source_res_ohm"] == pytest.approx(2 * light["pin_source_res_ohm"])
    assert heavy["fine_gate_load_ff"] == pytest.approx(2 * light["fine_gate_load_ff"], rel=1e-3)
    assert weak["pin_bridge_rise_ps"] < light["pin_bridge_rise_ps"]


@pytest.mark.parametrize("rise, fall", [(1.0, 1.3), (1.3, 1.0)])
def test_figures_keep_the_charge_of_each_edge(rise, fall):
    run = synthetic_run(c_in=(0.6 * FF, 0.54 * FF), c_load=(rise * FF, fall * FF), c_clock=(0.47 * FF, 0.5 * FF),
                        tau_rise=6 * PS, tau_fall=5 * PS)
    figures = pins.pin_figures(run, VDD)
    assert figures["fine_gate_load_rise_ff"] == pytest.approx(rise, rel=1e-3)
    assert figures["fine_gate_load_fall_ff"] == pytest.approx(fall, rel=1e-3)
    assert figures["fine_gate_load_ff"] == pytest.approx((rise + fall) / 2, rel=1e-3)
    assert figures["inv_input_cap_rise_ff"] == pytest.approx(0.6, rel=1e-3)
    assert figures["inv_input_cap_fall_ff"] == pytest.approx(0.54, rel=1e-3)
    assert figures["flop_clock_cap_rise_ff"] == pytest.approx(0.47, rel=1e-3)
    assert figures["flop_clock_cap_fall_ff"] == pytest.approx(0.5, rel=1e-3)
    assert figures["flop_clock_cap_ff"] == pytest.approx(0.485, rel=1e-3)

    # each edge's bridge ramp rests on that edge's own load
    for edge, load, other, tau_edge in (("rise", rise, fall, 6 * PS), ("fall", fall, rise, 5 * PS)):
        ramp_length = figures[f"pin_bridge_{edge}_ps"] * PS
        width = tau_edge * math.log(4)
        assert ramp_length == pytest.approx(pins.ramp_length(width, 2350 * load * FF), rel=1e-3, abs=0)
        assert ramp_length != pytest.approx(pins.ramp_length(width, 2350 * other * FF), rel=0.03, abs=0)


def test_figures_reject_a_missing_vector():
    run = synthetic_run()
    del run["i(vclock)"]
    with pytest.raises(pins.PinLoadError, match="i\\(vclock\\)"):
        pins.pin_figures(run, VDD)


def test_figures_reject_a_pin_that_never_switches():
    run = synthetic_run()
    t, _ = run["v(pin)"]
    run["v(pin)"] = (t, np.zeros_like(t))
    with pytest.raises(pins.PinLoadError, match="no rise"):
        pins.pin_figures(run, VDD)


# ---------------------------------------------------------------------------
# Check of a replacement
# ---------------------------------------------------------------------------

def test_compare_reads_a_shift_and_a_slower_edge():
    t = np.linspace(0, 700 * PS, 70001)
    real = np.where(t < 300 * PS, rc_edge(t, 100 * PS, 3 * PS), rc_edge(t, 400 * PS, 3 * PS, False))
    kept = np.where(t < 300 * PS, rc_edge(t, 101.5 * PS, 3 * PS), rc_edge(t, 400 * PS, 3.6 * PS, False))
    delay, edge = pins.compare(t, real, kept, VDD, 1, 0)
    assert delay == pytest.approx(1.5 * PS, abs=0.01 * PS)
    assert edge == pytest.approx(0.2, rel=1e-3)
    assert pins.compare(t, real, real, VDD, 1, 0) == (0.0, 0.0)


def test_compare_fails_on_a_missing_edge():
    t = np.linspace(0, 700 * PS, 7001)
    real = rc_edge(t, 100 * PS, 3 * PS)
    with pytest.raises(pins.PinLoadError, match="fall edges"):
        pins.compare(t, real, real, VDD, 1, 0)


# ---------------------------------------------------------------------------
# Runs and lock deck lines
# ---------------------------------------------------------------------------

def finished_run(folder, stop=None, log="Transient analysis time = 1.0\n"):
    t = np.linspace(0, stop or pins.STOP, 11)
    rows = [f"{time:.6e} {0.1:.6e} {time:.6e} {0.2:.6e}" for time in t]
    (folder / "run.dat").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(log)


def test_results_of_a_finished_run(tmp_path):
    finished_run(tmp_path)
    data = pins.results(tmp_path, "run", ["v(a)", "v(b)"], 0)
    assert data["v(b)"][1][0] == pytest.approx(0.2)


def test_results_reject_failed_runs(tmp_path):
    finished_run(tmp_path, log="Error: unknown subckt: INVx1_ASAP7_75t_R\n")
    with pytest.raises(pins.PinLoadError, match="unknown subckt"):
        pins.results(tmp_path, "run", ["v(a)", "v(b)"], 0)
    finished_run(tmp_path, log="doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(pins.PinLoadError, match="Timestep"):
        pins.results(tmp_path, "run", ["v(a)", "v(b)"], 0)
    finished_run(tmp_path)
    with pytest.raises(pins.PinLoadError, match="failed"):
        pins.results(tmp_path, "run", ["v(a)", "v(b)"], 1)


def test_results_reject_a_short_or_missing_run(tmp_path):
    finished_run(tmp_path, stop=pins.STOP / 2)
    with pytest.raises(pins.PinLoadError, match="stopped"):
        pins.results(tmp_path, "run", ["v(a)", "v(b)"], 0)
    (tmp_path / "run.dat").unlink()
    with pytest.raises(pins.PinLoadError, match="no such"):
        pins.results(tmp_path, "run", ["v(a)", "v(b)"], 0)
    (tmp_path / "run.log").unlink()
    with pytest.raises(pins.PinLoadError, match="no log"):
        pins.results(tmp_path, "run", ["v(a)", "v(b)"], 0)


def test_results_reject_garbled_data(tmp_path):
    finished_run(tmp_path)
    text = (tmp_path / "run.dat").read_text().replace("e-01", "x-01", 1)
    (tmp_path / "run.dat").write_text(text)
    with pytest.raises(pins.PinLoadError, match="unparsed"):
        pins.results(tmp_path, "run", ["v(a)", "v(b)"], 0)


FIGURES = {
    "inv_input_cap_ff": 0.6154, "inv_input_delay_rise_ps": 7.0, "inv_input_delay_fall_ps": 6.3,
    "pin_gate_delay_rise_ps": 13.2, "pin_gate_delay_fall_ps": 12.8, "pin_bridge_rise_ps": 7.53,
    "pin_bridge_fall_ps": 6.51, "pin_source_res_ohm": 2345.3, "flop_clock_cap_ff": 0.4698,
}
KIND_FIGURES = FIGURES | {
    "pin_m6_gate_delay_rise_ps": 4.1, "pin_m6_gate_delay_fall_ps": 11.9, "pin_m6_bridge_rise_ps": 41.2,
    "pin_m6_bridge_fall_ps": 33.0, "pin_m5_gate_delay_rise_ps": 1.0, "pin_m5_gate_delay_fall_ps": 1.0,
    "pin_m5_bridge_rise_ps": 96.4, "pin_m5_bridge_fall_ps": 61.7,
}


def test_pin_cell_lines():
    lines = pins.pin_cell_lines(FIGURES, ["SIGN"], ["F0", "F1"], VDD)
    assert "CPIN_SIGN SIGN 0 0.6154f" in lines
    assert "AIN_SIGN d_SIGN d_SIGN_N pin_in" in lines
    assert "AOUT_F1 d_F1_N d_F1 pin_out" in lines
    assert "RPIN_F0 F0_D F0 2345" in lines
    assert lines[-3:] == ["+ [d_F0 d_F1]", "+ [F0_D F1_D]", "+ to_pin"]
    assert any("rise_delay=13.200p fall_delay=12.800p" in line for line in lines)
    assert "+ t_rise=7.530p t_fall=6.510p input_load=1f" in lines


def test_held_pins_keep_their_levels_until_ready():
    lines = pins.pin_cell_lines(KIND_FIGURES, ["SIGN"], ["M6", "F0", "F1"], VDD, held={"M6": 1, "F0": 0},
                                ready=1.2e-9)
    assert "AOUT_M6 [d_M6_N d_ready] d_M6 pin_held_high_m6" in lines
    assert "AOUT_F0 [d_F0_N d_waiting] d_F0 pin_held_low" in lines
    assert "AOUT_F1 d_F1_N d_F1 pin_out" in lines
    assert ".model pin_held_high_m6 d_nand rise_delay=4.100p fall_delay=11.900p input_load=1f" in lines
    assert ".model pin_held_low d_nor rise_delay=13.200p fall_delay=12.800p input_load=1f" in lines
    assert "VPINREADY PIN_READY 0 PWL(0 0 1.200000e-09 0 1.210000e-09 0.7)" in lines
    assert not any("pin_kit" in line for line in lines)


def test_held_kit_pins_hold_the_inverter_input_opposite():
    lines = pins.pin_cell_lines(FIGURES, ["SIGN"], ["M7", "F1", "C4", "F0"], VDD, held={"M7": 1, "C4": 0, "F0": 1},
                                ready=1.2e-9)
    assert "AOUT_M7 [d_M7_N d_ready] d_M7_A pin_kit_held_high" in lines
    assert "AOUT_C4 [d_C4_N d_waiting] d_C4_A pin_kit_held_low" in lines
    assert ".model pin_kit_held_high d_and rise_delay=1p fall_delay=1p input_load=1f" in lines
    assert ".model pin_kit_held_low d_or rise_delay=1p fall_delay=1p input_load=1f" in lines
    bridge = lines.index("APINKIT")
    assert lines[bridge:bridge + 4] == ["APINKIT", "+ [d_M7_A d_C4_A]", "+ [M7_A C4_A]", "+ to_kit"]
    assert not any(line.startswith(("RPIN_C", "RPIN_M")) for line in lines)
    assert "AOUT_F0 [d_F0_N d_ready] d_F0 pin_held_high" in lines


def test_start_levels_of_held_pins():
    assert pins.pin_start_lines({"C4": 0, "M7": 1, "EN": 1, "F3": 0}, VDD) == [
        ".ic v(C4)=0 v(C4_A)=0.7", ".ic v(M7)=0.7 v(M7_A)=0", ".ic v(EN)=0.7 v(EN_D)=0.7", ".ic v(F3)=0 v(F3_D)=0"]
    assert pins.pin_start_lines({}, VDD) == []
    with pytest.raises(pins.PinLoadError, match="no load kind"):
        pins.pin_start_lines({"Q0": 1}, VDD)
    with pytest.raises(pins.PinLoadError, match="0 or 1"):
        pins.pin_start_lines({"C4": 0.5}, VDD)


def test_no_held_pins_leave_the_lines_as_they_were():
    assert pins.pin_cell_lines(FIGURES, ["SIGN"], ["F0"], VDD, held={}) == pins.pin_cell_lines(FIGURES, ["SIGN"],
                                                                                                ["F0"], VDD)


@pytest.mark.parametrize("held, ready, match", [({"Q0": 1}, 1e-9, "not outputs"), ({"F0": 2}, 1e-9, "0 or 1"),
                                                ({"F0": 1}, 0.0, "release time")])
def test_held_pins_garbled(held, ready, match):
    with pytest.raises(pins.PinLoadError, match=match):
        pins.pin_cell_lines(FIGURES, ["SIGN"], ["F0"], VDD, held=held, ready=ready)


def test_pin_cell_lines_need_every_figure():
    for name in set(FIGURES) - {"flop_clock_cap_ff"}:
        partial = {key: value for key, value in FIGURES.items() if key != name}
        with pytest.raises(KeyError):
            pins.pin_cell_lines(partial, ["SIGN"], ["F0"], VDD)


def test_serializer_lines_hold_four_flops_a_side():
    assert pins.serializer_lines(FIGURES) == ["CFLOP_P OUTP 0 1.8792f", "CFLOP_N OUTN 0 1.8792f"]


def test_environment_needs_the_corner(monkeypatch, tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    assert pins.environment()["vdd"] == pytest.approx(0.7)
    monkeypatch.setenv("SIGNOFF_VDD", "0,7")
    with pytest.raises(pins.PinLoadError, match="not a number"):
        pins.environment()
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(pins.PinLoadError, match="SIGNOFF_VDD"):
        pins.environment()
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    netlist.unlink()
    with pytest.raises(pins.PinLoadError, match="missing file"):
        pins.environment()


# ---------------------------------------------------------------------------
# Output pin kinds
# ---------------------------------------------------------------------------

def test_every_output_pin_has_a_kind():
    outputs = ["EN", "C0", "C1", "C2", "C3", "C4"] + [f"M{i}" for i in range(8)] + [f"F{i}" for i in range(64)]
    kinds = {name: pins.kind_of(name) for name in outputs + ["S0", "S1", "S2", "RSTB"] + [f"T{i}" for i in range(6)]}
    assert kinds["F63"] == "F" and kinds["S2"] == "S" and kinds["C4"] == "C4" and kinds["RSTB"] == "RSTB"
    assert kinds["T5"] == "T"
    assert set(kinds.values()) == set(pins.PIN_KINDS)
    for stray in ("Q0", "C5", "M8", "F", "S", "S3", "S10", "F64", "F01", "T6", "T", "LAPA1"):
        with pytest.raises(pins.PinLoadError, match="no load kind"):
            pins.kind_of(stray)


def test_a_new_bus_kind_takes_its_numbered_pins(monkeypatch):
    monkeypatch.setitem(pins.PIN_KINDS, "U", ["XUNIT_{copy} {pin} VDD 0 unit_load"])
    monkeypatch.setitem(pins.BUSES, "U", 4)
    assert [pins.kind_of(f"U{bit}") for bit in range(4)] == ["U"] * 4
    with pytest.raises(pins.PinLoadError, match="no load kind"):
        pins.kind_of("U4")


def test_bank_loads_put_the_pin_on_its_own_bit_of_three_banks():
    loads = pins.PIN_KINDS["C4"]
    banks = [line.format(copy="C4_REAL", pin="PIN") for line in loads if "dco_coarse" in line]
    assert banks == [f"XCOARSE{index}_C4_REAL 0 0 VDD VDD VDD VDD PIN VMID_C4_REAL VDD dco_coarse" for index in range(3)]
    medium = [line.format(copy="M0_KEPT", pin="PIN") for line in pins.PIN_KINDS["M0"] if "dco_medium" in line]
    assert medium[0] == "XMEDIUM0_M0_KEPT 0 0 PIN VDD VDD VDD VDD VDD VDD VDD VMID_M0_KEPT VDD dco_medium"


def test_each_kind_drives_through_its_own_replacement():
    lines = pins.pin_cell_lines(KIND_FIGURES, ["SIGN"], ["M6", "M5", "F0", "F1", "C4"], VDD)
    assert "AOUT_M6 d_M6_N d_M6 pin_out_m6" in lines
    assert "AOUT_M5 d_M5_N d_M5 pin_out_m5" in lines
    assert "AOUT_F0 d_F0_N d_F0 pin_out" in lines
    assert ".model pin_out_m5 d_inverter rise_delay=1.000p fall_delay=1.000p input_load=1f" in lines
    assert "+ t_rise=96.400p t_fall=61.700p input_load=1f" in lines
    bridges = [index for index, line in enumerate(lines) if line.startswith("APIN")]
    assert [lines[index] for index in bridges] == ["APIN_M6", "APIN_M5", "APIN", "APINKIT"]
    assert lines[bridges[1]:bridges[1] + 4] == ["APIN_M5", "+ [d_M5]", "+ [M5_D]", "+ to_pin_m5"]
    assert lines[bridges[2]:bridges[2] + 4] == ["APIN", "+ [d_F0 d_F1]", "+ [F0_D F1_D]", "+ to_pin"]


def test_kit_kinds_keep_the_kit_inverter():
    assert pins.KIT == ["C4", "M7"]
    lines = pins.pin_cell_lines(FIGURES, ["SIGN"], ["C4", "M7", "F0"], VDD)
    assert lines[-4:] == ["APINKIT", "+ [d_C4_N d_M7_N]", "+ [C4_A M7_A]", "+ to_kit"]
    assert {"XPIN_M7 0 VDD_PIN M7_A M7 INVx1_ASAP7_75t_R", "XPIN_C4 0 VDD_PIN C4_A C4 INVx1_ASAP7_75t_R",
            "CW_C4_A C4_A 0 {0.15f*cap_scale}", "VPINKIT VDD_PIN 0 0.7",
            ".model to_kit dac_bridge out_low=0 out_high=0.7 out_undef=0.7",
            "+ t_rise=20p t_fall=20p input_load=1f"} <= set(lines)
    assert not any(line.startswith(("AOUT_C4", "RPIN_C4")) for line in lines)
    assert not any("to_kit" in line for line in pins.pin_cell_lines(FIGURES, ["SIGN"], ["F0"], VDD))


def test_check_deck_drives_kit_kinds_as_the_lock_deck():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    fitted = {f"pin_{kind.lower()}_{figure}_{edge}_ps": 5.0 for kind in pins.FITTED
              for figure in ("gate_delay", "bridge") for edge in ("rise", "fall")}
    lines = pins.kind_check_deck(env, VDD, FIGURES | fitted)
    assert "APIN_C4 [d_stim] [PIN_C4_A] to_kit" in lines
    assert "XPIN_PIN_C4 0 VDD PIN_C4_A PIN_C4_KEPT INVx1_ASAP7_75t_R" in lines
    assert "RPIN_M5 PIN_M5_D PIN_M5_KEPT 2345" in lines
    assert "RPIN_C3 PIN_C3_D PIN_C3_KEPT 2345" in lines
    assert not any(line.startswith(("RPIN_C4", "RPIN_M7", "AOUT_C4", "AOUT_M7")) for line in lines)
    assert sum(line.startswith(".model to_kit ") for line in lines) == 1


def test_a_kind_without_its_figures_fails():
    with pytest.raises(KeyError, match="pin_m5"):
        pins.pin_cell_lines(FIGURES, ["SIGN"], ["M5"], VDD)


def test_fitted_drive_keeps_delay_and_edge_where_it_can():
    tau = 2 * PS
    ramp, added = pins.fitted_drive(12 * PS, 7 * PS, tau)
    assert ramp == pytest.approx(pins.ramp_length(7 * PS, tau), rel=1e-6, abs=0)
    assert added == pytest.approx(pins.gate_delay(12 * PS, tau, ramp), rel=1e-6, abs=0)


def test_fitted_drive_keeps_the_delay_on_a_heavy_pin():
    tau = 30 * PS
    delay, edge = 36 * PS, 53 * PS
    ramp, added = pins.fitted_drive(delay, edge, tau)
    assert added == pins.MIN_GATE_DELAY
    lag, width = pins.ramp_response(ramp, tau)
    assert added + ramp / 2 + lag == pytest.approx(pins.BRIDGE_EDGE / 2 + delay, abs=1e-3 * PS)
    assert width < edge
    assert pins.fitted_drive(2 * delay, edge, tau)[1] > pins.MIN_GATE_DELAY


def test_fitted_drive_rejects_a_resistance_slower_than_the_driver():
    with pytest.raises(pins.PinLoadError, match="resistance alone"):
        pins.fitted_drive(5 * PS, 60 * PS, 30 * PS)


def test_kind_fit_aims_past_a_late_and_slow_replacement():
    targets = {f"pin_{kind.lower()}_{figure}": value for kind in pins.FITTED for figure, value in
               (("load_rise_ff", 1.0), ("load_fall_ff", 1.0), ("delay_rise_ps", 12.0), ("delay_fall_ps", 9.0),
                ("edge_rise_ps", 7.0), ("edge_fall_ps", 6.0))}
    plain = pins.kind_fit(targets, 2000.0)
    trimmed = pins.kind_fit(targets, 2000.0, {("M0", "rise"): (1e-12, 1.0), ("M3", "fall"): (0.0, 0.9),
                                              ("RSTB", "rise"): (0.0, 1.1)})
    assert trimmed["pin_m0_gate_delay_rise_ps"] == pytest.approx(plain["pin_m0_gate_delay_rise_ps"] - 1.0, abs=1e-6)
    assert trimmed["pin_m0_bridge_rise_ps"] == plain["pin_m0_bridge_rise_ps"]
    assert trimmed["pin_m3_bridge_fall_ps"] > plain["pin_m3_bridge_fall_ps"]
    assert trimmed["pin_rstb_bridge_rise_ps"] < plain["pin_rstb_bridge_rise_ps"]
    assert trimmed["pin_m0_bridge_fall_ps"] == plain["pin_m0_bridge_fall_ps"]
    assert "pin_c3_bridge_rise_ps" in plain and not any(name.startswith(("pin_c4", "pin_m7")) for name in plain)


@pytest.mark.parametrize("rise, fall", [(1.0, 1.2), (1.2, 1.0)])
def test_kind_fit_drives_each_edge_into_its_own_load(rise, fall):
    targets = {f"pin_{kind.lower()}_{figure}": value for kind in pins.FITTED for figure, value in
               (("load_rise_ff", rise), ("load_fall_ff", fall), ("delay_rise_ps", 12.0), ("delay_fall_ps", 9.0),
                ("edge_rise_ps", 7.0), ("edge_fall_ps", 6.0))}
    fitted = pins.kind_fit(targets, 2000.0)
    for edge, load, delay, width in (("rise", rise, 12, 7), ("fall", fall, 9, 6)):
        ramp, added = pins.fitted_drive(delay * PS, width * PS, 2000.0 * load * FF)
        assert fitted[f"pin_s_bridge_{edge}_ps"] == pytest.approx(ramp / PS, rel=1e-9)
        assert fitted[f"pin_s_gate_delay_{edge}_ps"] == pytest.approx(added / PS, rel=1e-9)
    mean = pins.fitted_drive(12 * PS, 7 * PS, 2000.0 * 1.1 * FF)[0] / PS
    assert fitted["pin_s_bridge_rise_ps"] != pytest.approx(mean, rel=1e-3)


# ---------------------------------------------------------------------------
# Recorded output pin runs at typical
# ---------------------------------------------------------------------------
# The two runs come from pin_loads.py --record at typical. Running the decks
# needs the kit cells that signoff supplies, so the tests read the record.

def recorded(side):
    path = CASES / f"pin_kinds_typical_{side}.csv.gz"
    with gzip.open(path, "rt") as stream:
        names = stream.readlines()[1][2:].split()
    table = np.loadtxt(path)
    return {name: (table[:, 0], table[:, index]) for index, name in enumerate(names) if index}


def test_recorded_loads_and_drives():
    targets = pins.kind_targets(recorded("real"), VDD)
    assert targets["pin_c4_load_ff"] == pytest.approx(12.48, rel=0.02)
    assert targets["pin_c4_load_ff"] == pytest.approx(2 * targets["pin_c3_load_ff"], rel=0.05)
    assert targets["pin_m0_load_ff"] == pytest.approx(0.25, rel=0.05)
    assert targets["pin_en_load_ff"] == pytest.approx(5.1, rel=0.05)
    assert targets["pin_c4_delay_rise_ps"] == pytest.approx(70.5, abs=0.5)
    assert targets["pin_c4_edge_fall_ps"] == pytest.approx(53.0, abs=0.5)
    assert targets["pin_s_delay_fall_ps"] == pytest.approx(6.8, abs=0.3)


def test_recorded_load_of_each_edge():
    targets = pins.kind_targets(recorded("real"), VDD)
    assert targets["pin_rstb_load_rise_ff"] == pytest.approx(0.504, rel=0.005)
    assert targets["pin_rstb_load_fall_ff"] == pytest.approx(0.520, rel=0.005)
    assert targets["pin_en_load_rise_ff"] == pytest.approx(5.164, rel=0.005)
    assert targets["pin_en_load_fall_ff"] == pytest.approx(5.044, rel=0.005)
    assert targets["pin_s_load_rise_ff"] == pytest.approx(0.2149, rel=0.005)
    assert targets["pin_s_load_fall_ff"] == pytest.approx(0.2147, rel=0.005)
    assert targets["pin_rstb_load_ff"] == pytest.approx((0.504 + 0.520) / 2, rel=0.005)


def scaled_load_current(run, kind, edge, factor):
    """The recorded run with one kind's load current scaled over one edge's window."""
    name = f"i(vload_{kind.lower()})"
    t, current = run[name]
    fall = t >= pins.KIND_SECOND - 10 * PS
    run[name] = (t, current * np.where(fall if edge == "fall" else ~fall, factor, 1.0))
    return run


@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_recorded_asymmetric_load_is_kept_and_fitted_per_edge(edge, other):
    plain = pins.kind_targets(recorded("real"), VDD)
    targets = pins.kind_targets(scaled_load_current(recorded("real"), "S", edge, 1.12), VDD)
    assert targets[f"pin_s_load_{edge}_ff"] == pytest.approx(1.12 * plain[f"pin_s_load_{edge}_ff"], rel=1e-6)
    assert targets[f"pin_s_load_{other}_ff"] == pytest.approx(plain[f"pin_s_load_{other}_ff"], rel=1e-5)

    fitted, before = pins.kind_fit(targets, 2345.0), pins.kind_fit(plain, 2345.0)
    ramp, added = pins.fitted_drive(targets[f"pin_s_delay_{edge}_ps"] * PS, targets[f"pin_s_edge_{edge}_ps"] * PS,
                                    2345.0 * targets[f"pin_s_load_{edge}_ff"] * FF)
    assert fitted[f"pin_s_bridge_{edge}_ps"] == pytest.approx(ramp / PS, rel=1e-9)
    assert fitted[f"pin_s_gate_delay_{edge}_ps"] == pytest.approx(added / PS, rel=1e-9)
    assert fitted[f"pin_s_gate_delay_{edge}_ps"] < before[f"pin_s_gate_delay_{edge}_ps"] - 0.03
    assert fitted[f"pin_s_bridge_{other}_ps"] == pytest.approx(before[f"pin_s_bridge_{other}_ps"], rel=1e-4)
    assert fitted["pin_rstb_bridge_rise_ps"] == before["pin_rstb_bridge_rise_ps"]


@pytest.mark.parametrize("garble, match", [
    (lambda t, current: (t, -current), "pin_s_load: .*swapped"),
    (lambda t, current: (t, np.where(np.abs(t - 650 * PS) < 5 * PS, np.nan, current)), "non-finite"),
    (lambda t, current: (t, np.zeros_like(current)), "pin_s_load: .*swapped"),
])
def test_recorded_load_fails_on_a_garbled_current(garble, match):
    run = recorded("real")
    run["i(vload_s)"] = garble(*run["i(vload_s)"])
    with pytest.raises(pins.PinLoadError, match=match):
        pins.kind_targets(run, VDD)


def test_recorded_load_needs_every_current():
    run = recorded("real")
    del run["i(vload_rstb)"]
    with pytest.raises(pins.PinLoadError, match="i\\(vload_rstb\\)"):
        pins.kind_targets(run, VDD)


def test_recorded_check_of_every_kind():
    figures = pins.kind_check(recorded("real"), recorded("kept"), VDD)
    assert {name for name in figures} == {f"check_{kind.lower()}_{figure}" for kind in pins.PIN_KINDS
                                          for figure in ("delay_ps", "edge_pct")}
    assert max(figures[f"check_{kind.lower()}_delay_ps"] for kind in pins.PIN_KINDS) < pins.CHECK_DELAY / PS
    assert figures["check_c4_edge_pct"] < 0.5 and figures["check_m7_edge_pct"] < 0.5
    assert figures["check_m6_edge_pct"] == pytest.approx(4.4, abs=0.5)
    assert figures["check_c3_delay_ps"] == pytest.approx(0.47, abs=0.05)
    assert figures["check_f_edge_pct"] == pytest.approx(9.5, abs=0.5)


@pytest.mark.parametrize("kind, shift, miss", [("C4", 3e-12, "3.02"), ("M6", 3e-12, "3.06"), ("RSTB", -3e-12, "3.00")])
def test_recorded_check_fails_on_a_shifted_replacement(kind, shift, miss):
    kept = recorded("kept")
    name = f"v(pin_{kind.lower()}_kept)"
    t, v = kept[name]
    kept[name] = (t, np.interp(t - shift, t, v))
    with pytest.raises(pins.PinLoadError, match=f": {kind} by {miss} ps"):
        pins.kind_check(recorded("real"), kept, VDD)


def test_recorded_check_fails_on_a_doubled_edge():
    kept = recorded("kept")
    t, v = kept["v(pin_m6_kept)"]
    middle = float(pins.waveform.crossings(t, v, VDD / 2, "rise")[0])
    near = np.abs(t - middle) < 200 * PS
    kept["v(pin_m6_kept)"] = (t, np.where(near, np.interp(middle + (t - middle) / 2, t, v), v))
    with pytest.raises(pins.PinLoadError, match="M6 by"):
        pins.kind_check(recorded("real"), kept, VDD)


def test_recorded_check_needs_every_kind():
    kept = recorded("kept")
    del kept["v(pin_en_kept)"]
    with pytest.raises(pins.PinLoadError, match="pin_en_kept"):
        pins.kind_check(recorded("real"), kept, VDD)
