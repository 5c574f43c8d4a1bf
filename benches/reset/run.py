#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py   Icarus reset test of the logic and its wrapper
# ---------------------------------------------------------------------------
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
TEST = HERE / "reset_test.sv"
SEED = 1
SUMMARY = re.compile(r"^reset_test: outputs (\d+) unknown (\d+)$")
UNKNOWN = re.compile(r"^reset_test: unknown (\w+) (.+)$")


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def unknown_outputs(text):
    """Names of the outputs found unknown, from the test's log.

    The log must end its run with exactly one summary line that agrees with
    the names listed, or the result is undecided.
    """
    summaries = [SUMMARY.match(line) for line in text.splitlines() if line.startswith("reset_test: outputs")]
    if len(summaries) != 1 or summaries[0] is None:
        raise BenchError("the reset test printed no single summary line")
    checked, count = int(summaries[0][1]), int(summaries[0][2])
    names = [match[1] for match in map(UNKNOWN.match, text.splitlines()) if match]
    if any(line.startswith("reset_test: unknown") and not UNKNOWN.match(line) for line in text.splitlines()):
        raise BenchError("the reset test printed an unknown-output line that does not parse")
    if checked == 0 or count != len(names) or count > checked:
        raise BenchError(f"the summary of {count} unknown of {checked} disagrees with the {len(names)} listed")
    return names


def run(rtl, folder):
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog sources in {rtl}")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_test.vvp"
    log = folder / "reset_test.log"
    image.unlink(missing_ok=True)

    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "reset_test", "-o", str(image), str(TEST),
                            *map(str, sources)], capture_output=True, text=True)
    if built.returncode != 0 or not image.is_file():
        log.write_text(built.stdout + built.stderr)
        raise BenchError(f"iverilog failed; see {log}")

    done = subprocess.run(["vvp", "-n", str(image), f"+seed={SEED}"], capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or re.search(r"^(ERROR|FATAL|.*: error)", text, re.M | re.I):
        raise BenchError(f"vvp failed with status {done.returncode}; see {log}")
    return unknown_outputs(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the logic's sources")
    parser.add_argument("--work", type=Path, help="run folder")
    arguments = parser.parse_args()
    folder = arguments.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    try:
        names = run(arguments.rtl, folder)
    except BenchError as error:
        print(f"reset bench: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.2f}")
        return 1
    for name in names:
        print(f"unknown output: {name}")
    print(f"unknown_outputs = {len(names)}")
    print(f"cpu_s = {cpu_seconds():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
