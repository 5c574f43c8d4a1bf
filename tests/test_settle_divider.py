# ---------------------------------------------------------------------------
# test_settle_divider.py   Behavioural divider of the settle bench
# ---------------------------------------------------------------------------
import shutil
import subprocess

import numpy as np
import pytest

from bench_module import ROOT, load
from blare import clocking, simlog, waveform

settle = load("settle_bench", "benches", "settle", "run.py")

FIT  = {"tc_rise_delay": 30e-12, "tc_fall_delay": 50e-12, "tc_edge": 12e-12}
VDD  = 0.7
DECK = ROOT / "tests" / "cases" / "settle_divider.sp"

# Edges of the case deck: CKP crosses mid-supply 7.5 ps into each 200 ps
# period, and REF every 3.4 ns (17 clock periods) from 0.55 ns. RSTB rises
# at 2.2 ns, the REF edge at 3.95 ns arms the release on the fall at
# 4.0075 ns, and the rise at 4.1075 ns is count 1.
CLOCK_PERIOD = 200e-12
COUNT_ONE    = 4.1075e-9
READ_AFTER   = 1.6e-9


# ---------------------------------------------------------------------------
# Buffer delays
# ---------------------------------------------------------------------------
def test_buffer_delays_take_the_bridges_and_ramp_off_the_fit():
    delays = settle.buffer_delays(FIT)
    assert delays["tc_rise"] == pytest.approx(15e-12, abs=1e-15)
    assert delays["tc_fall"] == pytest.approx(35e-12, abs=1e-15)
    assert delays["ph"] == pytest.approx(15e-12, abs=1e-15)


def test_fit_shorter_than_the_bridges_fails():
    with pytest.raises(settle.BenchError):
        settle.buffer_delays(FIT | {"tc_rise_delay": 14e-12})


def test_fit_without_edge_fails():
    with pytest.raises(KeyError):
        settle.buffer_delays({"tc_rise_delay": 30e-12, "tc_fall_delay": 50e-12})


# ---------------------------------------------------------------------------
# Model against its case deck
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("settle_divider")
    settle.compile_divider(folder)
    deck = DECK.read_text().replace("* divider\n", "\n".join(settle.divider_lines(FIT, VDD)) + "\n")
    (folder / DECK.name).write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and simlog.problems(log) == [], log[-2000:]
    names = ["CKP", "REF", "RSTB", "TC"] + [f"PH{i}" for i in range(5)]
    return waveform.read_wrdata(folder / "settle_divider.dat", names)


def edges(waves, name, edge="rise"):
    return waveform.crossings(*waves[name], VDD / 2, edge)


def test_terminal_count_every_sixteen_clock_edges(waves):
    clock = edges(waves, "CKP")
    terminal = edges(waves, "TC")
    assert len(terminal) == 6
    between = [np.sum((clock > first) & (clock < second)) for first, second in zip(terminal, terminal[1:])]
    assert between == [16] * 5
    assert terminal[0] == pytest.approx(COUNT_ONE + 14 * CLOCK_PERIOD + 30e-12, abs=1.6e-12)


def test_terminal_count_delays_follow_the_fit(waves):
    clock = edges(waves, "CKP")
    for edge, fitted in (("rise", 30e-12), ("fall", 50e-12)):
        terminal = edges(waves, "TC", edge)
        delays = terminal - clock[np.searchsorted(clock, terminal) - 1]
        assert np.all(delays >= fitted - 0.1e-12), edge
        assert np.all(delays <= fitted + 1.6e-12), edge


def test_phase_reads_hold_then_one_count_further_each_reference(waves):
    references = edges(waves, "REF")
    stop = waves["PH0"][0][-1]
    codes = []
    for reference in references[references + READ_AFTER < stop]:
        bits = [int(np.interp(reference + READ_AFTER, *waves[f"PH{i}"]) > VDD / 2) for i in range(5)]
        codes.append(clocking.phase_code(bits))
    held = [clocking.HOLD_CODE] * 2
    counted = [clocking.phase_codes(settle.SWALLOW)[count] for count in range(1, 6)]
    assert codes == held + counted
