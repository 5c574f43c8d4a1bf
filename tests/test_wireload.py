# ---------------------------------------------------------------------------
# test_wireload.py   Wire capacitors of local nets
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from wireload import add_wires  # noqa: E402

WIRE = "{0.15f*cap_scale}"


def wires(text):
    lines = add_wires(text, WIRE).splitlines()
    return {line.split()[1]: line.split()[3:] for line in lines if line.startswith("Cwire")}


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_plain_net_gets_one_wire_and_ports_none():
    text = (".subckt cell P N VDD\n"
            "C1 P A {0.408f*cap_scale}\n"
            "N1 A G N VDD pmos_lvt l=20n nfin=1\n"
            ".ends\n")
    assert wires(text) == {"A": [WIRE], "G": [WIRE]}


def test_net_of_multiplied_devices_gets_one_wire_each():
    text = (".subckt cell P VMID VDD\n"
            "C1 P A {0.408f*cap_scale} m=32\n"
            "R1 A VMID {2000k*res_scale} m=32\n"
            "N1 A G B VDD pmos_lvt l=20n nfin=32\n"
            "C2 B 0 1f\n"
            ".ends\n")
    assert wires(text) == {"A": [WIRE, "m=32"], "G": [WIRE], "B": [WIRE]}


def test_largest_multiplier_on_a_net_counts_in_either_order():
    first = ".subckt cell P\nC1 P A 1f m=4\nC2 A B 1f m=16\n.ends\n"
    second = ".subckt cell P\nC2 A B 1f m=16\nC1 P A 1f m=4\n.ends\n"
    for text in (first, second):
        assert wires(text) == {"A": [WIRE, "m=16"], "B": [WIRE, "m=16"]}


def test_multiplier_on_a_port_adds_no_wire():
    assert wires(".subckt cell P Q\nC1 P Q 1f m=8\n.ends\n") == {}


def test_plain_netlist_is_unchanged_by_the_rule():
    text = ".subckt cell P\nC1 P A 1f\nR1 A 0 1k\n.ends\n"
    assert add_wires(text, WIRE) == ".subckt cell P\nC1 P A 1f\nR1 A 0 1k\nCwire0 A 0 {0.15f*cap_scale}\n.ends\n"


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("count", ["x", "0", "2.5", "-4"])
def test_bad_multiplier_fails(count):
    with pytest.raises(ValueError):
        add_wires(f".subckt cell P\nC1 P A 1f m={count}\n.ends\n", WIRE)


def test_unknown_device_fails():
    with pytest.raises(ValueError):
        add_wires(".subckt cell P\nQ1 P A B npn\n.ends\n", WIRE)
