# ---------------------------------------------------------------------------
# test_results.py   Results record from a signoff report
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from tools.results import RecordError, record

CASE = Path(__file__).parent / "cases" / "results"


def test_every_row_and_printed_figure_is_recorded():
    text = record(CASE, "0123abc", "signoff/blare.toml")
    assert "on commit 0123abc" in text
    assert "Verdict: SIGNOFF OPEN." in text
    assert "| dco_fmin | typical temp=-40 | 2.13464 | GHz | schematic | passed |" in text
    assert "| lock_typical | typical | 0 |  | schematic | failed (pending: the loop does not settle) |" in text
    assert "| lock | typical | cpu_s | 1148.2 |" in text
    assert "| dco | typical_temp_-40 | fmax_ghz | 33.917 |" in text
    assert "not a figure" not in text


def test_stretch_row_takes_its_status_from_the_note():
    text = record(CASE, "0123abc", "signoff/blare.toml")
    assert ("| static_phase_error | typical | 3.9164 | ps | schematic "
            "| stretch row, missed on the schematic: 3.9164 ps (at most 3) at typical |") in text


def test_rows_keep_the_order_of_the_report():
    text = record(CASE, "0123abc", "signoff/blare.toml")
    assert text.index("| dco_fmin |") < text.index("| lock_typical |")


@pytest.mark.parametrize("broken", ["report.json", "spec/values.csv"])
def test_missing_input_fails(tmp_path, broken):
    copy = tmp_path / "report"
    shutil.copytree(CASE, copy)
    (copy / broken).unlink()
    with pytest.raises(RecordError):
        record(copy, "0123abc", "signoff/blare.toml")


@pytest.mark.parametrize("broken, text", [
    ("report.json", "{\"name\": \"blare\""),
    ("report.json", "{\"name\": \"blare\", \"checks\": {}}"),
    ("spec/values.csv", "row,where,value,unit,netlist\ndco_fmin,typical,two,GHz,schematic\n"),
    ("spec/values.csv", "row,value\ndco_fmin,2.1\n"),
    ("spec/values.csv", "row,where,value,unit,netlist\n"),
])
def test_garbled_input_fails(tmp_path, broken, text):
    copy = tmp_path / "report"
    shutil.copytree(CASE, copy)
    (copy / broken).write_text(text)
    with pytest.raises(RecordError):
        record(copy, "0123abc", "signoff/blare.toml")
