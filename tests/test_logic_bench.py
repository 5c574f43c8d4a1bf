# ---------------------------------------------------------------------------
# test_logic_bench.py   Tests of the logic bench closed around the model
# ---------------------------------------------------------------------------
import copy
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
HERE = ROOT / "benches" / "logic"
SCRIPT = HERE / "run.py"
PLANTED = ROOT / "tests" / "faults" / "logic_coarse_window.patch"
sys.path.insert(0, str(HERE))

import closed_loop  # noqa: E402
from bench_module import load  # noqa: E402
from blare.logic import SATURATED, classify, word_for  # noqa: E402
from closed_loop import Fit, FitError, Plant  # noqa: E402

bench = load("logic_bench", "benches", "logic", "run.py")
fits = load("logic_bench_fits", "benches", "logic", "fits.py")

T_REFERENCE = 3.2e-9
CORNERS = ("typical", "slow", "fast")
RATIOS = (14, 16, 18)


def figure(text, name):
    values = [line.split("=")[1].strip() for line in text.splitlines() if line.startswith(f"{name} =")]
    assert len(values) == 1, text
    return float(values[0])


def verdict(text, simulator, case):
    words = [line.split() for line in text.splitlines()]
    found = [line[2] for line in words if len(line) >= 3 and line[:2] == [simulator, case]]
    assert len(found) == 1, text
    return found[0]


def run_script(*arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, cwd=ROOT)
    return done.returncode, done.stdout


# ---------------------------------------------------------------------------
# A plant with round numbers
# ---------------------------------------------------------------------------
# 200 ps at coarse 0, medium 128 and fine 32, 0.01 ps less a fine code and
# 0.2 ps less a medium code, TDC of 2.5 ps with a 6.5 LSB offset pulse.

FINE_PERIOD = -0.01e-12
MEDIUM_PERIOD = -0.2e-12


def round_fit(**changes):
    band = np.zeros((3, 10))
    band[0, 1:9] = [MEDIUM_PERIOD * (1 << bit) for bit in range(8)]
    band[0, 9] = FINE_PERIOD
    band[0, 0] = 200e-12 - 128 * MEDIUM_PERIOD - 32 * FINE_PERIOD
    tdc = np.zeros((3, 4))
    tdc[0] = [2.5e-12, 6.5, 6.5, 0.0]
    data = {"generated": "test", "corner": "typical", "vdd": 0.7, "temperature": 25.0,
            "bank": {"temperature": 25.0, "base": 200e-12, "bits": [-5e-12, -10e-12, -20e-12, -40e-12, -80e-12]},
            "bands": {"0": band.tolist()}, "choice": {"14": 0, "16": 0, "18": 0}, "tdc": tdc.tolist()}
    data.update(changes)
    return data


def test_round_plant_known_answers():
    fit = Fit.from_dict(round_fit())
    assert fit.frequency(16, 0, 128, 32) == pytest.approx(5e9, rel=1e-12)
    assert fit.frequency(16, 1, 128, 32) == pytest.approx(1 / 195e-12, rel=1e-12)
    assert fit.frequency(16, 0, 128, 33) == pytest.approx(1 / 199.99e-12, rel=1e-12)
    assert fit.step == pytest.approx(2.5e-12) and fit.register == 6
    gain = 1 / 199.99e-12 - 1 / 200e-12
    assert fit.phase_gain(16, 0, 128) == pytest.approx(gain * T_REFERENCE ** 2 / (16 * 2.5e-12), rel=1e-9)
    assert fit.medium_ratio(16, 0, 128) == pytest.approx(20.0, rel=2e-3)


def test_plant_with_the_rounded_tip_loads():
    tdc = np.zeros((3, 8))
    tdc[0] = [2.5e-12, 6.5, 6.5, 0.0, 0.3, 0.2, 0.1, 0.0]
    fit = Fit.from_dict(round_fit(tdc=tdc.tolist()))
    assert fit.tdc.roundings(25.0) == pytest.approx((0.3, 0.2))
    assert fit.step == pytest.approx(2.5e-12) and fit.offsets == pytest.approx((6.5, 6.5))


def test_plant_at_the_target_converts_zero_error():
    fit = Fit.from_dict(round_fit())
    plant = Plant(fit, 16)
    word, phase, wrap, frequency, error = plant.cycle(0, 0, 128, 32, 1)
    assert (word, frequency, error) == (closed_loop.IDLE_WORD, 0.0, None)

    # The release is retimed to the DCO edge after REF, 8 DCO cycles in, so
    # the first REF edge sees no FB edge yet and the next one sees FB on time.
    word, phase, wrap, frequency, error = plant.cycle(1, 0, 128, 32, 1)
    assert word == closed_loop.IDLE_WORD and error is None
    word, phase, wrap, frequency, error = plant.cycle(1, 0, 128, 32, 1)
    assert error == pytest.approx(0.0, abs=1e-18)
    assert word == (1, *word_for(6), 1)
    assert (phase, wrap) == (closed_loop.phase_table(2)[0], 1)


