# ---------------------------------------------------------------------------
# test_dco_levels.py   Tests of the dco bench's code-to-bit levels
# ---------------------------------------------------------------------------

import pytest

from bench_module import load

levels = load("dco_bench", "benches", "dco", "run.py").levels


def test_levels_known_point():
    bits = levels((5, 130, 3))
    assert bits["EN"] == 1
    assert [bits[f"C{i}"] for i in range(5)] == [1, 0, 1, 0, 0]
    assert [bits[f"M{i}"] for i in range(8)] == [0, 1, 0, 0, 0, 0, 0, 1]
    assert [bits[f"F{i}"] for i in range(64)] == [1] * 3 + [0] * 61


@pytest.mark.parametrize("coarse, medium", [(1, 128), (16, 1)])
def test_levels_least_bit_first(coarse, medium):
    # a single set bit lands on the lowest or the highest wire, never mirrored
    bits = levels((coarse, medium, 0))
    assert sum(bits[f"C{i}"] << i for i in range(5)) == coarse
    assert sum(bits[f"M{i}"] << i for i in range(8)) == medium


@pytest.mark.parametrize("fine", [0, 1, 63, 64])
def test_levels_fine_is_thermometer(fine):
    bits = levels((0, 0, fine))
    assert sum(bits[f"F{i}"] for i in range(64)) == fine
    assert all(bits[f"F{i}"] == int(i < fine) for i in range(64))


def test_levels_all_wires():
    assert len(levels((31, 255, 64))) == 1 + 5 + 8 + 64
