import re
import shutil

import pytest

from conftest import CASES, ROOT, ngspice

RELOAD = re.compile(r"^settle: reload at reltol (\S+), out (\S+) V against (\S+) V settled, "
                    r"largest node gap (\S+) V$", re.MULTILINE)


def settle(tmp_path, step):
    deck = (CASES / "settle.sp").read_text().replace("PROJECT_ROOT", str(ROOT))
    deck = deck.replace(".param start=0 step=0.03", f".param start=0 step={step}")
    (tmp_path / "run.sp").write_text(deck)
    result = ngspice(tmp_path / "run.sp", folder=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    return RELOAD.findall(result.stdout), result.stdout


def test_close_reload_is_kept(tmp_path):
    reloads, text = settle(tmp_path, 0.03)
    assert len(reloads) == 1
    tolerance, out, settled, gap = reloads[0]
    assert tolerance == "1e-3"
    assert float(out) == pytest.approx(0.5, abs=1e-6)
    assert float(gap) == pytest.approx(0.03, abs=1e-4)
    assert "settle_done = 1" in text


def test_node_off_by_more_than_the_bound_is_a_miss_at_every_tolerance(tmp_path):
    reloads, text = settle(tmp_path, 0.3)
    assert [reload[0] for reload in reloads] == ["1e-3", "2e-3", "5e-4", "3e-3"]
    for _, out, _, gap in reloads:
        assert float(out) == pytest.approx(0.5, abs=1e-6)
        assert float(gap) == pytest.approx(0.3, abs=1e-3)
    assert "settle_done = 0" in text


def test_missing_comparison_script_fails(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(ROOT / "benches" / "lib", root / "benches" / "lib")
    (root / "benches" / "lib" / "settle_gap.awk").unlink()
    deck = (CASES / "settle.sp").read_text().replace("PROJECT_ROOT", str(root))
    (tmp_path / "run.sp").write_text(deck)
    result = ngspice(tmp_path / "run.sp", folder=tmp_path)
    assert "settle_done = 1" not in result.stdout
    assert "rror" in result.stdout + result.stderr
