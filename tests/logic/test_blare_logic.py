# ---------------------------------------------------------------------------
# test_blare_logic.py   Known answers of the Python copy of the logic
# ---------------------------------------------------------------------------
import dataclasses

import pytest

from blare import clocking, logic
from blare.logic import CORRUPT, NONE, ONE, SATURATED, VALID, classify, word_for
from plant import IDLE, TWO_FRONTS, Plant, beyond, latched, run


# ---------------------------------------------------------------------------
# Decode
# ---------------------------------------------------------------------------
def test_word_for():
    # raw 21 ends at stage 5 of lap 1: flops 0 to 5 passed twice, counter A reads 1 and B 0
    assert word_for(21) == (0x003F, 0b0000)
    assert word_for(16) == (0x0001, 0b0000)
    assert word_for(0) == (0xFFFE, 0b1100)
    assert word_for(31) == (0xFFFF, 0b0000)
    assert word_for(47) == (0x0000, 0b0101)
    for bad in (-1, 16 * logic.LAP_IDLE, 2.0, "5"):
        with pytest.raises(ValueError):
            word_for(bad)


def test_every_conversion_decodes_to_its_raw_code():
    for raw in range(16 * (logic.LAP_LAST + 1)):
        assert classify(1, *word_for(raw), 1, 0) == logic.Capture(VALID, raw, raw), raw
        assert logic.converted_raw(*word_for(raw), 1) == raw
    for raw in range(16 * (logic.LAP_LAST + 1), 16 * logic.LAP_IDLE):
        assert classify(0, *word_for(raw), 1, 0) == logic.Capture(SATURATED, None, -48), raw
        assert logic.converted_raw(*word_for(raw), 1) is None


TWO_FRONTS_WORD = 0x0F0F


def test_valid_known_answers():
    assert classify(1, *word_for(21), 1, 5) == logic.Capture(VALID, 21, 16)
    assert classify(0, *word_for(21), 1, 5) == logic.Capture(VALID, 21, -16)
    assert classify(1, *word_for(5), 1, 5) == logic.Capture(VALID, 5, 0)
    assert classify(0, *word_for(6), 1, 5).code == -1
    assert classify(1, 0x0000, 0b0101, 1, 0) == logic.Capture(VALID, 47, 47)
    assert classify(1, 0xFC00, 0b0101, 1, 7).code == 32 + 9 - 7


def test_lap_comes_from_the_counter_away_from_the_front():
    # raw 16: the front follows stage 0, so counter A is not read
    samples, laps = word_for(16)
    assert classify(1, samples, laps ^ 0b0011, 1, 0).raw == 16
    assert classify(1, samples, laps ^ 0b1100, 1, 0).raw != 16
    # raw 24: the front follows stage 8, so counter B is not read
    samples, laps = word_for(24)
    assert classify(1, samples, laps ^ 0b1100, 1, 0).raw == 24
    assert classify(1, samples, laps ^ 0b0011, 1, 0).raw != 24


def test_close_step_decode_known_answers():
    # sign max(raw - m, 1), m the smaller of the minimum so far and this raw
    assert classify(1, *word_for(21), 1, 6, minimum=9) == logic.Capture(VALID, 21, 12)
    assert classify(0, *word_for(21), 1, 6, minimum=9) == logic.Capture(VALID, 21, -12)
    assert classify(1, *word_for(10), 1, 6, minimum=9).code == 1
    assert classify(0, *word_for(9), 1, 6, minimum=9).code == -1
    assert classify(0, *word_for(3), 1, 6, minimum=9) == logic.Capture(VALID, 3, -1)
    assert classify(1, *word_for(40), 1, 6, minimum=logic.RAW_NONE).code == 1

    # below the offset register, which is not used, nothing is corrupt
    assert classify(1, *word_for(2), 1, 6, minimum=2).kind == VALID
    assert classify(1, *word_for(2), 1, 6).kind == CORRUPT

    # the classes other than valid keep their rules
    assert classify(1, *word_for(60), 0, 6, minimum=2) == logic.Capture(SATURATED, None, 48)
    assert classify(1, TWO_FRONTS_WORD, 0, 1, 6, minimum=2).kind == CORRUPT
    assert classify(1, 0xFFFF, 0xF, 1, 6, minimum=2).kind == NONE
    for bad in (-1, 128, None.__class__):
        with pytest.raises(ValueError):
            classify(1, *word_for(9), 1, 6, minimum=bad)