@pytest.mark.parametrize("scale, sign", [(0.99, 1), (1.045, 0)])
def test_plant_error_sign_and_size(scale, sign):
    # A late FB edge gives a positive error and SIGN high. At 1.045 the
    # release lands on DCO edge 9, so the second REF edge sees FB early.
    plant = Plant(Fit.from_dict(round_fit()), 16)
    plant.scale = scale
    frequency = scale * 5e9
    plant.cycle(1, 0, 128, 32, 1)
    word, _, _, _, error = plant.cycle(1, 0, 128, 32, 1)
    at_reference = 16 * scale + 8 * scale - math.ceil(8 * scale)
    expected = (16 - at_reference) / frequency
    assert error == pytest.approx(expected, rel=1e-9)
    raw = math.floor(abs(expected) / 2.5e-12 + 6.5)
    assert word == (sign, *word_for(raw), 1)


def test_divider_counts_at_its_top_frequency():
    # At 5 GHz through a divider that tops out at 4 GHz, the release lands
    # on counted edge 7 and the second REF edge sees 12.2 counted edges.
    plant = Plant(Fit.from_dict(round_fit()), 16, divider_top=4e9)
    plant.cycle(1, 0, 128, 32, 1)
    word, _, _, frequency, error = plant.cycle(1, 0, 128, 32, 1)
    assert frequency == pytest.approx(5e9, rel=1e-12)
    assert error == pytest.approx((16 - 12.2) / 4e9, rel=1e-9)
    assert classify(*word, 6).kind == SATURATED and word[3] == 0

    # a top above the DCO changes nothing
    plant = Plant(Fit.from_dict(round_fit()), 16, divider_top=5.1e9)
    plant.cycle(1, 0, 128, 32, 1)
    assert plant.cycle(1, 0, 128, 32, 1)[4] == pytest.approx(0.0, abs=1e-18)


def test_divider_hold_stops_fb():
    plant = Plant(Fit.from_dict(round_fit()), 16)
    plant.cycle(1, 0, 128, 32, 1)
    plant.cycle(1, 0, 128, 32, 1)
    word, phase, wrap, _, error = plant.cycle(1, 0, 128, 32, 0)
    assert (word, phase, wrap, error) == (closed_loop.IDLE_WORD, 0, 0, None)


# ---------------------------------------------------------------------------
# Plant files
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_plant_files_load(corner):
    path = ROOT / "tests" / "cases" / f"logic_plant_{corner}.json"
    data = json.loads(path.read_text())
    assert data["generated"].startswith("Generated by benches/logic/fits.py (make plants)")
    assert "dirty" not in data["generated"]
    fit = Fit.load(path)
    assert fit.corner == corner
    for ratio in (14, 16, 18):
        coarse, medium = fit.calibrated(ratio)
        assert fit.frequency(ratio, coarse, medium, 32) == pytest.approx(ratio / T_REFERENCE, rel=0.01)


def garbled():
    cases = []
    for key in closed_loop.FIELDS:
        data = round_fit()
        del data[key]
        cases.append(data)
    band = round_fit()["bands"]["0"]
    cases += [
        round_fit(bank={"temperature": 25.0, "base": 200e-12, "bits": [5e-12, -10e-12, -20e-12, -40e-12, -80e-12]}),
        round_fit(bank={"temperature": 25.0, "base": 200e-12, "bits": [-5e-12] * 4}),
        round_fit(bank={"temperature": 25.0, "base": "fast", "bits": [-5e-12] * 5}),
        round_fit(bands={"0": band[:2]}),
        round_fit(bands={"0": [[float("nan")] * 10] * 3}),
        round_fit(bands={"32": band}),
        round_fit(bands={}),
        round_fit(choice={"14": 0, "16": 3, "18": 0}),
        round_fit(choice={"16": 0}),
        round_fit(tdc=[[-2.5e-12, 6.5, 6.5, 0.0], [0.0] * 4, [0.0] * 4]),
        round_fit(tdc=[[2.5e-12, 6.5, 6.5], [0.0] * 3, [0.0] * 3]),
        round_fit(vdd="nominal"),
        [],
    ]
    return cases


@pytest.mark.parametrize("data", garbled())
def test_garbled_plant_is_refused(data):
    with pytest.raises(FitError):
        Fit.from_dict(data)


def test_unreadable_plant_file_is_refused(tmp_path):
    with pytest.raises(FitError):
        Fit.load(tmp_path / "absent.json")
    path = tmp_path / "broken.json"
    path.write_text('{"corner": ')
    with pytest.raises(FitError):
        Fit.load(path)


def test_generator_writes_a_plant_from_a_model_run(tmp_path):
    model = {key: value for key, value in round_fit().items() if key in ("bank", "bands", "choice", "tdc")}
    (tmp_path / "model_fit.json").write_text(json.dumps(model))
    plant = fits.plant_file(tmp_path, "slow", 0.665, "abc1234")
    assert plant["temperature"] == 125.0 and plant["vdd"] == 0.665
    assert "benches/logic/fits.py" in plant["generated"] and "on commit abc1234" in plant["generated"]
    assert "--corner slow --at vdd=0.665" in plant["generated"]
    assert Fit.from_dict(plant).corner == "slow"

    with pytest.raises(FitError):
        fits.plant_file(tmp_path, "nokit", 0.665, "abc1234")
    with pytest.raises(FitError):
        fits.plant_file(tmp_path / "absent", "slow", 0.665, "abc1234")
    broken = copy.deepcopy(model)
    del broken["bank"]
    (tmp_path / "model_fit.json").write_text(json.dumps(broken))
    with pytest.raises(FitError):
        fits.plant_file(tmp_path, "slow", 0.665, "abc1234")


