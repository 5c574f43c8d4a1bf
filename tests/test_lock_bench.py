# ---------------------------------------------------------------------------
# test_lock_bench.py   Lock bench DCO figures, model start and stepped runs
# ---------------------------------------------------------------------------

import re
import sys

import numpy as np
import pytest

from bench_module import ROOT, load
from blare import model_loop

sys.path.insert(0, str(ROOT / "benches" / "lock"))
lock = load("lock_bench", "benches", "lock", "run.py")

VDD   = 0.7
F_DCO = lock.N_DIVIDE * lock.F_REF
DCO   = {"kdco_hz": 1.3e6, "r_fine_per_medium": 21.0}
TDC   = {"step_ps": 3.4, "offset_code": 10}
CODES = {"medium": 135, "fine": 37.25}
STEP  = 20e-12


def waves(frequency, drift=0.0, stop=20e-9, fine=37):
    """CKP of a clock whose frequency ramps by drift over 6 ns, and the observed fine code."""
    t = np.arange(0, stop, 0.5e-12)
    phase = frequency * t + 0.5 * (drift / lock.FREQUENCY_WINDOW) * t ** 2
    data = {"ckp": (t, VDD / 2 * (1 + np.sin(2 * np.pi * phase)))}
    for bit in range(7):
        data[f"fine{bit}"] = (t, np.full_like(t, VDD * ((fine >> bit) & 1)))
    return data


# ---------------------------------------------------------------------------
# DCO frequency and drift over a window
# ---------------------------------------------------------------------------

def test_frequency_known_answer():
    frequency, drift = lock.dco_frequency(waves(5.001e9), VDD, 17e-9)
    assert frequency == pytest.approx(5.001e9, abs=2e3)
    assert abs(drift) < 5e3


@pytest.mark.parametrize("drift", [0.6e6, -0.6e6])
def test_drift_known_answer_either_sign(drift):
    _, measured = lock.dco_frequency(waves(5e9, drift), VDD, 17e-9)
    assert measured == pytest.approx(drift / 2, rel=0.05)


def test_window_ends_at_stop():
    data = waves(5e9, 6e6)
    early, _ = lock.dco_frequency(data, VDD, 10e-9)
    late, _ = lock.dco_frequency(data, VDD, 17e-9)
    assert late - early == pytest.approx(6e6 * 7e-9 / lock.FREQUENCY_WINDOW, rel=0.05)


def test_frequency_needs_edges():
    with pytest.raises(lock.BenchError, match="CKP edges"):
        lock.dco_frequency(waves(5e9, stop=3e-9), VDD, 17e-9)


def test_before_close_reads_frequency_and_code(capsys):
    frequency, fine = lock.before_close(waves(5.0005e9, fine=38), VDD, 17e-9, DCO["kdco_hz"])
    assert frequency == pytest.approx(5.0005e9, abs=2e3)
    assert fine == 38
    assert "dco_drift_mhz" in capsys.readouterr().out


@pytest.mark.parametrize("drift", [0.6e6, -0.6e6])
def test_before_close_refuses_a_drifting_dco(drift):
    with pytest.raises(lock.BenchError, match="fine code"):
        lock.before_close(waves(5e9, drift), VDD, 17e-9, DCO["kdco_hz"])


@pytest.mark.parametrize("offset", [3e6, -3e6])
def test_before_close_refuses_a_dco_off_target(offset):
    with pytest.raises(lock.BenchError, match="fine codes from"):
        lock.before_close(waves(F_DCO + offset), VDD, 17e-9, DCO["kdco_hz"])


# ---------------------------------------------------------------------------
# Model started at the measured frequency
# ---------------------------------------------------------------------------

def model(frequency, fine=CODES["fine"], cycles=6):
    gains = lock.loop_gains(DCO, TDC)
    return np.asarray(lock.model_step_errors(DCO, TDC, CODES, gains, STEP, cycles, frequency, fine))


def test_model_at_n_times_reference_is_the_plain_model():
    codes = CODES | {"fine": 37.0}
    gains = lock.loop_gains(DCO, TDC)
    plain = model_loop.phase_step_errors(DCO, TDC, lock.N_DIVIDE, codes, gains, STEP, 6)
    ours = lock.model_step_errors(DCO, TDC, codes, gains, STEP, 6, F_DCO, 37.0)
    assert np.asarray(ours) == pytest.approx(np.asarray(plain), abs=1e-16)


