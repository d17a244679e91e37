import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def deck_path(name):
    """A block deck of the model by name, or any bench deck by its path from the root."""
    return ROOT / name if name.endswith(".sp") else DECKS / f"{name}.sp"


def compose(name, header, cells, params):
    """The deck behind the corner's header and the cells, as signoff lays out run.sp.

    A deck's own include of a listed cell is dropped, so that the configured netlist (the
    extraction of a drawn block) is the one simulated.
    """
    lines = deck_path(name).read_text().splitlines()
    listed = set(re.findall(r"^\.subckt\s+(\S+)", cells, flags=re.MULTILINE | re.IGNORECASE))
    body = []
    for line in lines[1:]:
        included = re.match(r"\.include\s+ip/(\S+)\.spice\s*$", line)
        if included and included.group(1) in listed:
            continue
        if line.startswith(".param"):
            for key, value in params.items():
                line = re.sub(rf"\b{key}=\S+", f"{key}={value}", line)
        body.append(line)
    missing = [key for key in params if not any(re.search(rf"\b{key}=", line) for line in body if line.startswith(".param"))]
    if missing:
        raise SimulationError(f"{name}: deck has no parameter {', '.join(missing)}")
    return "\n".join([lines[0], header.rstrip(), ".include cells.spice"] + body) + "\n"


def simulate(name, folder, header, netlist, params=None, minutes=10):
    """Runs one block deck in its own folder and returns its printed figures and the folder."""
    work = Path(folder) / deck_path(name).stem
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    shutil.copy(netlist, work / "cells.spice")
    (work / "run.sp").write_text(compose(name, Path(header).read_text(), Path(netlist).read_text(), params or {}))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True,
                                text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes")
    log = result.stdout + result.stderr
    (work / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|Error|ERROR)\b", line)]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice failed ({result.returncode}): {' | '.join(errors[:3])}, see {work / 'run.log'}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures, work


def table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing data file {path}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: expected {columns} finite columns, read shape {data.shape}")
    return data


def need(figures, *names, deck=""):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{deck}: no figure {', '.join(missing)}")
    return [figures[name] for name in names]
