# ---------------------------------------------------------------------------
# test_simlog.py   Failure lines of simulation logs
# ---------------------------------------------------------------------------
import pytest

from blare.simlog import problems

STARTED = "blare_cosim: presets "

CLEAN = """\
Circuit: * Blare whole-loop lock run
Warning: vector REF_IN has no source impedance given
blare_cosim: presets divider_select=2 coarse=16 medium=128 lock_cycles=16
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Transient solution failed -
 trying again with a smaller step
No. of Data Rows : 61234
Total analysis time (seconds) = 812.4
"""


def test_clean_log_has_no_problem():
    assert problems(CLEAN, STARTED) == []


@pytest.mark.parametrize("line", [
    "FATAL: rtl/blare_cosim.sv:72: blare_cosim: 1 bad presets",
    "ERROR: rtl/blare_logic.sv:40: assertion failed",
    "blare_cosim: error: coarse=32 is above 31",
    "VVP error: vpi_get_value of a null handle",
    "Error: no such vector v(xblare.fb)",
    "doAnalyses: TRAN:  Timestep too small; time = 4.1e-09, timestep = 1.25e-20: trouble with node \"xblare.fb\"",
    "simulation(s) aborted",
    "Instance: adivider Message: XSPICE time is behind vtime:",
    "Instance: adivider Message: Warning simulated event is in the past:",
    "Instance: alogic Message: WARNING: output scheduled with impossible delay (-2.5e-13) at 4.1e-09.",
])
def test_planted_error_line_is_reported(line):
    text = CLEAN.replace("Doing analysis", line + "\nDoing analysis")
    assert problems(text, STARTED) == [line]


def test_missing_start_line_is_reported():
    text = CLEAN.replace(STARTED, "")
    assert problems(text, STARTED) == [f"no line starting {STARTED!r}"]


def test_start_line_is_optional():
    assert problems("Total analysis time (seconds) = 1.0\n") == []


def test_every_bad_line_is_kept_in_order():
    text = "Error: first\nfine\nFATAL: second\n"
    assert problems(text) == ["Error: first", "FATAL: second"]


@pytest.mark.parametrize("garbled", [None, b"FATAL: bytes", 12])
def test_log_that_is_not_text_fails(garbled):
    with pytest.raises(ValueError):
        problems(garbled)