@pytest.mark.parametrize("offset", [1e6, -1e6])
def test_model_offset_moves_the_first_cycle(offset):
    errors, still = model(F_DCO + offset), model(F_DCO)
    assert errors[0] == pytest.approx(STEP, abs=1e-15)
    drift = -lock.N_DIVIDE * offset / F_DCO ** 2
    assert errors[1] - still[1] == pytest.approx(drift, rel=0.02)


def test_model_anchor_is_the_observed_code():
    anchored = model(F_DCO, fine=37.0)
    shifted = model(F_DCO + 0.25 * DCO["kdco_hz"], fine=CODES["fine"])
    assert anchored == pytest.approx(shifted, abs=0.01e-12)


@pytest.mark.parametrize("frequency, fine", [(np.nan, 37.0), (0.0, 37.0), (-F_DCO, 37.0), (F_DCO, np.nan)])
def test_model_refuses_a_garbled_start(frequency, fine):
    with pytest.raises(ValueError, match="cannot start the model"):
        model(frequency, fine)


# ---------------------------------------------------------------------------
# Code correction
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("bounds, medium, fine", [((), 134, 37 + 56.0 - 2 * 21.0), ((20, 44), 135, 37 + 56.0 - 3 * 21.0)])
def test_correction_carries_outside_its_range(bounds, medium, fine):
    codes = {"medium": 132, "fine": 37.0, "r_fine_per_medium": 21.0}
    corrected = lock.corrected_codes(codes, F_DCO - 56 * DCO["kdco_hz"], DCO["kdco_hz"], *bounds)
    assert corrected["medium"] == medium
    assert corrected["fine"] == pytest.approx(fine)


@pytest.mark.parametrize("move, medium", [(-40.0, 130), (40.0, 134)])
def test_correction_either_way(move, medium):
    codes = {"medium": 132, "fine": 32.0, "r_fine_per_medium": 21.0}
    corrected = lock.corrected_codes(codes, F_DCO - move * DCO["kdco_hz"], DCO["kdco_hz"], 20, 44)
    assert corrected["medium"] == medium
    assert 20 <= corrected["fine"] <= 44


# ---------------------------------------------------------------------------
# Stepped runs
# ---------------------------------------------------------------------------

STOP = "doAnalyses: TRAN:  Timestep too small; time = {time:g}, timestep = 3.75e-24: cause unrecorded."


def stepped(tmp_path, monkeypatch, stops, error=STOP, nudged_reruns=None, rerun_shorter=True):
    """(step, breakpoints) of each run that run_stepped makes, when stops maps a run's index to its stop time."""
    deck = tmp_path / "lock.sp"
    runs = []

    def write(step):
        deck.write_text("* deck\n.tran 1p 1n\n.end\n")
        runs.append([step])

    def run(path, folder, stop, started=None):
        corners = re.search(r"PWL\(0 0 ([^)]*)\)", path.read_text())
        runs[-1].append([float(time) for time in corners[1].split()[::2]] if corners else [])
        (folder / f"{path.stem}.log").write_text(f"run {len(runs)}\n")
        if len(runs) - 1 in stops:
            raise lock.BenchError(f"ngspice failed on {path.name}: ['{error.format(time=stops[len(runs) - 1])}']")

    monkeypatch.setattr(lock, "run_ngspice", run)
    try:
        lock.run_stepped(write, deck, tmp_path, 1e-9, "lock", nudged_reruns=nudged_reruns, rerun_shorter=rerun_shorter)
    except lock.StepShortened:
        runs.append("shortened")
    return [tuple(run) if run != "shortened" else run for run in runs]


def test_stepped_run_passes_at_the_longest_step(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "step_in_use", lock.MAX_STEP)
    assert stepped(tmp_path, monkeypatch, {}) == [(lock.MAX_STEP, [])]
    assert lock.step_in_use == lock.MAX_STEP
    assert not list(tmp_path.glob("*_stopped_*"))


def test_stepped_run_reruns_a_stop_at_the_same_step_with_a_breakpoint_ahead(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "step_in_use", lock.MAX_STEP)
    runs = stepped(tmp_path, monkeypatch, {0: 45.8461e-9})
    assert runs == [(lock.MAX_STEP, []), (lock.MAX_STEP, [pytest.approx(45.8461e-9 - lock.NUDGE_BEFORE, abs=1e-15)])]
    assert (tmp_path / "lock_stopped_3ps.log").read_text() == "run 1\n"
    assert lock.step_in_use == lock.MAX_STEP


