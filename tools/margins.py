#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# margins.py   Margins lost to doubled wire loads
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from tools.results import STRETCH_NOTE, RecordError, bench_figures, read_report

ROW_FIGURE = re.compile(r"^(?P<value>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?: (?P<unit>[^\s(]+))? "
                        r"\((?P<limit>[^)]*)\) at (?P<where>[^;]+)")
LIMIT_SIDE = re.compile(r"^at (least|most) ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
ITEM_STATES = {"pass": "met", "passed": "met", "fail": "missed", "failed": "missed", "error": "not measured"}

# Block figures that the model's rows move with, by figure name in any bench
BLOCK_FIGURES = [
    ("DCO fine gain",           r"(fit_)?kdco_fine_mhz"),
    ("DCO medium step",         r"medium_step_mhz"),
    ("DCO lowest frequency",    r"fmin_ghz"),
    ("DCO highest frequency",   r"fmax_ghz"),
    ("TDC step",                r"(tdc_)?step_ps(_m40c|_p125c)?"),
    ("TDC offset pulse",        r"offset_pulse_lsb"),
    ("TDC zero-code width",     r"zero_code_lsb(_m40c|_p125c)?"),
    ("Divider errors at its clock", r"(ph|wrap|elapsed)_errors"),
    ("Block bench clock",       r"clock_ghz"),
    ("Terminal-count delay",    r"tc_delay_(max|min)_ps"),
    ("Retime margin",           r"(setup|hold)_margin_ps"),
]
UNPRINTED_BLOCKS = ("Divider errors at its clock", "Retime margin")


@dataclass
class Row:
    name: str
    state: str
    stretch: bool
    value: float = None
    unit: str = ""
    least: float = None
    most: float = None
    where: str = ""
    reason: str = ""


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def parse_limit(text, origin):
    if text == "no limit":
        return None, None
    least = most = None
    for part in text.split(", "):
        match = LIMIT_SIDE.match(part)
        if not match:
            raise RecordError(f"{origin}: limit {text!r} is not understood")
        if match[1] == "least":
            least = float(match[2])
        else:
            most = float(match[2])
    return least, most


def parse_row(name, state, stretch, text, figure, origin):
    """One row from signoff's text, checked against the figure the report keeps for it."""
    match = ROW_FIGURE.match(text)
    if figure is None:
        if match:
            raise RecordError(f"{origin}: row {name} prints a figure that the report does not keep")
        return Row(name, "not measured", stretch, reason=text)
    if not match:
        raise RecordError(f"{origin}: row {name} has figure {figure} but its text {text!r} is not understood")
    value = float(match["value"])
    if abs(value - figure) > 1e-4 * max(abs(value), abs(figure)) + 1e-12:
        raise RecordError(f"{origin}: row {name} prints {value} but the report keeps {figure}")
    least, most = parse_limit(match["limit"], f"{origin} row {name}")
    return Row(name, state, stretch, figure, match["unit"] or "", least, most, match["where"].strip())


def read_rows(folder):
    """Every specification row of a report, in its order, stretch rows included."""
    report = read_report(folder)
    origin = str(folder / "report.json")
    figures = report.get("figures")
    spec = report["checks"].get("spec")
    if not isinstance(figures, dict) or not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise RecordError(f"{origin} has no figures or no spec items")
    rows = {}

    for item in spec["items"]:
        try:
            name, status, text = item["name"], item["status"], item["text"]
        except (KeyError, TypeError):
            raise RecordError(f"{origin}: spec item {item!r} lacks a name, status or text") from None
        if status not in ITEM_STATES:
            raise RecordError(f"{origin}: row {name} has status {status!r}")
        rows[name] = parse_row(name, ITEM_STATES[status], False, text, figures.get(f"spec.{name}"), origin)

    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(str(note))
        if match and match[1] not in rows:
            verdict, _, text = match[2].partition(": ")
            state = "not measured" if verdict.startswith("not measured") else verdict.split()[0]
            rows[match[1]] = parse_row(match[1], state, True, text, figures.get(f"spec.{match[1]}"), origin)

    if not rows:
        raise RecordError(f"{origin} holds no specification row")
    return report, rows


# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------
def margin(value, least, most):
    """Distance of a figure to its nearer limit, positive inside, and that limit; None without a limit."""
    sides = []
    if least is not None:
        sides.append((value - least, least))
    if most is not None:
        sides.append((most - value, most))
    return min(sides) if sides else None


def margin_lost(single, double):
    """Margin lost in the row's unit and as a share of the limit that binds the doubled figure.

    The share is None when that limit is 0.
    """
    kept, _ = margin(single.value, single.least, single.most)
    left, limit = margin(double.value, double.least, double.most)
    lost = kept - left
    return lost, (lost / abs(limit) if limit else None)


def limit_text(row):
    sides = []
    if row.least is not None:
        sides.append(f"at least {row.least:g}")
    if row.most is not None:
        sides.append(f"at most {row.most:g}")
    return ", ".join(sides) or "no limit"


def figure_text(row):
    if row.value is None:
        return f"not measured ({row.reason})"
    unit = f" {row.unit}" if row.unit else ""
    return f"{row.value:.6g}{unit} at {row.where}, {row.state}"


def margin_text(row):
    if row.value is None:
        return "no figure"
    found = margin(row.value, row.least, row.most)
    return "no limit" if found is None else f"{found[0]:+.4g}"


def row_line(name, single, double):
    row = single or double
    stretch = " (stretch)" if row.stretch else ""
    cells = [f"{name}{stretch}"]
    if single and double and single.value is not None and double.value is not None:
        if (single.unit, single.least, single.most) != (double.unit, double.least, double.most):
            raise RecordError(f"row {name} has {single.unit} {limit_text(single)} with single wires "
                              f"and {double.unit} {limit_text(double)} with double wires")
    measured = row if row.value is not None else (double or single)
    cells.append(limit_text(measured) if measured.value is not None else "not known")
    cells.append(measured.unit if measured.value is not None else "")
    for side in (single, double):
        cells.append(figure_text(side) if side else "row not in this report")
    for side in (single, double):
        cells.append(margin_text(side) if side else "no figure")

    both = single and double and single.value is not None and double.value is not None
    if not both:
        cells += ["no figure to compare", "no figure to compare"]
    elif margin(double.value, double.least, double.most) is None:
        cells += ["no limit", "no limit"]
    else:
        lost, share = margin_lost(single, double)
        cells.append(f"{lost:+.4g}")
        cells.append("none, the limit is 0" if share is None else f"{100 * share:+.3g} %")
    return "| " + " | ".join(cells) + " |"


# ---------------------------------------------------------------------------
# Block figures
# ---------------------------------------------------------------------------
def block_figures(folder):
    """Block figures of every bench run, by label, bench, run, figure and occurrence."""
    found = {}
    for bench, run, figures in bench_figures(folder):
        seen = {}
        for name, value in figures:
            for label, pattern in BLOCK_FIGURES:
                if re.fullmatch(pattern, name):
                    seen[name] = seen.get(name, 0) + 1
                    found[(label, bench, run, name, seen[name])] = value
                    break
    return found


def block_lines(single_folder, double_folder, extra=()):
    single, double = block_figures(single_folder), block_figures(double_folder)
    for more_single, more_double in extra:
        single.update(block_figures(more_single))
        double.update(block_figures(more_double))
    if not single or not double:
        empty = single_folder if not single else double_folder
        raise RecordError(f"no block figure printed under {empty / 'spec'}")
    order = [label for label, _ in BLOCK_FIGURES]
    keys = sorted(set(single) | set(double), key=lambda key: (order.index(key[0]), key[1:]))
    lines = []
    for key in keys:
        label, bench, run, name, count = key
        figure = name if count == 1 else f"{name} ({count})"
        before, after = single.get(key), double.get(key)
        cells = [label, bench, run, figure,
                 "not printed" if before is None else f"{before:.6g}",
                 "not printed" if after is None else f"{after:.6g}"]
        if before is None or after is None:
            cells += ["no figure to compare", "no figure to compare"]
        else:
            change = after - before
            cells.append(f"{change:+.4g}")
            cells.append("none, the single figure is 0" if before == 0 else f"{100 * change / abs(before):+.3g} %")
        lines.append("| " + " | ".join(cells) + " |")
    printed = {key[0] for key in keys}
    missing = [label for label in UNPRINTED_BLOCKS if label not in printed]
    return lines, missing


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------
# Sets of build/netlist that double the wire of a few nets only (Makefile, wire_double_*)
FOCUS_SETS = {
    "ring": "the ring nodes P1, N1, P2 and N2 of the DCO and CKP and CKN of the analog top",
    "line": "the TDC's stage nodes s0 to s15 and m0 to m15, of which the m nodes also clear the samplers, "
            "and RST and RSTN of the analog top",
}


def focus_lines(single_folder, focus):
    lines = ["", "## 3 Nets where the wire matters most", "",
             "Each set below doubles the wire of a few nets only, with every other net at its single-wire estimate, "
             "and the benches named were run on it alone at the corners shown. The table compares their block "
             "figures with the single-wire run in the same way."]
    for name, folder in focus:
        if name not in FOCUS_SETS:
            raise RecordError(f"no wire set named {name!r}; the sets are {', '.join(FOCUS_SETS)}")
        blocks, _ = block_lines(single_folder, folder)
        lines += ["", f"Set `{name}` doubles {FOCUS_SETS[name]} (`-D wires={name}`).", "",
                  "| Block figure | Bench | Run | Figure | Single wires | Doubled on these nets | Change | Share |",
                  "|---|---|---|---|---|---|---|---|"]
        lines += [line for line in blocks if "| not printed | no figure" not in line]
    return lines


def record(single_folder, double_folder, commit, configuration, focus=(), blocks=()):
    single_report, single = read_rows(single_folder)
    double_report, double = read_rows(double_folder)
    names = list(single) + [name for name in double if name not in single]
    lines = [
        "# Blare margins lost to doubled wire loads",
        "",
        f"Generated by tools/margins.py on commit {commit} from the reports of `signoff run {configuration}` with "
        f"the estimated wire loads (single wires) and of `signoff run {configuration} -D wires=double` with those "
        "loads doubled (double wires). Do not edit by hand. Every figure comes from the schematic netlists.",
        "",
        f"Verdicts: SIGNOFF {single_report['verdict']} with single wires, "
        f"SIGNOFF {double_report['verdict']} with double wires.",
        "",
        "## 1 Rows",
        "",
        "Each row is taken at its worst corner, as signoff judged it in each run. The margin is the distance from "
        "that figure to the nearer limit in the row's unit, positive when the row is met. The margin lost is the "
        "single-wire margin less the double-wire margin, so a positive value is margin that the doubled wire loads "
        "took away, and its share is taken of the limit that binds the double-wire figure.",
        "",
        "| Row | Limit | Unit | Single wires | Double wires | Margin, single | Margin, double | Margin lost "
        "| Share of limit |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    lines += [row_line(name, single.get(name), double.get(name)) for name in names]

    block_rows, missing = block_lines(single_folder, double_folder, blocks)
    where = (" The divider and retime figures come from the block benches of crossings/blare.toml, run on each "
             "wire set at the corners shown." if blocks else "")
    lines += ["", "## 2 Block figures", "",
              "The table compares every block figure that the model's rows move with, for each bench run that "
              "printed it. The change is the double-wire figure less the single-wire figure, and its share is "
              "taken of the single-wire figure." + where, "",
              "| Block figure | Bench | Run | Figure | Single wires | Double wires | Change | Share |",
              "|---|---|---|---|---|---|---|---|"]
    lines += block_rows
    if missing:
        lines += ["", f"No bench printed a figure for {' or '.join(label.lower() for label in missing)}, "
                  "so neither is compared."]
    if focus:
        lines += focus_lines(single_folder, focus)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the table of margins lost to doubled wire loads")
    parser.add_argument("--single", type=Path, default=Path("build/signoff/blare"), help="report folder, single wires")
    parser.add_argument("--double", type=Path, default=Path("build/signoff-double"), help="report folder, double wires")
    parser.add_argument("--commit", required=True, help="commit that the runs were made on")
    parser.add_argument("--configuration", default="signoff/blare.toml")
    parser.add_argument("--focus", action="append", default=[], metavar="SET=FOLDER",
                        help="report folder of a run on a set that doubles a few nets only")
    parser.add_argument("--blocks", nargs=2, type=Path, metavar=("SINGLE", "DOUBLE"),
                        help="report folders of the block benches run on each wire set")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    try:
        focus = []
        for item in args.focus:
            name, _, folder = item.partition("=")
            if not folder:
                raise RecordError(f"--focus wants SET=FOLDER, not {item!r}")
            focus.append((name, Path(folder)))
        args.out.write_text(record(args.single, args.double, args.commit, args.configuration, focus,
                                    [tuple(args.blocks)] if args.blocks else ()))
    except RecordError as error:
        sys.exit(f"margins: {error}")


if __name__ == "__main__":
    main()
