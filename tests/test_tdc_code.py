# ---------------------------------------------------------------------------
# test_tdc_code.py   Raw reading and TDC bench figures
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from blare.logic import word_for
from blare.tdc_code import read_raw
from bench_module import load
OFFSET = 7
STEP = 2.0


def bench():
    return load("tdc_bench", "benches", "tdc", "run.py")


# ---------------------------------------------------------------------------
# Binary raw files
# ---------------------------------------------------------------------------

def write_raw(path, names, table, points=None):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(table)}",
              "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(table, dtype="<f8").tobytes())


def test_read_raw_known_values(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(Q0)", "v(done)"], [[0, 0.1, 0.7], [1e-12, 0.6, 0.0], [2e-12, 0.7, 0.2]])
    waves = read_raw(path)
    assert list(waves) == ["time", "v(q0)", "v(done)"]
    assert waves["v(q0)"][1] == pytest.approx(0.6)
    assert waves["v(done)"][2] == pytest.approx(0.2)


def test_read_raw_rejects_short_and_missing_files(tmp_path):
    path = tmp_path / "short.raw"
    write_raw(path, ["time", "v(q0)"], [[0, 0.1], [1e-12, 0.6]], points=5)
    with pytest.raises(ValueError):
        read_raw(path)
    with pytest.raises(ValueError):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(ValueError):
        read_raw(tmp_path / "text.raw")


# ---------------------------------------------------------------------------
# Captured words
# ---------------------------------------------------------------------------

def word(error_ps, raw=None, sign=None, samples=None, lap=None, done=None, skew=-2.0):
    """A capture of a 2 ps TDC with offset 7: raw codes to 47, then a pulse still on the line."""
    sign = int(error_ps > 0) if sign is None else sign
    if raw is None:
        raw = OFFSET + int(abs(error_ps) // STEP)
    toggles, laps = word_for(raw)
    samples = toggles if samples is None else samples
    lap = laps if lap is None else lap
    if done is None:
        done = 1 if raw < 48 else 0
    return {"ramp": "fine", "error_ps": error_ps, "set_ps": error_ps - skew, "sign": sign, "samples": samples, "lap": lap, "done": done,
            "reset_clean": True}


def ramp(positive=82.0, negative=82.0):
    """Valid codes up to raw 47 (80 ps), saturated from positive and negative ps on."""
    rows = []
    for size in np.arange(1.0, 160.0, 1.5):
        for side, edge in ((1, positive), (-1, negative)):
            rows.append(word(side * size, raw=48 if size >= edge else min(47, OFFSET + int(size // STEP))))
    return rows


# ---------------------------------------------------------------------------
# Bench figures
# ---------------------------------------------------------------------------

def test_judge_passes_a_clean_ramp():
    assert bench().judge(ramp(), OFFSET, STEP) == ([], [], [])


def test_judge_counts_corrupt_and_backward_codes_inside_the_range():
    rows = ramp()
    rows[10]["samples"] = 0x5555
    rows[20]["samples"] = 0x00f0
    near = [row for row in rows if 30 < row["error_ps"] < 40]
    near[1]["samples"], near[1]["lap"] = word_for(OFFSET + 2)
    invalid, wrong, backward = bench().judge(rows, OFFSET, STEP)
    assert len(invalid) == 2
    assert wrong == []
    assert [row["error_ps"] for row in backward] == [32.5]


def test_judge_catches_a_wrong_sign_and_a_latched_ring_read_as_a_code():
    rows = ramp()
    far = [row for row in rows if row["error_ps"] > 120]
    far[0]["sign"] = 0
    samples, laps = word_for(OFFSET)
    far[1].update(samples=samples, lap=laps, done=1)
    invalid, wrong, backward = bench().judge(rows, OFFSET, STEP)
    assert invalid == [] and backward == []
    assert len(wrong) == 2


def test_judge_takes_a_latched_ring_as_saturated():
    rows = ramp()
    for row in rows:
        if abs(row["error_ps"]) > 120:
            row.update(samples=0, lap=0, done=0)
    assert bench().judge(rows, OFFSET, STEP) == ([], [], [])


def test_judge_counts_a_latched_ring_without_the_line_level_as_wrong():
    rows = ramp()
    far = [row for row in rows if row["error_ps"] > 120]
    far[0].update(samples=0, lap=0, done=1)
    invalid, wrong, backward = bench().judge(rows, OFFSET, STEP)
    assert invalid == [] and backward == [] and wrong == [far[0]]


def test_reach_is_the_nearer_side_in_either_order():
    tdc = bench()
    shorter_negative = tdc.reach(ramp(positive=100.0, negative=85.0), OFFSET, STEP)
    shorter_positive = tdc.reach(ramp(positive=85.0, negative=100.0), OFFSET, STEP)
    assert shorter_negative == pytest.approx(shorter_positive)
    assert shorter_negative == pytest.approx(84.25 / STEP)


def test_reach_needs_saturation_on_both_sides():
    rows = [row for row in ramp() if row["error_ps"] < 0 or row["error_ps"] < 80]
    with pytest.raises(ValueError):
        bench().reach(rows, OFFSET, STEP)


def test_smallest_raw_takes_the_least_near_zero_in_either_order():
    tdc = bench()
    rows = [word(-1.0, raw=9), word(0.5, raw=8), word(30.0, raw=5)]
    assert tdc.smallest_raw(rows, 4.0) == 8
    assert tdc.smallest_raw(rows[::-1], 4.0) == 8


def test_smallest_raw_fails_without_a_valid_conversion():
    with pytest.raises(RuntimeError):
        bench().smallest_raw([word(0.5, samples=0, lap=7, done=0)], 4.0)


def test_resolution_is_the_widest_gap_in_lsb():
    errors = [-10.0, -9.0, -6.0, 0.0, 1.0, 2.0, 50.0]
    assert bench().resolution(errors, 2.0, 5) == pytest.approx(3.0)
    assert bench().resolution(errors, 2.0, 30) == pytest.approx(24.0)


def test_dealt_runs_each_hold_an_ascending_ramp():
    shares = bench().dealt([5.0, -1.0, 3.0, 0.0, 2.0], 2)
    assert [list(share) for share in shares] == [[-1.0, 2.0, 5.0], [0.0, 3.0]]


def test_grid_spaces_points_from_the_phase():
    assert list(bench().grid(0.0, 10.0, 5, 0.5)) == pytest.approx([1.0, 3.0, 5.0, 7.0, 9.0])
    assert list(bench().grid(-4.0, 0.0, 2, 0.25)) == pytest.approx([-3.5, -1.5])


def test_split_puts_the_conversions_near_zero_in_one_run():
    shares = bench().split([-9.0, 4.0, -1.0, 30.0, 2.0, -40.0, 7.0], 2.0, 3)
    assert [list(share) for share in shares] == [[-1.0, 2.0, 4.0], [-40.0, 7.0], [-9.0, 30.0]]


def test_crossing_interpolates_the_chosen_edge():
    tdc = bench()
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.7, 0.0, 0.0, 0.7])
    assert tdc.crossing(t, v, 0.35, 0.0) == pytest.approx(0.5)
    assert tdc.crossing(t, v, 0.35, 1.5) == pytest.approx(3.5)
    assert tdc.crossing(t, v, 0.35, 0.0, rising=False) == pytest.approx(1.5)
    assert tdc.crossing(t, v, 0.35, 4.5) is None


@pytest.mark.parametrize("bad", [{"samples": 1 << 16}, {"lap": 16}, {"sign": 2}, {"done": -1}])
def test_judge_rejects_garbled_words(bad):
    rows = ramp()
    rows[3].update(bad)
    with pytest.raises(ValueError):
        bench().judge(rows, OFFSET, STEP)


# ---------------------------------------------------------------------------
# Trim unit
# ---------------------------------------------------------------------------

def test_trim_unit_known_answer_and_sign():
    tdc = bench()
    assert tdc.trim_unit_lsb(10.0, 9.0, 2, 4, 2.0) == pytest.approx(0.25)
    assert tdc.trim_unit_lsb(9.0, 10.0, 2, 4, 2.0) == pytest.approx(-0.25)


@pytest.mark.parametrize("args", [(10.0, 9.0, 4, 2, 2.0), (10.0, 9.0, 2, 2, 2.0), (10.0, 9.0, 2, 4, 0.0)])
def test_trim_unit_rejects_swapped_settings_and_no_step(args):
    with pytest.raises(ValueError):
        bench().trim_unit_lsb(*args)


def test_code_edge_brackets_the_first_step_past_the_offset_in_either_order():
    rows = [word(size) for size in np.arange(0.5, 12.0, 1.0)] + [word(-3.0)]
    for ordered in (rows, rows[::-1]):
        low, high, raw = bench().code_edge(ordered, OFFSET)
        assert (low, high, raw) == (7.5, 8.5, OFFSET + 2)


def test_code_edge_fails_without_a_step():
    rows = [word(size, raw=OFFSET + 3) for size in (1.0, 2.0, 3.0)]
    with pytest.raises(ValueError):
        bench().code_edge(rows, OFFSET)


def test_trim_sources_switch_in_the_first_units():
    lines = bench().trim_sources(3).splitlines()
    assert len(lines) == 6
    assert lines[2] == "Vtrim2 T2 0 {vdd}" and lines[3] == "Vtrim3 T3 0 {0}"
    with pytest.raises(ValueError):
        bench().trim_sources(7)
