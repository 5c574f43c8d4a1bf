# ---------------------------------------------------------------------------
# test_settle_captures.py   Capture classes and TDC words of the settle bench
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from bench_module import load
from blare.logic import word_for

settle = load("settle_bench", "benches", "settle", "run.py")

VDD = 0.7


# ---------------------------------------------------------------------------
# Class counts
# ---------------------------------------------------------------------------
def test_counts_each_class_by_its_number():
    counts = settle.capture_counts(np.array([0, 3, 3, 1, 2, 0, 0, 3]))
    assert counts == {"valid": 3, "saturated": 1, "none": 1, "corrupt": 3}


def test_counts_do_not_depend_on_order():
    forward = settle.capture_counts(np.array([1, 1, 2, 3, 0]))
    backward = settle.capture_counts(np.array([0, 3, 2, 1, 1]))
    assert forward == backward == {"valid": 1, "saturated": 2, "none": 1, "corrupt": 1}


@pytest.mark.parametrize("classes", [[], [0, 4], [-1, 0], [0.0, 1.0], [[0, 1]]])
def test_garbled_classes_fail(classes):
    with pytest.raises(settle.BenchError):
        settle.capture_counts(np.array(classes))


# ---------------------------------------------------------------------------
# TDC words from the waveforms
# ---------------------------------------------------------------------------
def stepped(level_before, level_after):
    """A node that switches between 1.0 and 1.01 ns."""
    t = np.array([0.0, 1.0e-9, 1.01e-9, 3.0e-9])
    return t, np.array([level_before, level_before, level_after, level_after]) * VDD


LAP_NODES = ["lapa1", "lapa2", "lapb1", "lapb2"]


def tdc_data(sign, samples, laps, done):
    """Outputs idle before 1 ns and holding the word after it."""
    data = {"sign": stepped(1, sign), "done": stepped(0, done)}
    data |= {f"q{i}": stepped(0, (samples >> i) & 1) for i in range(16)}
    data |= {name: stepped(1, (laps >> i) & 1) for i, name in enumerate(LAP_NODES)}
    return data


def test_words_read_each_bit_in_its_place():
    data = tdc_data(0, 0x0030, 0b0110, 1)
    words = settle.tdc_words(data, np.array([0.5e-9, 2.0e-9]), VDD)
    assert words == [(1, 0x0000, 0b1111, 0), (0, 0x0030, 0b0110, 1)]


def test_words_without_a_tdc_output_fail():
    data = tdc_data(1, 0x0018, 0, 1)
    del data["q7"]
    with pytest.raises(settle.BenchError, match="Q7"):
        settle.tdc_words(data, np.array([2.0e-9]), VDD)


# ---------------------------------------------------------------------------
# Cycle table
# ---------------------------------------------------------------------------
def test_cycle_rows_decode_each_word_at_the_offset(tmp_path):
    words = [(1, *word_for(6), 1), (1, *word_for(3), 1), (0, *word_for(21), 1)]
    path = tmp_path / "cycles.csv"
    settle.write_cycles(path, [3.25, 1.5, -9.0], [False, True, True], words, 4, ["valid", "corrupt"])
    rows = path.read_text().splitlines()
    assert rows == [
        "cycle,error_ps,lock,sign,samples,laps,done,raw,class,logic_class",
        "0,3.2500,0,1,0xff80,12,1,6,valid,valid",
        "1,1.5000,1,1,0xfff0,12,1,,corrupt,corrupt",
        "2,-9.0000,1,0,0x003f,0,1,21,valid,",
    ]


# ---------------------------------------------------------------------------
# Sweep through zero
# ---------------------------------------------------------------------------
def conversion(sign, raw):
    return (sign, *word_for(raw), 1)


def test_smallest_raw_of_either_sign_in_either_order():
    words = [conversion(1, 5), conversion(1, 4), conversion(1, 3), conversion(0, 4), conversion(0, 5)]
    assert settle.smallest_raw(words) == 3
    assert settle.smallest_raw(words[::-1]) == 3
    early = [conversion(1, 4), conversion(0, 3), conversion(0, 6)]
    assert settle.smallest_raw(early) == 3
    assert settle.smallest_raw(early[::-1]) == 3


def test_smallest_raw_skips_captures_that_did_not_convert():
    words = [conversion(1, 4), (1, 0xFFFF, 0xF, 1), (0, *word_for(2), 0), (1, 0x0F0F, 0, 1), conversion(0, 5)]
    assert settle.smallest_raw(words) == 4


@pytest.mark.parametrize("words", [[], [conversion(1, 4), conversion(1, 3)], [conversion(0, 4), (1, 0xFFFF, 0xF, 1)]])
def test_sweep_without_both_signs_fails(words):
    with pytest.raises(settle.BenchError):
        settle.smallest_raw(words)


def test_sweep_plan_at_the_fast_fit():
    # 0.3856 MHz a fine code at 4.99984 GHz and a 1.684 ps step: two codes
    # move FB 0.391 ps a cycle against REF.
    codes, rate, cycles = settle.sweep_plan(4.99984e9, 0.3856e6, 1.684)
    assert codes == 2
    assert rate == pytest.approx(-0.391e-12, abs=0.002e-12)
    assert cycles == 19


def test_sweep_plan_takes_up_a_slow_oscillator():
    # 1.02 MHz slow at slow: two codes of 1.333 MHz, not one, so that FB
    # still passes REF near 0.3 LSB a cycle.
    codes, rate, cycles = settle.sweep_plan(4.998982e9, 1.3334e6, 3.28)
    assert codes == 2
    assert rate == pytest.approx(-1.055e-12, abs=0.002e-12)
    assert cycles == 14


def test_sweep_plan_that_leaves_fb_behind_fails():
    with pytest.raises(settle.BenchError):
        settle.sweep_plan(4.972e9, 20e6, 0.1)
