# ---------------------------------------------------------------------------
# test_lock_bench.py   Lock bench DCO figures, model start and stepped runs
# ---------------------------------------------------------------------------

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

def stepped(tmp_path, monkeypatch, stops, error="Timestep too small"):
    """Steps that run_stepped writes, when every step in stops ends on error."""
    deck = tmp_path / "lock.sp"
    written = []

    def run(path, folder, stop, started=None):
        (folder / f"{path.stem}.log").write_text(f"step {written[-1]}\n")
        if written[-1] in stops:
            raise lock.BenchError(f"ngspice failed on {path.name}: ['{error}']")

    monkeypatch.setattr(lock, "run_ngspice", run)
    lock.run_stepped(written.append, deck, tmp_path, 1e-9, "lock")
    return written


def test_stepped_run_passes_at_the_longest_step(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "step_in_use", lock.MAX_STEP)
    assert stepped(tmp_path, monkeypatch, set()) == [lock.MAX_STEP]
    assert lock.step_in_use == lock.MAX_STEP
    assert not list(tmp_path.glob("*_stopped_*"))


def test_stepped_run_keeps_the_stopped_log_and_the_shorter_step(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "step_in_use", lock.MAX_STEP)
    assert stepped(tmp_path, monkeypatch, {lock.MAX_STEP}) == [lock.MAX_STEP, lock.RETRY_STEP]
    assert (tmp_path / "lock_stopped_3ps.log").read_text() == f"step {lock.MAX_STEP}\n"
    assert lock.step_in_use == lock.RETRY_STEP
    assert stepped(tmp_path, monkeypatch, set()) == [lock.RETRY_STEP]


def test_stepped_run_fails_after_the_last_step(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "step_in_use", lock.MAX_STEP)
    with pytest.raises(lock.BenchError, match="Timestep too small"):
        stepped(tmp_path, monkeypatch, {lock.MAX_STEP, lock.RETRY_STEP, lock.LAST_STEP})
    assert sorted(path.name for path in tmp_path.glob("*_stopped_*")) == ["lock_stopped_2.5ps.log",
                                                                          "lock_stopped_3ps.log"]


def test_stepped_run_does_not_rerun_another_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "step_in_use", lock.MAX_STEP)
    with pytest.raises(lock.BenchError, match="behind vtime"):
        stepped(tmp_path, monkeypatch, {lock.MAX_STEP}, error="XSPICE time is behind vtime")
    assert not list(tmp_path.glob("*_stopped_*"))