def test_stepped_run_without_nudges_goes_to_the_shorter_step_at_once(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "step_in_use", lock.MAX_STEP)
    runs = stepped(tmp_path, monkeypatch, {0: 45.8461e-9}, nudged_reruns=0)
    assert runs == [(lock.MAX_STEP, []), (lock.RETRY_STEP, [])]
    assert lock.step_in_use == lock.RETRY_STEP


def test_stepped_run_can_hand_a_shorter_step_back_instead_of_running_it(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "step_in_use", lock.MAX_STEP)
    runs = stepped(tmp_path, monkeypatch, {0: 45.8461e-9}, nudged_reruns=0, rerun_shorter=False)
    assert runs == [(lock.MAX_STEP, []), "shortened"]
    assert lock.step_in_use == lock.RETRY_STEP


def test_stepped_run_at_the_last_step_fails_rather_than_hand_back(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "step_in_use", lock.LAST_STEP)
    with pytest.raises(lock.BenchError, match="at every step down to 2 ps") as caught:
        stepped(tmp_path, monkeypatch, {0: 45.8461e-9}, nudged_reruns=0, rerun_shorter=False)
    assert not isinstance(caught.value, lock.StepShortened)


def test_stepped_run_places_a_breakpoint_ahead_of_every_stop(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "step_in_use", lock.MAX_STEP)
    monkeypatch.setattr(lock, "NUDGED_RERUNS", 2)
    runs = stepped(tmp_path, monkeypatch, {0: 45.8461e-9, 1: 60e-9})
    assert runs[2] == (lock.MAX_STEP, [pytest.approx(45.8461e-9 - lock.NUDGE_BEFORE, abs=1e-15),
                                       pytest.approx(60e-9 - lock.NUDGE_BEFORE, abs=1e-15)])
    assert (tmp_path / "lock_stopped_3ps_1.log").read_text() == "run 2\n"


def test_stepped_run_takes_and_keeps_a_shorter_step_after_the_reruns(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "step_in_use", lock.MAX_STEP)
    stops = {index: (10 + index) * 1e-9 for index in range(lock.NUDGED_RERUNS + 1)}
    runs = stepped(tmp_path, monkeypatch, stops)
    assert runs[-1] == (lock.RETRY_STEP, [])
    assert lock.step_in_use == lock.RETRY_STEP
    assert stepped(tmp_path, monkeypatch, {}) == [(lock.RETRY_STEP, [])]


def test_stepped_run_takes_the_shorter_step_when_a_rerun_stops_at_the_same_time(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "step_in_use", lock.MAX_STEP)
    runs = stepped(tmp_path, monkeypatch, {0: 170.834e-9, 1: 170.8341e-9})
    assert runs == [(lock.MAX_STEP, []), (lock.MAX_STEP, [pytest.approx(170.834e-9 - lock.NUDGE_BEFORE, abs=1e-15)]),
                    (lock.RETRY_STEP, [])]
    assert lock.step_in_use == lock.RETRY_STEP


def test_stepped_run_fails_after_the_last_step(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "step_in_use", lock.RETRY_STEP)
    stops = {index: (10 + index) * 1e-9 for index in range(2 * (lock.NUDGED_RERUNS + 1))}
    with pytest.raises(lock.BenchError, match="at every step down to 2 ps"):
        stepped(tmp_path, monkeypatch, stops)
    assert (tmp_path / f"lock_stopped_2ps_{lock.NUDGED_RERUNS}.log").exists()


def test_stepped_run_does_not_rerun_another_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "step_in_use", lock.MAX_STEP)
    with pytest.raises(lock.BenchError, match="behind vtime"):
        stepped(tmp_path, monkeypatch, {0: 1e-9}, error="XSPICE time is behind vtime")
    assert not list(tmp_path.glob("*_stopped_*"))


@pytest.mark.parametrize("text", ["", "doAnalyses: TRAN:  Timestep too small; cause unrecorded."])
def test_stop_time_must_be_given(text):
    with pytest.raises(lock.BenchError, match="no time"):
        lock.stop_time(text)


def test_breakpoints_go_before_the_analysis(tmp_path):
    deck = tmp_path / "lock.sp"
    deck.write_text("* deck\nR1 a 0 1k\n.tran 3p 10n 0 3p uic\n.end\n")
    lock.add_breakpoints(deck, [5e-9, 2e-9, 5e-9])
    lines = deck.read_text().splitlines()
    assert lines[3] == "VNUDGE NUDGE 0 PWL(0 0 2.000000e-09 0 5.000000e-09 0)"
    assert lines[5].startswith(".tran")
