import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def ngspice(deck, folder=ROOT):
    """Runs one deck in batch mode from folder, where its scripts are found by name."""
    return subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                          timeout=120)


@pytest.fixture(scope="session")
def run_deck():
    """Runs a deck of tests/cases from the project's root, where its scripts are found by name."""
    def run(name):
        result = ngspice(CASES / name)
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


def figures_by_case(text, heading):
    """Figures printed after each line 'heading NAME', by NAME."""
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith(heading + " "):
            name = line.split()[-1]
            found[name] = []
        elif name:
            found[name].append(line)
    return {name: numbers(lines) for name, lines in found.items()}
