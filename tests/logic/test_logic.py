# ---------------------------------------------------------------------------
# test_logic.py   Builds and runs the cocotb benches of the logic
# ---------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import pytest
from cocotb_tools.runner import get_results, get_runner

import bench_captures
import bench_cosim
import bench_cosim_rail
import bench_cosim_sequencer
import bench_cosim_start

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
WRAPPER = ROOT / "rtl" / "blare_cosim.sv"
CAPTURES = sorted((ROOT / "tests" / "cases").glob("tdc_captures_*.csv"))

BENCHES = [
    ("blare_tdc_decode", "bench_decode", 11, []),
    ("blare_loop_filter", "bench_filter", 14, []),
    ("blare_lock_detect", "bench_lock_detect", 11, []),
    ("blare_logic", "bench_logic", 7, []),
    ("blare_logic", "bench_sequencer", 18, []),
    ("blare_logic", "bench_trim", 3, []),
    ("blare_cosim", "bench_cosim", 6, bench_cosim.PLUSARGS),
    ("blare_cosim", "bench_cosim_rail", 1, bench_cosim_rail.PLUSARGS),
    ("blare_cosim", "bench_cosim_start", 1, bench_cosim_start.PLUSARGS),
    ("blare_cosim", "bench_cosim_sequencer", 1, bench_cosim_sequencer.PLUSARGS),
]


def run_bench(folder, toplevel, module, plusargs=(), environment=None):
    assert RTL, "no SystemVerilog sources in rtl/"
    path = os.pathsep.join(filter(None, [str(HERE), str(ROOT), os.environ.get("PYTHONPATH")]))
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=toplevel, build_dir=folder, always=True, timescale=("1ps", "1ps"))
    results = runner.test(hdl_toplevel=toplevel, test_module=module, build_dir=folder, test_dir=folder,
                          plusargs=list(plusargs), extra_env={"PYTHONPATH": path, **(environment or {})})
    return get_results(results)


@pytest.mark.parametrize("toplevel, module, cases, plusargs", BENCHES, ids=[bench[1] for bench in BENCHES])
def test_bench(tmp_path, toplevel, module, cases, plusargs):
    assert run_bench(tmp_path, toplevel, module, plusargs) == (cases, 0)


# ---------------------------------------------------------------------------
# Words captured by the TDC bench
# ---------------------------------------------------------------------------
# Files written before the TDC had toggle flops carry LAP0 to LAP2 and no
# lap counter bits. They stay listed as known misses until the TDC bench
# writes them again.
def stale_capture_file(path):
    header = next(line for line in path.read_text().splitlines() if not line.startswith("#"))
    names = {name.strip().lower() for name in header.split(",")}
    return "laps" not in names and "lapa1" not in names


@pytest.mark.parametrize("path", CAPTURES or [None], ids=[path.name for path in CAPTURES] or ["absent"])
def test_captured_words(tmp_path, path):
    if path is None:
        pytest.skip("no tests/cases/tdc_captures_*.csv to compare")
    if stale_capture_file(path):
        pytest.xfail(f"{path.name} holds words of the TDC before its toggle flops")
    assert bench_captures.captured_words(path)
    assert run_bench(tmp_path, "blare_tdc_decode", "bench_captures", environment={"BLARE_CAPTURES": str(path)}) \
        == (1, 0)


def test_capture_rows_in_both_forms():
    named = {"sign": "1", "samples": "0x003F", "laps": "0", "done": "1"}
    bits = {"SIGN": "0", "DONE": "1", **{f"Q{i}": str(int(i < 6)) for i in range(16)},
            "LAPA1": "1", "LAPA2": "0", "LAPB1": "0", "LAPB2": "1"}
    assert bench_captures.capture_of(named) == (1, 0x3F, 0, 1)
    assert bench_captures.capture_of(bits) == (0, 0x3F, 0b1001, 1)


@pytest.mark.parametrize("text", [
    "",
    "sign,samples,laps,done\n",
    "sign,samples,laps,done\n1,0x30,1\n",
    "sign,samples,laps,done\n1,0x30,16,1\n",
    "sign,samples,laps,done\n2,0x30,1,1\n",
    "sign,samples,laps,done\n1,lots,1,1\n",
    "sign,laps,done\n1,1,1\n",
    "sign,samples,lap,done\n1,0x30,1,1\n",
    "sign,samples,laps,done\n1,0x30,1,1,0\n",
])
def test_garbled_capture_file_fails(tmp_path, text):
    path = tmp_path / "tdc_captures_bad.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        bench_captures.captured_words(path)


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
        "divider_release": 1, "lock_bound": 4, "loss_bound": 24, "missed_limit": 4, "loop_start": 0,
        "sequencer": 0, "trim": 1, "kp_start": 10000, "ki_start": 320, "step_bound": 1 << 16, "trim_level": 48,
        "units_per_lsb": 64, "crossing_step": 25600, "crossing": 1,
    }


def test_plusargs_replace_presets(wrapper):
    status, text = start(wrapper, "+medium=131", "+kp=1000", "+loop_enable=1", "+fine_start=4194304",
                         "+lock_bound=2", "+loss_bound=63", "+missed_limit=16")
    assert status == 0, text
    values = presets(text)
    assert (values["medium"], values["kp"], values["loop_enable"], values["fine_start"]) == (131, 1000, 1, 64 << 16)
    assert (values["lock_bound"], values["loss_bound"], values["missed_limit"]) == (2, 63, 16)
    assert (values["coarse"], values["ki"], values["lock_cycles"]) == (16, 210, 64)


@pytest.mark.parametrize("plusarg", ["+coarse=32", "+fine_start=4194305", "+divider_select=5", "+loop_enable=2",
                                     "+lock_bound=64", "+loss_bound=64", "+missed_limit=17", "+sequencer=2",
                                     "+trim=2", "+kp_start=262144", "+step_bound=4194304", "+trim_level=97",
                                     "+units_per_lsb=128", "+crossing_step=131072", "+crossing=2"])
def test_out_of_range_preset_stops_the_run(wrapper, plusarg):
    status, text = start(wrapper, plusarg)
    assert status != 0
    assert f"blare_cosim: error: {plusarg[1:]}" in text
