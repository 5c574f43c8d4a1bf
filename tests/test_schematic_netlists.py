# ---------------------------------------------------------------------------
# test_schematic_netlists.py   Redrawn cells keep their netlists
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "schematics"
CELLS = ["tdc_stage", "tdc_sampler", "tdc_arbiter", "tdc_pulse", "tdc_reset",
         "dco_stage", "dco_stage_enable", "div_prescaler"]

HEADER = ("* Reference netlist of {cell} before the redraw, made by "
          "tests/test_schematic_netlists.py --reference {cell}\n")


def netlist(cell, folder):
    source = ROOT / "xschem" / "cells" / f"{cell}.sch"
    if not source.is_file():
        raise FileNotFoundError(source)
    Path(os.environ["HOME"], ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x",
               "--rcfile", str(ROOT / "xschem" / "xschemrc"),
               "--tcl", "set undo_type memory; set top_is_subckt 1",
               "-o", str(folder), "-N", f"{cell}.spice", str(source)]
    subprocess.run(command, cwd=folder, check=True, timeout=60,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return (Path(folder) / f"{cell}.spice").read_text()


def device_lines(text):
    lines = [line.strip() for line in text.splitlines()]
    devices = [line for line in lines
               if line and (not line.startswith("*") or line.startswith("*.PININFO"))]
    if not any(line.startswith(".subckt ") for line in devices):
        raise ValueError("netlist has no .subckt line")
    if not any(line[0].isalpha() for line in devices):
        raise ValueError("netlist has no devices")
    return devices


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------
def test_device_lines_keep_order_and_nodes():
    text = "* title\n.subckt c A B\nN1 A B VSS VSS nmos_lvt l=20n nfin=2\n.ends\n"
    assert device_lines(text) == [".subckt c A B",
                                  "N1 A B VSS VSS nmos_lvt l=20n nfin=2", ".ends"]
    swapped = text.replace("N1 A B", "N1 B A")
    assert device_lines(swapped) != device_lines(text)


@pytest.mark.parametrize("text", ["", "* only a comment\n", ".subckt c A\n.ends\n"])
def test_empty_netlist_fails(text):
    with pytest.raises(ValueError):
        device_lines(text)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        netlist("nokit_cell", tmp_path)


@pytest.mark.parametrize("cell", CELLS)
def test_redrawn_cell_netlist_is_unchanged(cell, tmp_path):
    reference = (CASES / f"{cell}.spice").read_text()
    assert reference.startswith(HEADER.format(cell=cell))
    assert device_lines(netlist(cell, tmp_path)) == device_lines(reference)


# ---------------------------------------------------------------------------
# Reference writer
# ---------------------------------------------------------------------------
def write_reference(cell, folder):
    text = netlist(cell, folder)
    body = [line for line in text.splitlines(keepends=True)
            if not line.startswith("** sch_path:")]
    CASES.mkdir(parents=True, exist_ok=True)
    (CASES / f"{cell}.spice").write_text(HEADER.format(cell=cell) + "".join(body))


if __name__ == "__main__":
    import tempfile

    if len(sys.argv) < 3 or sys.argv[1] != "--reference":
        sys.exit("usage: test_schematic_netlists.py --reference CELL...")
    for name in sys.argv[2:]:
        with tempfile.TemporaryDirectory() as scratch:
            write_reference(name, scratch)
