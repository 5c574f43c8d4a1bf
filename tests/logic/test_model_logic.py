# ---------------------------------------------------------------------------
# test_model_logic.py   Compiled logic against the Python copy
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from blare import logic
from blare import model_logic as compiled


def random_word(rng):
    choice = rng.integers(6)
    sign = int(rng.integers(2))
    if choice <= 2:
        return (sign, *logic.word_for(int(rng.integers(0, 48))), 1)
    if choice == 3:
        return (sign, *logic.word_for(int(rng.integers(0, 16 * logic.LAP_IDLE))), int(rng.integers(2)))
    if choice == 4:
        return (sign, 0xFFFF, 0xF, 1)
    return sign, int(rng.integers(0, 1 << 16)), int(rng.integers(0, 16)), int(rng.integers(2))


def test_compiled_decode_matches_on_every_toggle_word():
    for samples in range(0, 1 << 16, 7):
        for laps in (0, 5, 12, 15):
            for done in (0, 1):
                capture = logic.classify(1, samples, laps, done, 6)
                kind, code, raw = compiled.classify(1, samples, laps, done, 6)
                assert (logic.KINDS[kind], code) == (capture.kind, capture.code), (samples, laps, done)
                assert raw == (-1 if capture.raw is None else capture.raw)
                converted = logic.converted_raw(samples, laps, done)
                assert compiled.converted_raw(samples, laps, done) == (-1 if converted is None else converted)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_compiled_logic_is_bit_true(seed):
    rng = np.random.default_rng(seed)
    registers = logic.Registers(kp=int(rng.integers(0, 40000)), ki=int(rng.integers(0, 2000)),
                                medium_step=int(rng.integers(10, 30)) << 16, offset=int(rng.integers(0, 12)),
                                lock_cycles=int(rng.integers(1, 20)), medium=int(rng.integers(0, 256)),
                                fine_start=int(rng.integers(0, 65)) << 16, trim_enable=int(rng.integers(2)),
                                step_bound=int(rng.integers(1, 3 << 16)), start_delay=int(rng.integers(0, 4)))
    registers.loop_enable = 1
    python = logic.Logic(registers)
    array = compiled.registers_array(registers)
    state = compiled.new_state(registers)
    for cycle in range(5000):
        if cycle % 1499 == 900:
            registers.start ^= 1
            array[compiled.START] = registers.start
        if rng.random() < 0.3:
            word = random_word(rng)
        else:
            word = (int(rng.random() < 0.5), *logic.word_for(registers.offset + int(rng.integers(0, 6))), 1)
        python.edge(*word)
        compiled.edge(state, array, *word)
        assert compiled.medium(state, array) == python.medium, cycle
        assert compiled.fine(state, array) == python.fine, cycle
        assert state[compiled.LOCK] == python.lock, cycle
        assert state[compiled.LOSS] == python.loss_of_lock, cycle
        assert state[compiled.CODE] == python.code, cycle
        assert state[compiled.KIND] == python.capture_class, cycle
        assert state[compiled.STEP] == python.r_measured, cycle
        assert compiled.offset(state, array) == python.offset, cycle
        assert state[compiled.TRIM_UNITS] == python.trim_units, cycle
        assert state[compiled.LEVEL_TRIM] == python.trim_level, cycle
    assert [state[compiled.TALLY + i] for i in range(4)] == [python.counts[kind] for kind in logic.KINDS]


@pytest.mark.parametrize("level, zero_share, register_step", [(94, 0.6, -1), (2, 0.0, 1)])
def test_compiled_trim_steps_the_register_at_either_end(level, zero_share, register_step):
    # Code 0 often, or never, drives the level past its top or its bottom at
    # the end of the first crossing. Codes up to 3 let its legs turn.
    rng = np.random.default_rng(7)
    registers = logic.Registers(kp=6000, ki=40, offset=6, lock_cycles=8, trim_level=level)
    registers.loop_enable = 1
    python = logic.Logic(registers)
    array = compiled.registers_array(registers)
    state = compiled.new_state(registers)
    offsets = {6}
    for cycle in range(1500):
        raw = python.offset if rng.random() < zero_share else python.offset + int(rng.integers(1, 4))
        word = (int(rng.integers(2)), *logic.word_for(raw), 1)
        python.edge(*word)
        compiled.edge(state, array, *word)
        assert (compiled.offset(state, array), state[compiled.LEVEL_TRIM], state[compiled.TRIM_UNITS]) == \
            (python.offset, python.trim_level, python.trim_units), cycle
        assert state[compiled.CODE] == python.code, cycle
        offsets.add(python.offset)
    assert 6 + register_step in offsets
