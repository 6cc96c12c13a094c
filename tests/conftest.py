import os
import re
import subprocess
import sys

import pytest

TESTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TESTS)
MEASURE = os.path.join(ROOT, "measure")
CASES = os.path.join(TESTS, "cases")
sys.path[:0] = [MEASURE, CASES]

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")


class Run:
    def __init__(self, completed):
        self.code = completed.returncode
        self.stdout = completed.stdout
        self.stderr = completed.stderr
        self.figures = {}
        for line in self.stdout.splitlines():
            match = FIGURE.match(line)
            assert match, f"stray stdout line {line!r}"
            self.figures[match.group(1)] = float(match.group(2))

    def names(self):
        return [line.split(" = ")[0] for line in self.stdout.splitlines()]


@pytest.fixture
def script():
    """Run a measure script on files from tests/cases and parse its figures."""
    def run(name, *args):
        completed = subprocess.run(
            [sys.executable, os.path.join(MEASURE, name), *args],
            cwd=CASES, capture_output=True, text=True, timeout=60)
        return Run(completed)
    return run


def assert_fails(run):
    """Exit status 2, nothing on stdout and one reason on stderr."""
    assert run.code == 2
    assert run.stdout == ""
    assert run.stderr.strip()
