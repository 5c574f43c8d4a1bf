# ---------------------------------------------------------------------------
# test_blare_logic.py   Known answers of the Python copy of the logic
# ---------------------------------------------------------------------------
import dataclasses

import pytest

from blare import clocking, logic
from blare.logic import CORRUPT, NONE, ONE, SATURATED, VALID, classify, samples_for


# ---------------------------------------------------------------------------
# Decode
# ---------------------------------------------------------------------------
def test_samples_for():
    assert samples_for(21) == 0b0000_0000_0011_0000
    assert samples_for(16) == (1 << 15) | 1
    assert samples_for(0) == 1
    assert samples_for(47) == 0b1100_0000_0000_0000
    for bad in (-1, 48, 2.0, "5"):
        with pytest.raises(ValueError):
            samples_for(bad)


def test_valid_known_answers():
    assert classify(1, samples_for(21), 1, 1, 5) == logic.Capture(VALID, 21, 16)
    assert classify(0, samples_for(21), 1, 1, 5) == logic.Capture(VALID, 21, -16)
    assert classify(1, samples_for(5), 0, 1, 5) == logic.Capture(VALID, 5, 0)
    assert classify(0, samples_for(6), 0, 1, 5).code == -1
    assert classify(1, (1 << 15) | 1, 2, 1, 0) == logic.Capture(VALID, 32, 32)
    assert classify(1, 0b0000_0011_1111_1000, 2, 1, 7).code == 32 + 9 - 7


def test_saturated_carries_the_sign():
    for lap in (3, 4):
        assert classify(1, 0b11 << 7, lap, 0, 5) == logic.Capture(SATURATED, None, 48)
        assert classify(0, 0, lap, 0, 5) == logic.Capture(SATURATED, None, -48)

    # the latched-ring word is saturated, not -sign * offset
    assert classify(1, 0, 0, 1, 7) == logic.Capture(SATURATED, None, 48)
    assert classify(0, 0, 2, 1, 7) == logic.Capture(SATURATED, None, -48)


def test_none_and_corrupt():
    assert classify(1, 0, 7, 0, 6) == logic.Capture(NONE, None, 0)
    assert classify(1, samples_for(9), 7, 1, 6).kind == NONE

    cases = [
        (1, (1 << 3) | (0b11 << 9), 0, 1, 7),     # two groups, formerly +4
        (1, (0b11 << 8) | (0b11 << 2), 1, 1, 7),  # stale and new group, formerly +20
        (1, samples_for(5), 5, 0, 5),
        (1, samples_for(5), 6, 1, 5),
        (1, samples_for(21), 1, 0, 5),            # DONE low at LAP 1
        (0, samples_for(9), 3, 1, 5),             # DONE high at LAP 3
        (1, 0xFFFF, 1, 1, 5),
        (1, samples_for(4), 0, 1, 5),             # raw below the offset
    ]
    for case in cases:
        assert classify(*case) == logic.Capture(CORRUPT, None, 0), case


def test_class_numbers_match_the_rtl():
    assert [logic.Capture(kind, None, 0).number for kind in (VALID, SATURATED, NONE, CORRUPT)] == [0, 1, 2, 3]


def test_capture_is_frozen():
    capture = classify(1, samples_for(21), 1, 1, 5)
    with pytest.raises(dataclasses.FrozenInstanceError):
        capture.code = 0


@pytest.mark.parametrize("arguments", [
    (2, 0, 0, 1, 5), (1, 1 << 16, 0, 1, 5), (1, -1, 0, 1, 5), (1, 0, 8, 1, 5), (1, 0, 0, 2, 5),
    (1, 0, 0, 1, 64), (1, 0, 0, 1, -1), (1, 1.0, 0, 1, 5), (True, 0, 0, 1, 5), (1, "3", 0, 1, 5), (1, 0, None, 1, 5),
])
def test_garbled_capture_fails(arguments):
    with pytest.raises(ValueError):
        classify(*arguments)


