# ---------------------------------------------------------------------------
# test_crossings.py   Crossing-run record from signoff's output
# ---------------------------------------------------------------------------
import pytest

from tools.crossings import CrossingError, outcome, record

PRINTED = ("block_refbuf slow_cold: ref_delay_rise_ps=17.317, power_uw=0.42014\n"
           "Not a sign-off. Schematic of INVx1_ASAP7_75t_R; runs in build/signoff\n")
CORNERS = [{"name": "slow_cold", "process": "ss", "vdd": 0.665, "temp": -40, "params": {"res_scale": 1.2}},
           {"name": "fast_hot_low", "process": "ff", "vdd": 0.665, "temp": 125, "params": {"res_scale": 0.8}}]


def test_figures_are_read_from_the_result_line():
    figures, failure = outcome(PRINTED, "block_refbuf", "slow_cold", 0)
    assert figures == {"ref_delay_rise_ps": 17.317, "power_uw": 0.42014} and failure == ""


def test_a_failed_run_keeps_its_reason():
    text = "block_tdc fast_hot_low: the command of bench block_tdc exited with 1: ngspice failed\n"
    figures, failure = outcome(text, "block_tdc", "fast_hot_low", 1)
    assert figures == {} and failure.startswith("the command of bench block_tdc exited with 1")


def test_figures_with_a_failing_exit_are_a_failure():
    figures, failure = outcome(PRINTED, "block_refbuf", "slow_cold", 1)
    assert figures == {} and "ref_delay_rise_ps" in failure


@pytest.mark.parametrize("text", ["", PRINTED + PRINTED, "block_refbuf typical: a=1\n"])
def test_a_missing_or_doubled_result_line_fails(text):
    with pytest.raises(CrossingError):
        outcome(text, "block_refbuf", "slow_cold", 0)


def test_the_record_holds_every_run_and_failure():
    results = {("block_refbuf", "slow_cold"): ({"power_uw": 0.42}, ""),
               ("block_refbuf", "fast_hot_low"): ({}, "ngspice failed")}
    text = record(results, CORNERS, ["block_refbuf"], "0123abc")
    assert "on commit 0123abc" in text
    assert "| slow_cold | ran | 0.42 |" in text
    assert "| fast_hot_low | ngspice failed |  |" in text
