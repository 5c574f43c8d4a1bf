# ---------------------------------------------------------------------------
# test_tdc_mismatch.py   Tests of the mismatch draws of the tdc_mismatch bench
# ---------------------------------------------------------------------------

import re

import numpy as np
import pytest

from bench_module import load

bench = load("tdc_mismatch_bench", "benches", "tdc_mismatch", "run.py")


def cell(count, fins):
    lines = [".subckt probe A Y VDD VSS"]
    lines += [f"N{i} Y A VSS VSS nmos_lvt l=20n nfin={fins}" for i in range(count)]
    lines += ["Cwire0 Y 0 {0.15f*cap_scale}", ".ends"]
    return lines


def offsets(lines):
    return np.array([float(value) for value in re.findall(r"delvtrand=(\S+)", "\n".join(lines))])


# ---------------------------------------------------------------------------
# mismatched
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("fins", [1, 4])
def test_sigma_scales_with_fins(fins):
    values = offsets(bench.mismatched(cell(4000, fins), "probe_x1", np.random.default_rng(5)))
    assert len(values) == 4000
    assert np.std(values) == pytest.approx(12e-3 / np.sqrt(fins), rel=0.05)
    assert abs(np.mean(values)) < 1e-3


def test_copy_renamed_and_passives_kept():
    copied = bench.mismatched(cell(3, 2), "probe_x7", np.random.default_rng(1))
    assert copied[0] == ".subckt probe_x7 A Y VDD VSS"
    assert copied[-2] == "Cwire0 Y 0 {0.15f*cap_scale}"
    assert copied[-1] == ".ends"
    assert all(line.startswith("N") and "delvtrand=" in line for line in copied[1:4])


def test_seed_repeats_and_differs():
    first = offsets(bench.mismatched(cell(20, 1), "a", np.random.default_rng(1201)))
    again = offsets(bench.mismatched(cell(20, 1), "a", np.random.default_rng(1201)))
    other = offsets(bench.mismatched(cell(20, 1), "a", np.random.default_rng(1202)))
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


@pytest.mark.parametrize("line, message", [
    ("N1 Y A VSS VSS nmos_lvt l=20n", "without nfin"),
    ("N1 Y A VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0.01", "already mismatched"),
    ("X1 A Y VDD VSS inverter", "not a leaf cell"),
])
def test_refuses_what_it_cannot_draw(line, message):
    with pytest.raises(ValueError, match=message):
        bench.mismatched([".subckt probe A Y VDD VSS", line, ".ends"], "probe_x1", np.random.default_rng(1))


# ---------------------------------------------------------------------------
# subcircuits
# ---------------------------------------------------------------------------

def test_subcircuits_follow_includes(tmp_path):
    (tmp_path / "leaf.sp").write_text("\n".join(cell(2, 1)) + "\n")
    (tmp_path / "top.sp").write_text('* cells\n.include "leaf.sp"\n.subckt other A VSS\nN1 A A VSS VSS nmos_lvt nfin=1\n.ends\n')
    cells = bench.subcircuits(tmp_path / "top.sp")
    assert set(cells) == {"probe", "other"}
    assert cells["probe"][0].startswith(".subckt probe")
    assert cells["probe"][-1] == ".ends"


def test_subcircuits_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.subcircuits(tmp_path / "absent.sp")
