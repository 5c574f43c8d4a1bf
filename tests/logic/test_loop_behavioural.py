# ---------------------------------------------------------------------------
# test_loop_behavioural.py   Tests of the behavioural closed-loop bench
# ---------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from blare import logic

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "lock" / "loop_behavioural.py"

specification = importlib.util.spec_from_file_location("loop_behavioural", SCRIPT)
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)


# ---------------------------------------------------------------------------
# Expected TDC code
# ---------------------------------------------------------------------------
def test_expected_code_known_answers():
    # 40 ps plus the 16.25 ps offset pulse is 22.5 steps, raw 21
    assert bench.expected_code(40e-12, 5) == 16
    assert bench.expected_code(-40e-12, 5) == -16
    assert bench.expected_code(0.0, 5) == 0
    assert bench.expected_code(1.2e-12, 5) == 0
    assert bench.expected_code(-1.2e-12, 5) == 0
    assert bench.expected_code(1.3e-12, 5) == 1
    assert bench.expected_code(-1.3e-12, 5) == -1


def test_expected_code_saturates_with_sign():
    assert bench.expected_code(103.0e-12, 5) == 41
    assert bench.expected_code(104.0e-12, 5) == 42
    assert bench.expected_code(107.0e-12, 5) == 48
    assert bench.expected_code(-500e-12, 5) == -48


def test_expected_code_on_a_boundary_is_undecided():
    assert bench.expected_code(1.25e-12, 5) is None


def test_expected_code_rejects_garbage():
    with pytest.raises(ValueError):
        bench.expected_code(math.nan, 5)
    with pytest.raises(ValueError):
        bench.expected_code("late", 5)


# ---------------------------------------------------------------------------
# Words from bit waveforms
# ---------------------------------------------------------------------------
def bits(values, times, width, name):
    """Bit waveforms holding values[k] from times[k], with 10 ps edges."""
    t = [0.0]
    for when in times[1:]:
        t += [when - 10e-12, when]
    t.append(times[-1] + 1e-9)
    waves = {}
    for i in range(width):
        levels = [(value >> i) & 1 for value in values]
        v = [levels[0]]
        for k in range(1, len(levels)):
            v += [levels[k - 1], levels[k]]
        v.append(levels[-1])
        waves[f"{name}{i}"] = (np.array(t), 0.7 * np.array(v, dtype=float))
    return waves


def test_sample_word_reads_both_signs():
    values = [0b0001_0000, 0b1111_0000, 0b0000_0011]
    waves = bits(values, [0.0, 1e-9, 2e-9], 8, "CODE")
    assert list(bench.sample_word(waves, "CODE", 8, [0.5e-9, 1.5e-9, 2.5e-9], signed=True)) == [16, -16, 3]
    assert list(bench.sample_word(waves, "CODE", 8, [1.5e-9])) == [240]


def test_sample_word_needs_every_bit():
    waves = bits([5], [0.0], 7, "FINE")
    del waves["FINE6"]
    with pytest.raises(ValueError):
        bench.sample_word(waves, "FINE", 7, [0.5e-9])


def test_sample_word_refuses_times_outside_the_run():
    waves = bits([5], [0.0], 7, "FINE")
    with pytest.raises(ValueError):
        bench.sample_word(waves, "FINE", 7, [5e-9])


# ---------------------------------------------------------------------------
# Log and deck parsing
# ---------------------------------------------------------------------------
def test_presets_from_log():
    text = "noise\nblare_cosim: presets medium=131 offset=5 loop_enable=1\nmore\n"
    assert bench.presets_from_log(text) == {"medium": 131, "offset": 5, "loop_enable": 1}


def test_presets_from_log_fails_when_missing_or_garbled():
    with pytest.raises(bench.BenchError):
        bench.presets_from_log("no preset line here\n")
    with pytest.raises(bench.BenchError):
        bench.presets_from_log("blare_cosim: presets medium=lots\n")


def test_stop_time():
    assert bench.stop_time(".tran 4p 480n 0 4p\n") == pytest.approx(480e-9)
    with pytest.raises(bench.BenchError):
        bench.stop_time(".op\n")
    with pytest.raises(bench.BenchError):
        bench.spice_number("4 ps")


# ---------------------------------------------------------------------------
# Whole run
# ---------------------------------------------------------------------------
# The behavioural deck still lists the wrapper's elements as they were before
# the lap counters and the trim outputs, so this run stays a known miss until
# the deck follows the new element order.
@pytest.mark.xfail(strict=True, reason="benches/lock/loop_behavioural.py lists the old element order of blare_cosim")
def test_behavioural_loop_settles_and_locks(tmp_path):
    presets, figures = bench.run(tmp_path / "run")
    observed = bench.observe(tmp_path / "run")

    # The first errors follow the 40 ps step and the preset 0.4 MHz offset,
    # 0.256 ps a cycle, until the second capture moves the DCO. The loop
    # closes two cycles after reset, once the start bit is across.
    assert observed["errors"][:3] * 1e12 == pytest.approx([40.512, 40.768, 41.024], abs=2e-3)
    assert figures["code_mismatches"] == 0
    assert figures["invalid_captures"] == 0 and figures["rail_cycles"] == 0
    assert figures["slips"] == 0
    assert figures["settle_cycles"] < 40
    assert abs(figures["static_error_ps"]) < 2.5
    assert figures["locked"] == 1 and figures["loss_of_lock"] == 0

    # every fine code is the Python filter's answer to the codes seen, the
    # first capture after start skipped
    model = logic.Filter(kp=presets["kp"], ki=presets["ki"], medium_step=presets["medium_step"],
                         integral=presets["fine_start"], medium=presets["medium"])
    expected = [model.step(int(code), update=k > 0)[1] for k, code in enumerate(observed["codes"])]
    assert list(observed["fines"]) == expected
