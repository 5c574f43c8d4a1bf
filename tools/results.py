#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# results.py   Results record from a signoff report
# ---------------------------------------------------------------------------
import argparse
import csv
import json
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
WIRE_LOADS = {"single": "estimated wire loads", "double": "the estimated wire loads doubled"}

# CPU budget of one run of each simulating bench, in CPU-minutes
CPU_BUDGET_MIN = {
    "dco":          6,
    "tdc":          30,
    "tdc_mismatch": 45,
    "lock":         40,
    "model":        15,
    "settle":       20,
    "inlock":       15,
}
TOTAL_BUDGET_H = 5


class RecordError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def read_report(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is not JSON: {error}") from None
    for key in ("name", "verdict", "checks"):
        if key not in report:
            raise RecordError(f"{path} has no {key}")
    return report


def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != VALUE_COLUMNS:
            raise RecordError(f"{path} has columns {reader.fieldnames}, expected {VALUE_COLUMNS}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise RecordError(f"{path} line {number}: value {row['value']!r} is not a number") from None
            rows.append(row | {"value": value})
    if not rows:
        raise RecordError(f"{path} holds no figure")
    return rows


STRETCH_NOTE = re.compile(r"^stretch row (\w+), (.+)$")


def row_status(report):
    """Status and pending reason of each spec item, by row and place.

    A stretch row is not an item: signoff says how it went in a note that
    starts "stretch row NAME,", and the rest of that note is its status.
    """
    spec = report["checks"].get("spec", {})
    status = {}
    for item in spec.get("items", []):
        status[item["name"]] = (item.get("status", ""), item.get("pending", ""))
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(str(note))
        if match and match[1] not in status:
            status[match[1]] = (f"stretch row, {match[2]}", "")
    return status


def bench_figures(folder):
    """Every figure printed by every bench run, by bench and run folder."""
    runs = []
    for log in sorted((folder / "spec").glob("*/*/command.log")):
        figures = []
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures.append((match[1], float(match[2])))
        runs.append((log.parent.parent.name, log.parent.name, figures))
    return runs


def cpu_table(runs):
    """CPU seconds of each bench run against its budget, and the sum over the runs that printed one.

    A run that stopped before printing cpu_s has None, which the record
    shows as not printed; a run that printed it twice is an error.
    """
    rows = []
    for bench, run, figures in runs:
        seconds = [value for name, value in figures if name == "cpu_s"]
        if bench not in CPU_BUDGET_MIN:
            continue
        if len(seconds) > 1:
            raise RecordError(f"bench run {bench}/{run} printed cpu_s {len(seconds)} times, not once")
        budget = CPU_BUDGET_MIN[bench] * 60.0
        used = seconds[0] if seconds else None
        rows.append((bench, run, used, budget, used is not None and used <= budget))
    return rows, sum(row[2] for row in rows if row[2] is not None)


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------
def status_of(statuses, row, where):
    for key in (f"{row}/{where}", row):
        if key in statuses:
            state, pending = statuses[key]
            return f"{state} (pending: {pending})" if pending else state
    return ""


def record(folder, commit, configuration, wires=None):
    if wires is not None and wires not in WIRE_LOADS:
        raise RecordError(f"wire load {wires!r} is not one of {', '.join(WIRE_LOADS)}")
    report = read_report(folder)
    values = read_values(folder)
    statuses = row_status(report)
    loads = WIRE_LOADS[wires or "single"]
    title = "# Blare results" if wires in (None, "single") else f"# Blare results with {loads}"
    lines = [
        title,
        "",
        f"Generated by tools/results.py from the report of `signoff run {configuration}` on commit {commit}. "
        f"Do not edit by hand. Every figure comes from the schematic netlists (leaf cells from xschem with {loads}) "
        "unless its netlist column says otherwise.",
        "",
        f"Verdict: SIGNOFF {report['verdict']}.",
        "",
        "## 1 Rows",
        "",
        "The table gives every figure that signoff judged, at each corner and condition.",
        "",
        "| Row | Where | Value | Unit | Netlist | Status |",
        "|---|---|---|---|---|---|",
    ]
    for row in values:
        lines.append(f"| {row['row']} | {row['where']} | {row['value']:.6g} | {row['unit']} | {row['netlist']} "
                     f"| {status_of(statuses, row['row'], row['where'])} |")
    lines += ["", "## 2 Bench figures", "",
              "The table gives every figure that each bench run printed, judged or not, with its run folder.", "",
              "| Bench | Run | Figure | Value |", "|---|---|---|---|"]
    runs = bench_figures(folder)
    for bench, run, figures in runs:
        for name, value in figures:
            lines.append(f"| {bench} | {run} | {name} | {value:.6g} |")
    budgets, total = cpu_table(runs)
    lines += ["", "## 3 CPU time", "",
              "The table gives the CPU time that each simulating bench run printed, against its budget a run.", "",
              "| Bench | Run | CPU s | Budget s | Within |", "|---|---|---|---|---|"]
    for bench, run, seconds, budget, within in budgets:
        if seconds is None:
            lines.append(f"| {bench} | {run} | not printed, the run stopped | {budget:.0f} | no figure |")
        else:
            lines.append(f"| {bench} | {run} | {seconds:.0f} | {budget:.0f} | {'yes' if within else 'no'} |")
    stopped = sum(1 for row in budgets if row[2] is None)
    lines += ["", f"The runs that printed their CPU time took {total:.0f} CPU-seconds ({total / 3600:.2f} CPU-hours) "
              f"in all; {stopped} runs stopped before printing it."]
    return "\n".join(lines) + "\n"


def cpu_summary(folder):
    """Plain-text CPU table of a run folder, as CI prints it."""
    runs = bench_figures(folder)
    if not runs:
        raise RecordError(f"no bench run log under {folder / 'spec'}")
    budgets, total = cpu_table(runs)
    lines = [f"{'bench run':<40} {'CPU s':>8} {'budget s':>9}  within"]
    for bench, run, seconds, budget, within in budgets:
        used = "none" if seconds is None else f"{seconds:.0f}"
        verdict = "no figure" if seconds is None else ("yes" if within else "no")
        lines.append(f"{bench + '/' + run:<40} {used:>8} {budget:>9.0f}  {verdict}")
    over = sum(1 for row in budgets if row[2] is not None and not row[4])
    stopped = sum(1 for row in budgets if row[2] is None)
    lines.append(f"total {total:.0f} CPU-s ({total / 3600:.2f} CPU-hours) against {TOTAL_BUDGET_H} CPU-hours; "
                 f"{over} runs over budget, {stopped} runs printed no CPU time")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the results record from a signoff report folder")
    parser.add_argument("--report", default="build/signoff/blare", type=Path, help="signoff's output folder")
    parser.add_argument("--commit", help="commit that the run was made on")
    parser.add_argument("--configuration", default="signoff/blare.toml")
    parser.add_argument("--out", type=Path)
    parser.add_argument("--wires", choices=sorted(WIRE_LOADS), help="wire load of the run, named in the record")
    parser.add_argument("--cpu", action="store_true", help="print the CPU table only")
    args = parser.parse_args()
    if not args.cpu and (args.commit is None or args.out is None):
        parser.error("--commit and --out are needed for the record")
    try:
        if args.cpu:
            sys.stdout.write(cpu_summary(args.report))
            return 0
        text = record(args.report, args.commit, args.configuration, args.wires)
    except RecordError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
