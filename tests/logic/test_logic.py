# ---------------------------------------------------------------------------
# test_logic.py   Builds and runs the cocotb benches of the logic
# ---------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import pytest
from cocotb_tools.runner import get_results, get_runner

import bench_cosim

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
WRAPPER = ROOT / "rtl" / "blare_cosim.sv"

BENCHES = [
    ("blare_tdc_decode", "bench_decode", 7, []),
    ("blare_loop_filter", "bench_filter", 7, []),
    ("blare_lock_detect", "bench_lock_detect", 7, []),
    ("blare_cosim", "bench_cosim", 5, bench_cosim.PLUSARGS),
]


@pytest.mark.parametrize("toplevel, module, cases, plusargs", BENCHES, ids=[bench[1] for bench in BENCHES])
def test_bench(tmp_path, toplevel, module, cases, plusargs):
    assert RTL, "no SystemVerilog sources in rtl/"
    path = os.pathsep.join(filter(None, [str(HERE), os.environ.get("PYTHONPATH")]))
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=toplevel, build_dir=tmp_path, always=True, timescale=("1ps", "1ps"))
    results = runner.test(hdl_toplevel=toplevel, test_module=module, build_dir=tmp_path, test_dir=tmp_path,
                          plusargs=list(plusargs), extra_env={"PYTHONPATH": path})
    assert get_results(results) == (cases, 0)


# ---------------------------------------------------------------------------
# Presets through plusargs
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def wrapper(tmp_path_factory):
    image = tmp_path_factory.mktemp("wrapper") / "blare_cosim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, RTL)], check=True)
    return image


def start(image, *plusargs):
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr


def presets(text):
    lines = [line for line in text.splitlines() if line.startswith("blare_cosim: presets ")]
    assert len(lines) == 1, text
    return {name: int(value) for name, value in re.findall(r"(\w+)=(\d+)", lines[0])}


def test_defaults_hold_the_loop_open_at_mid_codes(wrapper):
    status, text = start(wrapper)
    assert status == 0, text
    assert presets(text) == {
        "divider_select": 2, "coarse": 16, "medium": 128, "fine_start": 32 << 16, "kp": 17920, "ki": 210,
        "medium_step": 20 << 16, "offset": 6, "lock_cycles": 64, "loop_enable": 0, "dco_enable": 1,
        "divider_release": 1,
    }


def test_plusargs_replace_presets(wrapper):
    status, text = start(wrapper, "+medium=131", "+kp=1000", "+loop_enable=1", "+fine_start=4194304")
    assert status == 0, text
    values = presets(text)
    assert (values["medium"], values["kp"], values["loop_enable"], values["fine_start"]) == (131, 1000, 1, 64 << 16)
    assert (values["coarse"], values["ki"]) == (16, 210)


@pytest.mark.parametrize("plusarg", ["+coarse=32", "+fine_start=4194305", "+divider_select=5", "+loop_enable=2"])
def test_out_of_range_preset_stops_the_run(wrapper, plusarg):
    status, text = start(wrapper, plusarg)
    assert status != 0
    assert f"blare_cosim: error: {plusarg[1:]}" in text
