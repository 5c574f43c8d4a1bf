# ---------------------------------------------------------------------------
# test_logic_reference.py   Known answers of the Python logic reference
# ---------------------------------------------------------------------------
import logic_reference as reference
from logic_reference import ONE


def test_samples_and_position():
    assert reference.samples_for(21) == 0b0000_0000_0011_0000
    assert reference.samples_for(16) == (1 << 15) | 1
    assert reference.samples_for(0) == 1
    assert reference.position_of(0b0000_0000_0011_0000) == 5
    assert reference.position_of((1 << 15) | 1) == 0


def test_decode_known_answers():
    assert reference.decode(1, reference.samples_for(21), 1, 1, 5) == 16
    assert reference.decode(0, reference.samples_for(21), 1, 1, 5) == -16
    assert reference.decode(1, reference.samples_for(5), 0, 1, 5) == 0
    assert reference.decode(0, reference.samples_for(5), 0, 1, 5) == 0
    assert reference.decode(1, 0, 0, 0, 5) == 48
    assert reference.decode(0, 0, 0, 0, 5) == -48
    assert reference.decode(1, 0b11, 3, 1, 5) == 48


def test_filter_first_update():
    model = reference.Filter(kp=ONE // 4, ki=ONE // 64, medium_step=20 * ONE, integral=32 * ONE, medium=128)
    assert model.step(10) == (128, 34)
    model = reference.Filter(kp=ONE // 4, ki=ONE // 64, medium_step=20 * ONE, integral=32 * ONE, medium=128)
    assert model.step(-10) == (128, 29)


def test_filter_carries_both_ways():
    model = reference.Filter(kp=ONE // 4, ki=ONE // 16, medium_step=20 * ONE + ONE // 2,
                             integral=55 * ONE + ONE // 2, medium=128)
    assert model.step(8) == (129, 37)
    assert model.integral == 56 * ONE - (20 * ONE + ONE // 2)
    model = reference.Filter(kp=ONE // 4, ki=ONE // 16, medium_step=20 * ONE + ONE // 2,
                             integral=8 * ONE + ONE // 2, medium=128)
    assert model.step(-8) == (127, 26)


def test_lock_detect_both_causes():
    detect = reference.LockDetect(lock_cycles=2)
    assert detect.step(0, True) == (False, False)
    assert detect.step(4, True) == (True, False)
    assert detect.step(-25, True) == (False, True)

    detect = reference.LockDetect(lock_cycles=1)
    detect.step(0, True)
    for _ in range(3):
        assert detect.step(48, False) == (True, False)
    assert detect.step(-48, False) == (False, True)
