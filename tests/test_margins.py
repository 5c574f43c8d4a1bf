# ---------------------------------------------------------------------------
# test_margins.py   Margins lost to doubled wire loads
# ---------------------------------------------------------------------------
import json
import shutil
from pathlib import Path

import pytest

from tools.margins import margin, record
from tools.results import RecordError
from tools.results import record as results_record

CASE = Path(__file__).parent / "cases" / "margins"
RESULTS = Path(__file__).parent / "cases" / "results"


def row_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


@pytest.fixture
def text():
    return record(CASE / "single", CASE / "double", "0123abc", "signoff/blare.toml")


@pytest.fixture
def copies(tmp_path):
    for side in ("single", "double"):
        shutil.copytree(CASE / side, tmp_path / side)
    return tmp_path / "single", tmp_path / "double"


# Margins
def test_margin_is_taken_to_the_nearer_limit_and_positive_inside():
    assert margin(3.5, None, 4) == (0.5, 4)
    assert margin(5.8, 5.625, None) == pytest.approx((0.175, 5.625))
    assert margin(4.0, 3, 8) == (1.0, 3)
    assert margin(7.5, 3, 8) == (0.5, 8)
    assert margin(1.3772, 3, 8) == pytest.approx((-1.6228, 3))
    assert margin(1.0, None, 0) == (-1.0, 0)
    assert margin(1.0, None, None) is None


def test_margin_lost_at_an_upper_limit(text):
    assert cells(row_of(text, "tdc_step")) == [
        "tdc_step", "at most 4", "ps", "3 ps at slow, met", "3.5 ps at slow, met", "+1", "+0.5", "+0.5", "+12.5 %"]


def test_margin_lost_at_a_lower_limit_names_each_worst_corner(text):
    assert cells(row_of(text, "dco_fmax")) == [
        "dco_fmax", "at least 5.625", "GHz", "6 GHz at slow temp=125, met", "5.8 GHz at slow temp=-40, met",
        "+0.375", "+0.175", "+0.2", "+3.56 %"]


def test_a_two_sided_row_takes_the_limit_that_binds_the_double_figure(text):
    assert cells(row_of(text, "bandwidth"))[5:] == ["+1", "+0.5", "+0.5", "+6.25 %"]


def test_margin_gained_is_negative(text):
    assert cells(row_of(text, "peaking"))[5:] == ["+0.2", "+0.5", "-0.3", "-15 %"]


def test_swapping_the_reports_swaps_the_sign():
    text = record(CASE / "double", CASE / "single", "0123abc", "signoff/blare.toml")
    assert cells(row_of(text, "tdc_step"))[5:] == ["+0.5", "+1", "-0.5", "-12.5 %"]
    assert cells(row_of(text, "peaking"))[5:] == ["+0.5", "+0.2", "+0.3", "+15 %"]
    assert cells(row_of(text, "bandwidth"))[5:] == ["+0.5", "+1", "-0.5", "-16.7 %"]


def test_a_failure_at_a_zero_limit_is_shown_without_a_share(text):
    assert cells(row_of(text, "ramp_lol"))[3:] == [
        "0 at typical vdd=0.665, met", "1 at slow vdd=0.665, missed", "+0", "-1", "+1", "none, the limit is 0"]


def test_a_stretch_row_is_compared_from_its_note(text):
    assert cells(row_of(text, "static_phase_error (stretch)"))[3:] == [
        "1.2 ps at typical, met", "3.3 ps at typical, missed", "+1.8", "-0.3", "+2.1", "+70 %"]


def test_a_missing_figure_is_shown_plainly(text):
    line = cells(row_of(text, "lock_typical"))
    assert line[4] == "not measured (the lock bench printed no figure lock_typical)"
    assert line[6:] == ["no figure", "no figure to compare", "no figure to compare"]
    assert cells(row_of(text, "flow_route"))[1] == "not known"


def test_a_row_whose_bench_stopped_is_shown_with_its_reason(copies):
    reason = "1 of 1 runs gave no value: at slow, the command of bench tdc exited with 1: tdc bench: 112 conversions"
    edit_item(copies[1] / "report.json", "tdc_step", status="error", text=reason)
    report = json.loads((copies[1] / "report.json").read_text())
    report["figures"].pop("spec.tdc_step", None)
    (copies[1] / "report.json").write_text(json.dumps(report))
    line = cells(row_of(record(*copies, "0123abc", "signoff/blare.toml"), "tdc_step"))
    assert line[4] == f"not measured ({reason})"
    assert line[6:] == ["no figure", "no figure to compare", "no figure to compare"]


