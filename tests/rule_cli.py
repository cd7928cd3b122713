"""Helpers of the layout-rule tests (tests/test_guard_ring.py, tests/test_latchup.py): load a
case module of tests/cases/ and run a rule of layout/rules/ as its command."""

import importlib.util
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load_cases(name):
    """The module tests/cases/NAME.py."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "tests" / "cases" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_rule(rule, path, timeout_s=600):
    """Run `python3 -m layout.rules.RULE PATH` from the repository root with the interpreter
    that runs pytest; return (exit status, {name: value}) from its `name = value` lines."""
    done = subprocess.run([sys.executable, "-m", f"layout.rules.{rule}", str(path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=timeout_s)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = value
    return done.returncode, values
