# ---------------------------------------------------------------------------
# test_results.py   Results record from a signoff report
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from tools.results import RecordError, cpu_summary, cpu_table, record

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


def test_cpu_time_is_held_to_each_budget_and_summed():
    runs = [("lock", "typical", [("cpu_s", 2500.0)]), ("dco", "fast_temp_125", [("fmax_ghz", 9.0), ("cpu_s", 100.0)]),
            ("logic", "typical", [("failures", 0.0)])]
    rows, total = cpu_table(runs)
    assert rows == [("lock", "typical", 2500.0, 2400.0, False), ("dco", "fast_temp_125", 100.0, 360.0, True)]
    assert total == 2600.0
    rows, total = cpu_table(runs[::-1])
    assert [row[0] for row in rows] == ["dco", "lock"] and total == 2600.0


def test_a_simulating_run_with_two_cpu_times_fails():
    with pytest.raises(RecordError):
        cpu_table([("tdc", "slow", [("cpu_s", 1.0), ("cpu_s", 2.0)])])


def test_a_stopped_run_has_no_cpu_time_and_no_share_of_the_sum():
    rows, total = cpu_table([("tdc", "slow", [("step_ps", 3.0)]), ("tdc", "fast", [("cpu_s", 900.0)])])
    assert rows[0] == ("tdc", "slow", None, 1800.0, False) and total == 900.0


def test_the_record_sums_the_cpu_time():
    text = record(CASE, "0123abc", "signoff/blare.toml")
    assert "| lock | typical | 1148 | 2400 | yes |" in text


def test_the_cpu_summary_names_each_run_its_budget_and_the_total():
    text = cpu_summary(CASE)
    lock = next(line for line in text.splitlines() if line.startswith("lock/typical"))
    assert lock.split()[1:] == ["1148", "2400", "yes"]
    assert text.splitlines()[-1].startswith("total ") and "against 5 CPU-hours" in text


def test_the_cpu_summary_of_a_folder_with_no_run_fails(tmp_path):
    with pytest.raises(RecordError):
        cpu_summary(tmp_path)