# ---------------------------------------------------------------------------
# Results of a simulator
# ---------------------------------------------------------------------------
def results_file(path, cases):
    rows = []
    for name, problem in cases:
        inner = "" if problem is None else f'<failure message="{problem}"/>'
        rows.append(f'<testcase classname="cases" name="{name}">{inner}</testcase>')
    path.write_text(f'<testsuites><testsuite name="all">{"".join(rows)}</testsuite></testsuites>')
    return path


def test_case_results_known_answers(tmp_path):
    cases = ["one", "two", "three", "four"]
    path = results_file(tmp_path / "results.xml", [("one", None), ("two", "code 5 beyond 4"), ("three", None),
                                                     ("three", None), ("extra", None)])
    results = bench.case_results(path, cases)
    assert results == {"one": None, "two": "code 5 beyond 4", "three": "reported twice", "four": "not run"}


def test_case_results_of_a_missing_or_garbled_file(tmp_path):
    assert all(bench.case_results(tmp_path / "absent.xml", ["one", "two"]).values())
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite")
    assert all(bench.case_results(path, ["one", "two"]).values())


def test_every_case_is_expected():
    assert len(bench.CASES) == len(set(bench.CASES)) == 19
    assert set(bench.KNOWN_MISSES) <= set(bench.CASES)


def test_known_miss_counts_only_its_own_failure():
    known = {"two": ("g 0.14 against", "reason two"), "four": ("states", "reason four"),
             "five": ("tail", "reason five")}
    results = {"one": None, "two": "g 0.14 against the plant's 0.12", "three": "r 18 against 20",
               "four": "icarus did not run (SystemExit 1)", "five": None}
    lines, failures, missed = bench.verdicts("icarus", results, known)
    words = {line.split()[1]: line.split()[2] for line in lines}
    assert words == {"one": "passed", "two": "missed", "three": "FAILED", "four": "FAILED", "five": "FAILED"}
    assert (failures, missed) == (3, 1)
    assert "reason two" in lines[1]


# ---------------------------------------------------------------------------
# Whole runs
# ---------------------------------------------------------------------------
def test_logic_passes_every_case_but_the_known_misses(tmp_path):
    status, text = run_script("--work", str(tmp_path / "run"))
    assert status == 0, text
    assert figure(text, "failures") == 0
    assert figure(text, "known_misses") == len(bench.SIMULATORS) * len(bench.KNOWN_MISSES)
    assert figure(text, "cpu_s") > 0
    for simulator in bench.SIMULATORS:
        for case in bench.CASES:
            assert verdict(text, simulator, case) == ("missed" if case in bench.KNOWN_MISSES else "passed")


def test_planted_fault_is_caught(tmp_path):
    copy_root = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy_root / "rtl")
    assert "deliberate test bug" in PLANTED.read_text().splitlines()[0]
    subprocess.run(["patch", "-p1", "-i", str(PLANTED)], cwd=copy_root, check=True, capture_output=True)
    status, text = run_script("--rtl", str(copy_root / "rtl"), "--work", str(tmp_path / "run"))
    assert status == 0, text
    assert figure(text, "failures") > 0
    assert verdict(text, "icarus", "cold_start_locks/corner=typical/ratio=16") == "FAILED"
    assert verdict(text, "verilator", "cold_start_locks/corner=typical/ratio=16") == "FAILED"


def test_broken_logic_fails_every_case(tmp_path):
    copy_root = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy_root)
    (copy_root / "blare_registers.sv").write_text("module blare_registers (\n")
    status, text = run_script("--rtl", str(copy_root), "--work", str(tmp_path / "run"), "--simulator", "icarus")
    assert status != 0
    assert figure(text, "failures") == len(bench.CASES)

    status, text = run_script("--rtl", str(tmp_path / "empty"), "--work", str(tmp_path / "run"),
                              "--simulator", "icarus")
    assert status != 0
    assert figure(text, "failures") == len(bench.CASES)


def test_missing_plant_fails_its_cases(tmp_path):
    plants = tmp_path / "plants"
    plants.mkdir()
    for corner in ("typical", "fast"):
        shutil.copy(ROOT / "tests" / "cases" / f"logic_plant_{corner}.json", plants)
    status, text = run_script("--plants", str(plants), "--work", str(tmp_path / "run"), "--simulator", "icarus")
    assert status == 0, text
    assert figure(text, "failures") == 4
    assert all(verdict(text, "icarus", f"cold_start_locks/corner=slow/ratio={ratio}") == "FAILED" for ratio in RATIOS)
    assert verdict(text, "icarus", "trim_centres_code_zero/corner=slow") == "FAILED"