def test_saturated_carries_the_sign():
    # a pulse still on the line at capture
    for raw in (50, 70, 100):
        assert classify(1, *word_for(raw), 0, 5) == logic.Capture(SATURATED, None, 48)
        assert classify(0, *word_for(raw), 0, 5) == logic.Capture(SATURATED, None, -48)

    # The latched ring raises every node once, the word of raw 15 with the
    # line high, and is saturated, not a small code.
    assert classify(1, *word_for(15), 0, 7) == logic.Capture(SATURATED, None, 48)
    assert classify(0, *word_for(15), 0, 7) == logic.Capture(SATURATED, None, -48)

    # laps 3 to 6 with the line idle
    assert classify(1, *word_for(50), 1, 5) == logic.Capture(SATURATED, None, 48)

    # A pulse near the lap's length leaves some one-shots no time to rearm,
    # so its word is no thermometer, but a counter at 3 to 6 makes it
    # saturated (tdc bench at fast, +101.89 ps: counters at 3 and 4).
    assert classify(1, 0xF80F, 0b1001, 1, 9) == logic.Capture(SATURATED, None, 48)
    assert classify(0, 0xF80F, 0b0001, 1, 9) == logic.Capture(SATURATED, None, -48)
    assert classify(1, 0xF80F, 0b1000, 1, 9) == logic.Capture(SATURATED, None, 48)
    assert classify(1, 0xF80F, 0b0000, 1, 9) == logic.Capture(CORRUPT, None, 0)


def test_none_and_corrupt():
    assert classify(1, 0xFFFF, 0xF, 1, 6) == logic.Capture(NONE, None, 0)
    assert classify(0, 0xFFFF, 0xF, 1, 6) == logic.Capture(NONE, None, 0)

    cases = [
        (1, TWO_FRONTS_WORD, 0b0000, 1, 7),       # two fronts
        (1, 0x0005, 0b0000, 1, 7),                # one flop out of its run
        (1, 0xFEFF, 0b0000, 1, 7),
        (1, 0x00FF, 0b1111, 1, 5),                # lap 7 with a front inside the word
        (1, *word_for(4), 1, 5),                  # raw below the offset
    ]
    for case in cases:
        assert classify(*case) == logic.Capture(CORRUPT, None, 0), case


def test_class_numbers_match_the_rtl():
    assert [logic.Capture(kind, None, 0).number for kind in (VALID, SATURATED, NONE, CORRUPT)] == [0, 1, 2, 3]


def test_capture_is_frozen():
    capture = classify(1, *word_for(21), 1, 5)
    with pytest.raises(dataclasses.FrozenInstanceError):
        capture.code = 0