# ---------------------------------------------------------------------------
# Filter
# ---------------------------------------------------------------------------
def test_filter_first_update():
    model = logic.Filter(kp=ONE // 4, ki=ONE // 64, medium_step=20 * ONE, integral=32 * ONE, medium=128)
    assert model.step(10) == (128, 34)
    model = logic.Filter(kp=ONE // 4, ki=ONE // 64, medium_step=20 * ONE, integral=32 * ONE, medium=128)
    assert model.step(-10) == (128, 29)


def test_filter_carries_on_the_integrator():
    model = logic.Filter(kp=ONE // 4, ki=ONE // 16, medium_step=20 * ONE + ONE // 2,
                         integral=56 * ONE + ONE // 2, medium=128)
    assert model.step(8) == (129, 38)
    assert model.integral == 57 * ONE - (20 * ONE + ONE // 2)
    model = logic.Filter(kp=ONE // 4, ki=ONE // 16, medium_step=20 * ONE + ONE // 2,
                         integral=7 * ONE + ONE // 2, medium=128)
    assert model.step(-8) == (127, 25)

    # u = 62.5 leaves the band, I' = 52.5 does not
    model = logic.Filter(kp=ONE // 4, ki=ONE // 16, medium_step=20 * ONE, integral=50 * ONE, medium=128)
    assert model.step(40) == (128, 62)


def test_alternating_full_scale_holds_medium():
    model = logic.Filter(kp=22938, ki=210, medium_step=20 * ONE, integral=42 * ONE, medium=128)
    steps = [model.step(code) for code in [48, -48] * 40]
    assert {medium for medium, _ in steps} == {128}
    assert steps[0] == (128, 58) and steps[1] == (128, 25)


def test_hold_leaves_the_filter_alone():
    model = logic.Filter(kp=ONE // 4, ki=ONE // 64, medium_step=20 * ONE, integral=32 * ONE, medium=128)
    model.step(10)
    before = dataclasses.asdict(model)
    assert model.step(48, update=False) == (128, 34)
    assert dataclasses.asdict(model) == before


def test_rail():
    assert logic.at_rail(255, 64) and logic.at_rail(0, 0)
    assert not logic.at_rail(255, 0) and not logic.at_rail(0, 64)
    assert not logic.at_rail(254, 64) and not logic.at_rail(1, 0)
    assert not logic.at_rail(255, 63) and not logic.at_rail(0, 1)


# ---------------------------------------------------------------------------
# Lock detect
# ---------------------------------------------------------------------------
def valid(code):
    return logic.Capture(VALID, None, code)


def test_lock_and_loss_on_a_large_code():
    detect = logic.LockDetect(lock_cycles=2)
    assert detect.step(valid(0)) == (False, False)
    assert detect.step(valid(4)) == (True, False)
    assert detect.step(valid(24)) == (True, False)
    assert detect.step(valid(-25)) == (False, True)


def test_loss_on_saturated_and_on_misses():
    detect = logic.LockDetect(lock_cycles=1)
    detect.step(valid(0))
    assert detect.step(logic.Capture(SATURATED, None, -48)) == (False, True)

    detect = logic.LockDetect(lock_cycles=1)
    detect.step(valid(0))
    for kind in (NONE, CORRUPT, NONE):
        assert detect.step(logic.Capture(kind, None, 0)) == (True, False)
    assert detect.step(logic.Capture(CORRUPT, None, 0)) == (False, True)


def test_misses_leave_the_window():
    detect = logic.LockDetect(lock_cycles=1)
    detect.step(valid(0))
    for _ in range(3):
        detect.step(logic.Capture(NONE, None, 0))
    for _ in range(13):
        detect.step(valid(0))
    assert detect.step(logic.Capture(NONE, None, 0)) == (True, False)


def test_lock_registers():
    detect = logic.LockDetect(lock_cycles=2, lock_bound=1, loss_bound=5, missed_limit=1)
    assert detect.step(valid(2)) == (False, False)
    detect.step(valid(1))
    assert detect.step(valid(-1)) == (True, False)
    assert detect.step(valid(5)) == (True, False)
    assert detect.step(valid(-6)) == (False, True)
    detect = logic.LockDetect(lock_cycles=1, missed_limit=1)
    detect.step(valid(0))
    assert detect.step(logic.Capture(NONE, None, 0)) == (False, True)


# ---------------------------------------------------------------------------
# Logic top
# ---------------------------------------------------------------------------
IDLE_WORD = (1, 0, 7, 0)


def started(top):
    """The two edges that carry the start bit across to the loop."""
    for _ in range(2):
        top.edge(*IDLE_WORD)
    return top


def test_first_capture_is_ignored_after_start():
    top = started(logic.Logic(kp=ONE // 4, ki=ONE // 64, fine_start=32 * ONE, offset=5, loop_enable=1))
    top.edge(1, samples_for(21), 1, 1)
    assert (top.code, top.fine, top.state) == (0, 32, logic.PRESETS)
    top.edge(1, samples_for(9), 0, 1)
    assert (top.code, top.kind, top.fine, sum(top.counts.values())) == (16, VALID, 32, 0)
    top.edge(1, samples_for(5), 0, 1)
    assert (top.code, top.fine, top.counts[VALID]) == (4, 33, 1)

    # and again after loop_enable falls and rises
    top.registers.loop_enable = 0
    started(top)
    top.edge(1, samples_for(21), 1, 1)
    assert (top.fine, top.state) == (32, logic.OPEN)
    top.registers.loop_enable = 1
    started(top)
    top.edge(1, samples_for(21), 1, 1)
    top.edge(1, samples_for(5), 0, 1)
    assert (top.code, top.fine) == (16, 32)


def test_start_delay_counts_from_reset():
    # The start bit is across after two edges and the delay of three holds
    # the loop until the fourth, as the wrapper's loop_start did. The capture
    # held on the fifth is ignored, so the sixth edge moves the fine code.
    top = logic.Logic(fine_start=30 * ONE, offset=4, kp=ONE // 2, ki=ONE // 64, loop_enable=1, start_delay=3)
    fine = []
    for _ in range(7):
        top.edge(1, samples_for(12), 0, 1)
        fine.append(top.fine)
    assert fine == [30, 30, 30, 30, 30, 34, 34]


def test_counts_every_class_and_saturate():
    top = started(logic.Logic(offset=5, loop_enable=1))
    words = [(1, samples_for(9), 0, 1), (1, 0, 0, 1), (1, 0, 3, 0), (1, 0, 7, 0), (1, 0b1001, 0, 1), (1, 0, 5, 0)]
    for word in [words[0]] + words + [words[0]]:
        top.edge(*word)
    assert top.counts == {VALID: 1, SATURATED: 2, NONE: 1, CORRUPT: 2}
    top.counts[VALID] = logic.TALLY_MAX
    top.edge(*words[0])
    assert top.counts[VALID] == logic.TALLY_MAX


def test_reset_values_leave_the_loop_stopped():
    top = logic.Logic()
    for _ in range(8):
        top.edge(1, samples_for(21), 1, 1)
    assert (top.enable, top.divider_reset_n, top.state, top.failure) == (False, False, logic.IDLE, 0)
    assert (top.coarse, top.medium, top.fine, top.code, top.kind) == (16, 128, 32, 0, NONE)


def test_register_map_round_trip():
    registers = logic.Registers(start=1, mode=logic.MODE_CLOSED, dco_enable=1, divider_release=0, trim_enable=1,
                                coarse=21, kp=1234)
    written = dict(registers.writes())
    assert written[logic.ADDRESSES["control"]] == 0b101011
    assert (written[2], written[5]) == (21, 1234)
    assert list(written) == sorted(written)[1:] + [0]
    copy = logic.Registers()
    copy.control = written[0]
    assert (copy.start, copy.mode, copy.dco_enable, copy.divider_release, copy.trim_enable) == (1, 1, 1, 0, 1)
    top = logic.Logic(registers)
    assert top.read(logic.ADDRESSES["coarse"]) == 21
    assert top.read(logic.ADDRESSES["status"]) == logic.IDLE
    assert top.read(31) == 0


# ---------------------------------------------------------------------------
# Divider phase
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("select", range(5))
def test_phase_count_matches_the_divider_table(select):
    codes = clocking.phase_codes(select)
    assert [logic.phase_count(code, select) for code in codes] == list(range(14 + select))
    assert sum(logic.phase_count(code, select) is not None for code in range(32)) == 14 + select


def test_phase_drive_known_answers():
    # c = 0 gives nothing, c = 1 is one cycle early, c = N - 1 one cycle late
    codes = clocking.phase_codes(2)
    assert logic.Sequencer.phase_drive(codes[0], 2) == (False, 0)
    assert logic.Sequencer.phase_drive(codes[1], 2) == (True, -64)
    assert logic.Sequencer.phase_drive(codes[15], 2) == (True, 64)
    assert logic.Sequencer.phase_drive(codes[8], 2) == (True, -511)
    assert logic.Sequencer.phase_drive(codes[9], 2) == (True, 448)
    assert logic.Sequencer.phase_drive(6, 2) == (False, 0)


# ---------------------------------------------------------------------------
# Medium step and offset trim
# ---------------------------------------------------------------------------
def test_medium_step_moves_half_way_within_its_bound():
    # an up carry at u = 57 settles at u = 35: a jump of 22 against r = 20
    tracker = logic.MediumStep(medium_step=20 * ONE)
    tracker.step(False, 0, True, True, 1, 57 * ONE, ONE)
    for _ in range(logic.STEP_SETTLE - 1):
        tracker.step(False, 0, True, True, 0, 36 * ONE, ONE)
    assert tracker.medium_step == 20 * ONE
    tracker.step(False, 0, True, True, 0, 35 * ONE, ONE)
    assert tracker.medium_step == 21 * ONE

    # the bound holds a large jump, and a down carry counts the other way
    tracker = logic.MediumStep(medium_step=20 * ONE)
    tracker.step(False, 0, True, True, -1, 7 * ONE, ONE // 4)
    for _ in range(logic.STEP_SETTLE):
        tracker.step(False, 0, True, True, 0, 17 * ONE, ONE // 4)
    assert tracker.medium_step == 20 * ONE - ONE // 4

    # updates that hold do not count, and a load clears the carry
    tracker = logic.MediumStep(medium_step=20 * ONE)
    tracker.step(False, 0, True, True, 1, 57 * ONE, ONE)
    for _ in range(logic.STEP_SETTLE * 2):
        tracker.step(False, 0, True, False, 0, 0, ONE)
    tracker.step(True, 18 * ONE, True, False, 0, 0, ONE)
    for _ in range(logic.STEP_SETTLE):
        tracker.step(False, 0, True, True, 0, 35 * ONE, ONE)
    assert tracker.medium_step == 18 * ONE


def test_offset_trim_takes_the_smallest_raw_code():
    trim = logic.OffsetTrim()
    raws = [7, 6, None, 8, 5, 6] * 50
    for k in range(logic.TRIM_CYCLES - 1):
        trim.step(True, True, True, True, raws[k])
    assert (trim.trimmed, trim.offset(6)) == (False, 6)
    trim.step(True, True, True, True, 9)
    assert (trim.trimmed, trim.offset(6)) == (True, 5)

    # a capture out of lock restarts the count, and stopping clears the trim
    trim = logic.OffsetTrim()
    for k in range(400):
        trim.step(True, True, True, k != 100, 4 if k < 50 else 6)
    assert (trim.trimmed, trim.offset(9)) == (True, 6)
    trim.step(False, True, True, True, 6)
    assert (trim.trimmed, trim.offset(9)) == (False, 9)