def test_verdicts_and_origin_are_named(text):
    assert "on commit 0123abc from the reports" in text and "Do not edit by hand" in text
    assert "SIGNOFF OPEN with single wires, SIGNOFF FAIL with double wires" in text


# Block figures
def test_block_figures_are_compared_by_run_and_occurrence(text):
    assert "| DCO fine gain | dco | slow_temp_125 | kdco_fine_mhz | 40 | 30 | -10 | -25 % |" in text
    assert "| TDC step | tdc | slow | step_ps | 3 | 3.5 | +0.5 | +16.7 % |" in text
    assert "| TDC zero-code width | tdc | slow | zero_code_lsb | 1.5 | 0.4 | -1.1 | -73.3 % |" in text
    assert ("| TDC zero-code width | tdc | slow | zero_code_lsb (2) | 0 | not printed "
            "| no figure to compare | no figure to compare |") in text
    assert "| TDC offset pulse | tdc | slow | offset_pulse_lsb | not printed | 0.8 |" in text
    assert "cpu_s" not in text
    assert "divider top frequency or retime margin" in text


def test_no_block_figure_fails(copies):
    single, double = copies
    shutil.rmtree(double / "spec")
    with pytest.raises(RecordError):
        record(single, double, "0123abc", "signoff/blare.toml")


# Garbled reports
def edit_item(report, name, **changes):
    data = json.loads(report.read_text())
    for item in data["checks"]["spec"]["items"]:
        if item["name"] == name:
            item.update(changes)
    report.write_text(json.dumps(data))


@pytest.mark.parametrize("side", [0, 1])
@pytest.mark.parametrize("change", [
    {"text": "3.5 ps at most 4 at slow"},
    {"text": "3.5 ps (below 4) at slow"},
    {"text": "3.6 ps (at most 4) at slow"},
    {"text": "3.5 ps (at most 5) at slow"},
    {"status": "maybe"},
])
def test_a_garbled_row_fails(copies, side, change):
    edit_item(copies[side] / "report.json", "tdc_step", **change)
    with pytest.raises(RecordError):
        record(*copies, "0123abc", "signoff/blare.toml")


@pytest.mark.parametrize("text", [
    "{\"name\": \"blare\"",
    "{\"name\": \"blare\", \"verdict\": \"OPEN\", \"checks\": {\"spec\": {\"items\": []}}}",
    "{\"name\": \"blare\", \"verdict\": \"OPEN\", \"figures\": {}, \"checks\": {\"spec\": {\"items\": []}}}",
    "{\"name\": \"blare\", \"verdict\": \"OPEN\", \"figures\": {}, \"checks\": {}}",
])
def test_a_garbled_report_fails(copies, text):
    (copies[1] / "report.json").write_text(text)
    with pytest.raises(RecordError):
        record(*copies, "0123abc", "signoff/blare.toml")


def test_a_figure_the_report_does_not_keep_fails(copies):
    edit_item(copies[1] / "report.json", "lock_typical", text="1 (at least 1) at typical")
    with pytest.raises(RecordError):
        record(*copies, "0123abc", "signoff/blare.toml")


def test_a_missing_report_fails(copies):
    (copies[0] / "report.json").unlink()
    with pytest.raises(RecordError):
        record(*copies, "0123abc", "signoff/blare.toml")


# Results record of the doubled run
def test_the_results_record_names_the_doubled_wire_load():
    text = results_record(RESULTS, "0123abc", "signoff/blare.toml -D wires=double", "double")
    assert text.startswith("# Blare results with the estimated wire loads doubled\n")
    assert "`signoff run signoff/blare.toml -D wires=double`" in text
    assert "leaf cells from xschem with the estimated wire loads doubled)" in text
    single = results_record(RESULTS, "0123abc", "signoff/blare.toml", "single")
    assert single == results_record(RESULTS, "0123abc", "signoff/blare.toml")


def test_an_unknown_wire_load_fails():
    with pytest.raises(RecordError):
        results_record(RESULTS, "0123abc", "signoff/blare.toml", "triple")
