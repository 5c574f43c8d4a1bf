# ---------------------------------------------------------------------------
# test_reset_bench.py   Tests of the Icarus reset bench
# ---------------------------------------------------------------------------
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "reset" / "run.py"
PLANTED = Path(__file__).resolve().parent / "reset_planted_x.patch"

specification = importlib.util.spec_from_file_location("reset_bench", SCRIPT)
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)


def run_script(*arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, cwd=ROOT)
    return done.returncode, done.stdout


def figure(text, name):
    values = [line.split("=")[1].strip() for line in text.splitlines() if line.startswith(f"{name} =")]
    assert len(values) == 1, text
    return float(values[0])


# ---------------------------------------------------------------------------
# Log reading
# ---------------------------------------------------------------------------
def test_unknown_outputs_known_answers():
    assert bench.unknown_outputs("reset_test: outputs 29 unknown 0\n") == []
    text = ("noise\nreset_test: unknown coarse_code at release in round 0\n"
            "reset_test: unknown drive_0 after 1 CKR edges in round 0\nreset_test: outputs 29 unknown 2\n")
    assert bench.unknown_outputs(text) == ["coarse_code", "drive_0"]


@pytest.mark.parametrize("text", [
    "",
    "reset_test: outputs 29 unknown 0\nreset_test: outputs 29 unknown 0\n",
    "reset_test: outputs 29 unknown 1\n",
    "reset_test: unknown coarse_code at release\nreset_test: outputs 29 unknown 0\n",
    "reset_test: outputs 0 unknown 0\n",
    "reset_test: outputs many unknown 0\n",
    "reset_test: unknown\nreset_test: outputs 29 unknown 0\n",
])
def test_unknown_outputs_refuses_a_garbled_log(text):
    with pytest.raises(bench.BenchError):
        bench.unknown_outputs(text)


# ---------------------------------------------------------------------------
# Whole runs
# ---------------------------------------------------------------------------
def test_logic_leaves_no_unknown_output(tmp_path):
    status, text = run_script("--work", str(tmp_path / "run"))
    assert status == 0, text
    assert figure(text, "unknown_outputs") == 0
    assert figure(text, "cpu_s") >= 0


def test_planted_unknown_is_found(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(PLANTED)], cwd=copy, check=True, capture_output=True)
    status, text = run_script("--rtl", str(copy / "rtl"), "--work", str(tmp_path / "run"))
    assert status == 0, text
    assert figure(text, "unknown_outputs") >= 1
    assert "unknown output: coarse_code" in text


def test_icarus_failure_fails_the_bench(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    (copy / "blare_registers.sv").write_text("module blare_registers (\n")
    status, text = run_script("--rtl", str(copy), "--work", str(tmp_path / "run"))
    assert status != 0
    assert "unknown_outputs" not in text

    status, text = run_script("--rtl", str(tmp_path / "empty"), "--work", str(tmp_path / "run"))
    assert status != 0
