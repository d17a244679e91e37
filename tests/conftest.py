import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def run_deck():
    """Runs a deck of tests/cases from the project's root, where its scripts are found by name."""
    def run(name):
        result = subprocess.run(["ngspice", "-b", str(ROOT / "tests" / "cases" / name)], cwd=ROOT,
                                capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
        return result.stdout
    return run


def numbers(lines):
    """Figures printed as 'name = number'; a name without a number is left out."""
    found = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if not equals:
            continue
        try:
            found[name.strip()] = float(value)
        except ValueError:
            pass
    return found
