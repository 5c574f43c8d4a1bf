# ---------------------------------------------------------------------------
# test_wireload_sets.py   Wire sets that double a few nets
# ---------------------------------------------------------------------------
import pytest

from tools.wireload import add_wires, parse_doubled

CELLS = """.subckt tdc A B VDD
X1 A s0 m0 VDD stage
X2 s0 s1 mid VDD stage
.ends
.subckt other A VDD
X1 A s0 VDD stage
.ends
"""


def wires(text):
    return {line.split()[1]: line.split()[3] for line in text.splitlines() if line.startswith("Cwire")}


def test_named_nets_of_the_named_cell_get_the_doubled_wire():
    out = add_wires(CELLS, "W1", parse_doubled(["tdc:s*,m0"]), "W2")
    tdc, other = out.split(".ends", 1)
    assert wires(tdc) == {"s0": "W2", "m0": "W2", "s1": "W2", "mid": "W1"}
    assert wires(other) == {"s0": "W1"}


def test_without_sets_every_local_net_gets_one_wire_and_ports_none():
    out = add_wires(CELLS, "W1")
    assert wires(out.split(".ends", 1)[0]) == {"s0": "W1", "m0": "W1", "s1": "W1", "mid": "W1"}


@pytest.mark.parametrize("spec", ["tdc", "tdc:", ":s0"])
def test_a_garbled_set_fails(spec):
    with pytest.raises(ValueError):
        parse_doubled([spec])
