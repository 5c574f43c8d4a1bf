# ---------------------------------------------------------------------------
# test_inlock_area.py   Tests of the inlock bench's area estimate
# ---------------------------------------------------------------------------

import pytest

from bench_module import load

inlock = load("inlock_bench", "benches", "inlock", "run.py")

LEAF = """** leaf
.subckt leaf A B VDD VSS
N1 B A VSS VSS nmos_lvt l=20n nfin=2
N2 B A VDD VDD pmos_lvt l=20n nfin=3
C1 B VSS {2f*cap_scale}
R1 A VSS {10k*res_scale}
Cwire0 B 0 {0.15f*cap_scale}
.ends
"""

TOP = """* top
.subckt top IN OUT VDD VSS
X1 IN MID VDD VSS leaf
X2 MID OUT VDD
+ VSS leaf
C9 OUT 0 1.5f
.ends top
"""


@pytest.fixture
def netlists(tmp_path):
    (tmp_path / "leaf.sp").write_text(LEAF)
    (tmp_path / "top.spice").write_text(TOP)
    return [tmp_path / "leaf.sp", tmp_path / "top.spice"]


def test_area_known_answer(netlists):
    fins = 2 * 5 * inlock.FIN_AREA_UM2
    capacitors = (2 * 2.0 + 1.5) / inlock.CAPACITOR_FF_UM2
    wire = 2 * 0.15 / inlock.WIRE_FF_PER_UM * inlock.WIRE_TRACK_UM
    assert inlock.analog_area(netlists, "top") == pytest.approx(fins + capacitors + wire, rel=1e-9)


def test_area_counts_each_instance(netlists):
    assert inlock.analog_area(netlists, "leaf") * 2 < inlock.analog_area(netlists, "top")


@pytest.mark.parametrize("text", ["N1 B A VSS VSS nmos_lvt l=20n", "C1 B VSS {2x*cap_scale}", "C1 B VSS"])
def test_area_garbled_device(tmp_path, text):
    device = "N9 A B VSS VSS nmos_lvt l=20n nfin=1"
    (tmp_path / "bad.sp").write_text(f".subckt bad A B VSS\n{device}\n{text}\n.ends\n")
    with pytest.raises(ValueError):
        inlock.analog_area([tmp_path / "bad.sp"], "bad")


def test_area_missing_cell(netlists):
    with pytest.raises(ValueError):
        inlock.analog_area(netlists[:1], "top")
