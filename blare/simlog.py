# ---------------------------------------------------------------------------
# simlog.py   Failure lines in ngspice and co-simulation logs
# ---------------------------------------------------------------------------
import re

# ngspice stops, aborts and unreadable decks
SIMULATOR = re.compile(
    r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such command|"
    r"unknown subckt|could not find|unable to find|doAnalyses:|^\s*\S+: no such vector",
    re.I)

# Icarus and the wrapper: $fatal, $error, runtime and VPI errors
LOGIC = re.compile(r"^\s*(FATAL|ERROR)\b|^\s*VVP (error|warning)|^\s*blare_cosim: error\b|\berror: ", re.I)

# d_cosim out of step with SPICE
# A co-simulation cannot take back a time step that SPICE rejects, so any of
# these leaves its logic or model desynchronised from the circuit.
COSIM = re.compile(r"behind vtime|event is in the past|impossible delay", re.I)


def problems(text, started=None):
    """Lines of a simulation log that void its run.

    With started, a co-simulated logic must also have printed a line that
    begins with it, because a logic that stopped before its first line
    leaves ngspice running with frozen outputs and a clean exit.
    """
    if not isinstance(text, str):
        raise ValueError(f"a log must be text, not {type(text).__name__}")
    found = [line.strip() for line in text.splitlines()
             if SIMULATOR.search(line) or LOGIC.search(line) or COSIM.search(line)]
    if started is not None and not any(line.lstrip().startswith(started) for line in text.splitlines()):
        found.append(f"no line starting {started!r}")
    return found
