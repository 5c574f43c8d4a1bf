# ---------------------------------------------------------------------------
# bench_module.py   Loads a bench script as a module for its tests
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load(name, *parts):
    """The script ROOT/parts as a module called name."""
    spec = importlib.util.spec_from_file_location(name, ROOT.joinpath(*parts))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
