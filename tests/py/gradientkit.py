"""Helpers of the gradient tests (tests/py/test_gradient.py, test_gradient_probe.py): the
project's root, the cases' folder, and tools/gradient.py run as a command."""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "gradient"
TOOL = ROOT / "tools" / "gradient.py"


def run(*args, env=None):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True,
                          text=True, timeout=120, env=env, cwd=ROOT)
