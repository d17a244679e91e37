import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "lib" / "settle_gap.awk"


def gap(tmp_path, settled, reloaded):
    (tmp_path / "settled.ic").write_text(settled)
    (tmp_path / "reloaded.ic").write_text(reloaded)
    run = subprocess.run(["awk", "-f", str(SCRIPT), "settled.ic", "reloaded.ic"],
                         cwd=tmp_path, capture_output=True, text=True)
    if run.returncode != 0:
        return None
    lines = run.stdout.splitlines()
    assert lines[lines.index("Values:") + 1].split()[0] == "0"
    return float(lines[lines.index("Values:") + 1].split()[1])


def test_largest_difference_either_sign(tmp_path):
    settled = ".ic v(out) = 0.60\n.ic v(x.ibwk) = 1.08\n.ic v(x.hold) = 0.0\n"
    reloaded = ".ic v(out) = 0.55\n.ic v(x.ibwk) = 0.03\n.ic v(x.hold) = 0.2\n"
    assert gap(tmp_path, settled, reloaded) == pytest.approx(1.05)


def test_close_points(tmp_path):
    settled = ".ic v(out) = 0.5278\n.ic v(xn) = 0.5400\n"
    reloaded = ".ic v(out) = 0.5387\n.ic v(xn) = 0.5283\n"
    assert gap(tmp_path, settled, reloaded) == pytest.approx(0.0117)


def test_only_common_nodes_count(tmp_path):
    settled = ".ic v(out) = 0.6\n.ic v(gone) = 0.0\n"
    reloaded = ".ic v(out) = 0.61\n.ic v(new) = 1.2\n"
    assert gap(tmp_path, settled, reloaded) == pytest.approx(0.01)


def test_no_common_node_fails(tmp_path):
    assert gap(tmp_path, ".ic v(a) = 1\n", ".ic v(b) = 1\n") is None


def test_empty_reload_fails(tmp_path):
    assert gap(tmp_path, ".ic v(a) = 1\n", "") is None
