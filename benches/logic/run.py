#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py   Logic closed around the model, Icarus and Verilator
# ---------------------------------------------------------------------------
import argparse
import os
import resource
import sys
import traceback
import xml.etree.ElementTree as ElementTree
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
SIMULATORS = ("icarus", "verilator")
TOPLEVEL = "blare_logic"
WRAPPER = "blare_cosim.sv"
BUILD_JOBS = 2

CORNERS = ("typical", "slow", "fast")
RATIOS = (14, 16, 18)
CASES = ([f"cold_start_locks/corner={corner}/ratio={ratio}" for corner in CORNERS for ratio in RATIOS]
         + ["band_search_fails/direction=slow", "band_search_fails/direction=fast",
            "band_search_fails/direction=beyond_top", "loss_of_lock_and_recovery",
            "carry_with_wrong_r/error=-0.1", "carry_with_wrong_r/error=0.1", "offset_trim_in_lock"]
         + [f"trim_centres_code_zero/corner={corner}" for corner in CORNERS])

# Cases that fail on a design miss of the logic, each with the start of the
# failure message that it must give and the reason. Any other outcome of
# such a case, a pass included, counts as a failure.
KNOWN_MISSES = {}


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def case_results(path, cases=CASES):
    """Passed or failed for each expected case, from a cocotb results file.

    A case that the file does not hold, or holds twice, has failed, and so
    has every case of a file that does not parse.
    """
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        return {case: f"no results ({error})" for case in cases}
    seen = {}
    for testcase in root.iter("testcase"):
        name = testcase.get("name", "")
        problems = [child for child in testcase if child.tag in ("failure", "error", "skipped")]
        if name in seen:
            seen[name] = "reported twice"
        elif problems:
            seen[name] = (problems[0].get("message") or problems[0].tag).splitlines()[0][:200] or problems[0].tag
        else:
            seen[name] = None
    results = {case: seen.get(case, "not run") for case in cases}
    return results


def verdicts(simulator, results, known=KNOWN_MISSES):
    """Printed lines, failures and known misses of one simulator's results."""
    lines, failures, missed = [], 0, 0
    for case, problem in results.items():
        expected, reason = known.get(case, (None, None))
        if expected is not None and problem is not None and problem.startswith(expected):
            lines.append(f"{simulator:9s} {case:40s} missed (known: {reason})")
            missed += 1
        elif expected is not None and problem is None:
            lines.append(f"{simulator:9s} {case:40s} FAILED passed, but stands as a known miss")
            failures += 1
        elif problem is None:
            lines.append(f"{simulator:9s} {case:40s} passed")
        else:
            lines.append(f"{simulator:9s} {case:40s} FAILED {problem}")
            failures += 1
    return lines, failures, missed


def simulate(simulator, rtl, folder, plants):
    """Builds the logic for one simulator and runs every case; the results file's path."""
    from cocotb_tools import runner as cocotb_runner

    sources = sorted(path for path in Path(rtl).glob("*.sv") if path.name != WRAPPER)
    if not sources:
        raise BenchError(f"no SystemVerilog sources in {rtl}")
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = BUILD_JOBS

    # The runner passes this process's own path to the simulator, ahead of
    # any PYTHONPATH, and the shared environment's blare package would
    # otherwise shadow this tree's.
    for entry in (str(ROOT), str(HERE)):
        if entry in sys.path:
            sys.path.remove(entry)
        sys.path.insert(0, entry)
    os.environ["BLARE_PLANTS"] = str(plants)

    # Under pytest the runner judges the results itself and exits on a
    # failed case, so the bench must not look like a pytest test.
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    runner = cocotb_runner.get_runner(simulator)
    with open(folder / "simulation.log", "w") as log, redirect_stdout(log), redirect_stderr(log):
        runner.build(sources=sources, hdl_toplevel=TOPLEVEL, build_dir=folder, always=True,
                     timescale=("1ps", "1ps"), log_file=folder / "build.log")
        runner.test(hdl_toplevel=TOPLEVEL, test_module="cases", build_dir=folder, test_dir=folder,
                    results_xml=str(results), seed=1, log_file=folder / "test.log")
    return results


def main():
    parser = argparse.ArgumentParser(description="Logic closed around the model under Icarus and Verilator.")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the logic's sources")
    parser.add_argument("--work", type=Path, help="run folder")
    parser.add_argument("--plants", type=Path, default=ROOT / "tests" / "cases", help="folder of the plant files")
    parser.add_argument("--simulator", choices=SIMULATORS, action="append", help="one simulator, both by default")
    arguments = parser.parse_args()
    work = (arguments.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")).resolve()

    failures, missed, broken = 0, 0, []
    for simulator in arguments.simulator or SIMULATORS:
        folder = work / simulator
        try:
            results = case_results(simulate(simulator, arguments.rtl.resolve(), folder, arguments.plants.resolve()))
        except (Exception, SystemExit) as error:  # the runner exits when a simulator fails
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "bench_error.log").write_text(traceback.format_exc())
            broken.append(simulator)
            reason = (str(error).splitlines() or [""])[0]
            results = {case: f"{simulator} did not run ({type(error).__name__} {reason})" for case in CASES}
        lines, failed, known = verdicts(simulator, results)
        print("\n".join(lines))
        failures += failed
        missed += known

    print(f"failures = {failures}")
    print(f"known_misses = {missed}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if broken:
        print(f"logic bench: {', '.join(broken)} failed to build or run; see {work}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