@pytest.mark.parametrize("arguments", [
    (2, 0, 0, 1, 5), (1, 1 << 16, 0, 1, 5), (1, -1, 0, 1, 5), (1, 0, 16, 1, 5), (1, 0, 0, 2, 5),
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

    # u = 58.954 and then 25.200, where the modulator's 0.954 + 0.200 carries
    assert steps[0] == (128, 58) and steps[1] == (128, 26)


def test_hold_leaves_the_filter_alone():
    # u = 34.65625 held, so only the modulator moves: 0.65625 twice carries
    model = logic.Filter(kp=ONE // 4, ki=ONE // 64, medium_step=20 * ONE, integral=32 * ONE, medium=128)
    assert model.step(10) == (128, 34)
    before = dataclasses.asdict(model), model.level
    assert model.step(48, update=False) == (128, 35)
    assert (dataclasses.asdict(model) | {"fine": 34}, model.level) == before
    assert model.accumulator == 5 * ONE // 16


# ---------------------------------------------------------------------------
# Fine-code modulator
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("fraction", [0, 1, 0x5555, 0x8000, 0xFFFF])
def test_modulator_mean_equals_its_input(fraction):
    accumulator, total = 0, 0
    for _ in range(ONE):
        accumulator, fine = logic.modulated(accumulator, 20 * ONE + fraction)
        total += fine
    assert total == 20 * ONE + fraction and accumulator == 0


def test_modulator_clips_outside_its_feedback():
    # far below 0 and far above 64 the bank sits at its rail, and the
    # accumulator takes only the fraction, so it leaves the rail at once
    for level, rail in ((-479 * ONE + ONE // 2, 0), (543 * ONE + ONE // 2, 64)):
        accumulator = 0
        for _ in range(40):
            accumulator, fine = logic.modulated(accumulator, level)
            assert fine == rail
        assert accumulator == 0
        assert logic.modulated(accumulator, 32 * ONE + ONE // 2) == (ONE // 2, 32)
        assert logic.modulated(ONE // 2, 32 * ONE + ONE // 2) == (0, 33)
    assert logic.modulated(0, -1) == (ONE - 1, 0)
    assert logic.modulated(1, -1) == (0, 0)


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
IDLE_WORD = IDLE


def started(top):
    """The two edges that carry the start bit across to the loop."""
    for _ in range(2):
        top.edge(*IDLE_WORD)
    return top


def test_first_capture_is_ignored_after_start():
    top = started(logic.Logic(kp=ONE // 4, ki=ONE // 64, fine_start=32 * ONE, offset=5, loop_enable=1))
    top.edge(1, *word_for(21), 1)
    assert (top.code, top.fine, top.state) == (0, 32, logic.PRESETS)
    top.edge(1, *word_for(9), 1)
    assert (top.code, top.kind, top.fine, sum(top.counts.values())) == (16, VALID, 32, 0)
    top.edge(1, *word_for(5), 1)
    assert (top.code, top.fine, top.counts[VALID]) == (4, 33, 1)

    # and again after loop_enable falls and rises
    top.registers.loop_enable = 0
    started(top)
    top.edge(1, *word_for(21), 1)
    assert (top.fine, top.state) == (32, logic.OPEN)
    top.registers.loop_enable = 1
    started(top)
    top.edge(1, *word_for(21), 1)
    top.edge(1, *word_for(5), 1)
    assert (top.code, top.fine) == (16, 32)


def test_start_delay_counts_from_reset():
    # The start bit is across after two edges and the delay of three holds
    # the loop until the fourth, as the wrapper's loop_start did. The capture
    # held on the fifth is ignored, so the sixth edge moves the fine code.
    top = logic.Logic(fine_start=30 * ONE, offset=4, kp=ONE // 2, ki=ONE // 64, loop_enable=1, start_delay=3)
    fine = []
    for _ in range(7):
        top.edge(1, *word_for(12), 1)
        fine.append(top.fine)
    assert fine == [30, 30, 30, 30, 30, 34, 34]


def test_counts_every_class_and_saturate():
    top = started(logic.Logic(offset=5, loop_enable=1))
    words = [(1, *word_for(9), 1), latched(1), beyond(1), IDLE, TWO_FRONTS, (1, 0x00FF, 0b1111, 1)]
    for word in [words[0]] + words + [words[0]]:
        top.edge(*word)
    assert top.counts == {VALID: 1, SATURATED: 2, NONE: 1, CORRUPT: 2}
    top.counts[VALID] = logic.TALLY_MAX
    top.edge(*words[0])
    assert top.counts[VALID] == logic.TALLY_MAX


def test_reset_values_leave_the_loop_stopped():
    top = logic.Logic()
    for _ in range(8):
        top.edge(1, *word_for(21), 1)
    assert (top.enable, top.divider_reset_n, top.state, top.failure) == (False, False, logic.IDLE, 0)
    assert (top.coarse, top.medium, top.fine, top.code, top.kind) == (16, 128, 32, 0, NONE)


def test_register_map_round_trip():
    registers = logic.Registers(start=1, mode=logic.MODE_CLOSED, dco_enable=1, divider_release=0, trim_enable=1,
                                crossing_enable=0, coarse=21, kp=1234, trim_level=70)
    written = dict(registers.writes())
    assert written[logic.ADDRESSES["control"]] == 0b0101011
    assert (written[2], written[5], written[17], written[18], written[19]) == (21, 1234, 70, 64, 25600)
    assert list(written) == sorted(written)[1:] + [0]
    copy = logic.Registers()
    copy.control = written[0] | 1 << 6
    assert (copy.start, copy.mode, copy.dco_enable, copy.divider_release, copy.trim_enable,
            copy.crossing_enable) == (1, 1, 1, 0, 1, 1)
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


def close_trim(raws, signs, register=6):
    trim = logic.OffsetTrim()
    for raw, sign in zip(raws, signs):
        trim.step(True, True, True, True, False, raw, sign, register)
    return trim


def test_close_trim_waits_for_the_minimum_to_hold():
    # The minimum falls to 5 at capture 3, and both signs follow it. The
    # trim comes on the 64th conversion after it, none counting.
    raws = [9, 7, 8, 5] + [6, None, 7, 5, 8] * 16
    signs = [1, 1, 1, 0] + [0, 1, 1, 0, 1] * 16
    trim = close_trim(raws[:4 + 79], signs[:4 + 79])
    assert (trim.minimum, trim.held, trim.trimmed) == (5, 63, False)
    trim = close_trim(raws[:4 + 80], signs[:4 + 80])
    assert (trim.trimmed, trim.offset(6)) == (True, 5)

    # one sign only, however long, never trims
    trim = close_trim([5] + [6, 7] * 200, [1] * 401)
    assert (trim.trimmed, trim.held) == (False, 63)

    # the sign of the capture that set the minimum does not count
    trim = close_trim([5] + [6] * 63 + [7], [0] + [1] * 64)
    assert not trim.trimmed
    trim = close_trim([5] + [6] * 63 + [7], [1] * 64 + [0])
    assert (trim.trimmed, trim.offset(9)) == (True, 5)

    # a lower code restarts the count
    trim = close_trim([6] + [7, 8] * 31 + [5] + [6, 7] * 20, [0] + [1, 0] * 31 + [1] + [0, 1] * 20)
    assert (trim.minimum, trim.held, trim.trimmed) == (5, 40, False)

    # stopping clears it
    trim.step(False, True, True, True, False, 6, 1, 6)
    assert (trim.minimum, trim.trimmed, trim.offset(9)) == (logic.RAW_NONE, False, 9)


def test_close_decode_subtracts_the_minimum_or_the_register_plus_8():
    trim = logic.OffsetTrim()
    assert trim.subtrahend(6) == 14 and trim.subtrahend(0) == 8
    trim = close_trim([44], [1])
    assert trim.subtrahend(6) == 14 and trim.subtrahend(40) == 44
    trim = close_trim([44, 9], [1, 0])
    assert trim.subtrahend(6) == 9 and trim.subtrahend(0) == 8


def track(trim, raws, signs, register=5, lock=True):
    for raw, sign in zip(raws, signs):
        trim.step(True, True, False, True, lock, raw, sign, register)
    return trim


def test_tracking_trim_steps_down_on_four_lower_codes_in_a_window_of_both_signs():
    # four lower codes in a window of one sign only, then a conversion of the other sign
    trim = track(logic.OffsetTrim(), [4, 6, 4, 7, 4, 6, 4] + [6] * 100, [1] * 107)
    assert (trim.trimmed, trim.offset(5)) == (False, 5)
    trim = track(trim, [7], [0])
    assert (trim.trimmed, trim.offset(5)) == (True, 4)

    # lower codes of one sign among conversions of both signs, in either order
    trim = track(logic.OffsetTrim(), [6, 4, 4, 4, 4], [0, 1, 1, 1, 1])
    assert (trim.trimmed, trim.offset(5)) == (True, 4)
    trim = track(logic.OffsetTrim(), [4, 4, 4, 6, 4], [1, 1, 1, 0, 1])
    assert (trim.trimmed, trim.offset(5)) == (True, 4)
    trim = track(logic.OffsetTrim(), [4, 4, 4, None, 4], [1, 1, 1, 0, 1])
    assert (trim.trimmed, trim.offset(5)) == (False, 5)

    # three lower codes in a window change nothing, and a new window forgets them
    trim = track(logic.OffsetTrim(), [4, 4, 4] + [6] * 253 + [4], [1, 0, 1] + [1] * 253 + [0])
    assert (trim.trimmed, trim.below) == (False, 1)

    # a capture out of lock clears the window
    trim = track(logic.OffsetTrim(), [4, 4, 4], [1, 0, 1])
    trim = track(trim, [6], [1], lock=False)
    trim = track(trim, [4], [0])
    assert (trim.trimmed, trim.below) == (False, 1)


def trimmed_at(offset):
    trim = close_trim([offset] + [offset + 1] * 64, [1] * 64 + [0], register=6)
    assert (trim.trimmed, trim.offset(6)) == (True, offset)
    return trim


def test_trim_steps_down_on_one_lower_code_until_lock():
    # From the trim to lock, a raw code one below the trim steps it down and
    # is decoded on the lower offset on the same edge.
    trim = trimmed_at(9)
    assert trim.decode_offset(6, True, 8) == 8
    assert classify(1, *word_for(8), 1, 8) == logic.Capture(VALID, 8, 0)
    assert classify(1, *word_for(8), 1, 9).kind == CORRUPT
    trim.step(True, True, False, True, False, 8, 1, 6, follow=True)
    assert trim.offset(6) == 8

    # and again from the other sign
    trim.step(True, True, False, True, False, 7, 0, 6, follow=True)
    assert trim.offset(6) == 7

    # a code two below is a runt, and a code above changes nothing
    trim = trimmed_at(9)
    for raw in (7, 10, None):
        assert trim.decode_offset(6, True, raw) == 9
        trim.step(True, True, False, True, False, raw, 1, 6, follow=True)
        assert trim.offset(6) == 9

    # not while following is off, in lock, before the trim, or without a capture taken
    trim = trimmed_at(9)
    trim.step(True, True, False, True, False, 8, 1, 6, follow=False)
    trim.step(True, True, False, True, True, 8, 1, 6, follow=True)
    trim.step(True, True, False, False, False, 8, 1, 6, follow=True)
    assert (trim.offset(6), trim.below) == (9, 1)
    assert trim.decode_offset(6, False, 8) == 9
    untrimmed = logic.OffsetTrim()
    assert untrimmed.decode_offset(6, True, 5) == 6
    untrimmed.step(True, True, False, True, False, 5, 1, 6, follow=True)
    assert (untrimmed.trimmed, untrimmed.offset(6)) == (False, 6)


def test_tracking_trim_steps_up_after_four_windows_above():
    window = [6, 7, None, 8] * 64
    trim = track(logic.OffsetTrim(), window * 3 + window[:-1], [1, 0, 1, 0] * 256)
    assert (trim.trimmed, trim.above_windows) == (False, 3)
    trim = track(trim, [6], [0])
    assert (trim.trimmed, trim.offset(5), trim.above_windows) == (True, 6, 0)

    # a window that reaches the register breaks the run
    trim = track(logic.OffsetTrim(), window * 2 + [5] + window[1:] + window * 2, [1, 0] * 640)
    assert (trim.trimmed, trim.above_windows) == (False, 2)

    # a window without a conversion is no evidence
    trim = track(logic.OffsetTrim(), [None] * 256 * 4, [1] * 1024)
    assert (trim.trimmed, trim.above_windows) == (False, 0)

    # stopping clears it
    trim.step(False, True, False, True, True, 6, 1, 5)
    assert (trim.trimmed, trim.offset(9)) == (False, 9)


# ---------------------------------------------------------------------------
# g outside code 0
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("fraction", [0.0, 0.85], ids=["code0_2lsb", "code0_narrow"])
def test_g_from_readings_outside_code_zero(fraction):
    # Code 0 is 2 (1 - fraction) LSB wide, here 2 and 0.3 LSB. Before the
    # leading step, readings across it moved g by up to 11.5 % and 10.7 % over
    # the same starts. Every start over eight divider phases at each ratio
    # now reads g within 10 % of the plant's 4.096 / N.
    worst = 0.0
    for select in (0, 2, 4):
        for start in range(8):
            unit = logic.Logic(mode=logic.MODE_SEQUENCER, start=1, divider_select=select)
            plant = Plant(ratio_select=select, offset=5, offset_fraction=fraction, start_cycles=start / 8)
            run(unit, plant, 1600)
            assert unit.state == logic.LOCKED, (select, start, logic.FAILURES[unit.failure])
            worst = max(worst, abs(unit.g_measured / 256 / (4.096 / plant.ratio) - 1))
    assert worst < 0.1


# ---------------------------------------------------------------------------
# Close step end and g leading step
# ---------------------------------------------------------------------------
def sequencer_at(state, **values):
    sequencer = logic.Sequencer(state=state, **values)
    sequencer.kp, sequencer.ki = 10000, 320
    return sequencer


def feed(sequencer, codes, kind=VALID):
    for code in codes:
        sequencer.step(True, 2, 0, 0, True, kind, code, False, 20, 10000, 320)
    return sequencer


def test_close_step_ends_on_a_code_within_one_lsb():
    # 32 centred captures in a row, the last within 1 LSB of zero
    sequencer = feed(sequencer_at(logic.CLOSE), [5] * 31)
    assert (sequencer.state, sequencer.valid_run) == (logic.CLOSE, 31)
    feed(sequencer, [-4, 2, 8])
    assert (sequencer.state, sequencer.valid_run) == (logic.CLOSE, 31)
    feed(sequencer, [-1])
    assert (sequencer.state, sequencer.fine_offset, sequencer.lower_first) == (logic.MEASURE_G, 4, True)
    sequencer = feed(sequencer_at(logic.CLOSE), [5] * 31 + [1])
    assert (sequencer.state, sequencer.fine_offset, sequencer.lower_first) == (logic.MEASURE_G, -4, False)

    # a code outside 8 LSB restarts the run, and 31 captures are not enough
    sequencer = feed(sequencer_at(logic.CLOSE), [5] * 31 + [9] + [0] * 31)
    assert (sequencer.state, sequencer.valid_run) == (logic.CLOSE, 31)
    feed(sequencer, [0])
    assert sequencer.state == logic.MEASURE_G


def lead_in(codes, sign=1):
    sequencer = sequencer_at(logic.MEASURE_G, leading=True, fine_offset=-4 * sign, lower_first=sign < 0)
    return feed(sequencer, [sign * code for code in codes])


@pytest.mark.parametrize("sign", [1, -1], ids=["late", "early"])
def test_lead_in_runs_to_16_lsb_and_the_return_as_long(sign):
    # The leading step ends on the capture that reads 16 LSB from zero, on its
    # 22nd edge here, and the return lasts as many edges.
    codes = [2, 2, 2, 3, 4, 5, 5, 6, 7, 8, 9, 9, 10, 11, 12, 13, 13, 14, 15, 15, 15, 16]
    sequencer = lead_in(codes[:-1], sign)
    assert (sequencer.leading, sequencer.step_count, sequencer.fine_offset) == (True, 21, -4 * sign)
    feed(sequencer, [16 * sign])
    assert (sequencer.leading, sequencer.lead_edges, sequencer.step_count, sequencer.fine_offset) == \
        (False, 21, 0, 4 * sign)

    # four segments on one side of code 0, then the return
    feed(sequencer, [16 * sign] * 48)
    assert (sequencer.returning, sequencer.fine_offset) == (True, 4 * sign)
    feed(sequencer, [10 * sign] * 21)
    assert (sequencer.state, sequencer.returning) == (logic.MEASURE_G, True)
    feed(sequencer, [0])
    assert (sequencer.state, sequencer.measured_g, sequencer.fine_offset) == (logic.CLOSE, True, 0)


def test_lead_in_is_bounded_at_64_edges():
    # a code that never reaches 16 LSB, for a g far below the expected
    sequencer = lead_in([15] * 63)
    assert sequencer.leading
    feed(sequencer, [15])
    assert (sequencer.leading, sequencer.lead_edges) == (False, 63)

    # a code beyond 16 LSB of either sign ends it at once
    assert not lead_in([3, 3, 3, -30]).leading
