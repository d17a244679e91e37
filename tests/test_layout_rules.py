import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import layout_cases  # noqa: E402

SCRIPT = ROOT / "scripts" / "layout_rules.py"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def run(path, pdk_root=PDK_ROOT):
    environment = dict(os.environ, PDK_ROOT=str(pdk_root))
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True,
                            env=environment, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result.returncode, figures


# LU.b
@pytest.mark.parametrize("reach, code, violations", [(19, 0, 0), (21, 1, 1)])
def test_tie_reach(tmp_path, reach, code, violations):
    returncode, figures = run(layout_cases.tie_at(tmp_path / "tie.gds", reach))
    assert returncode == code
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_worst_um"] == pytest.approx(reach, abs=0.02)


@pytest.mark.parametrize("first, second", [(12, 17), (17, 12)])
def test_tie_worst_in_both_orders(tmp_path, first, second):
    returncode, figures = run(layout_cases.two_reaches(tmp_path / "ties.gds", first, second))
    assert returncode == 0
    assert figures["lu_b_worst_um"] == pytest.approx(17, abs=0.02)


def test_n_active_inside_nwell_is_exempt(tmp_path):
    returncode, figures = run(layout_cases.n_active_in_well(tmp_path / "well.gds", 30))
    assert returncode == 0
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_worst_um"] == 0


# WIDE-METAL SPACING
@pytest.mark.parametrize("layer, rule, width, space, run_length, code", [
    ("Metal2", "m2_e", 0.5, 0.25, 5, 0),
    ("Metal2", "m2_e", 0.5, 0.23, 5, 1),
    ("Metal2", "m2_e", 0.38, 0.23, 5, 0),       # not wide: only the plain 0.21 um space applies
    ("Metal2", "m2_e", 0.5, 0.23, 0.9, 0),      # run too short
    ("Metal1", "m1_e", 0.4, 0.21, 5, 1),
    ("Metal1", "m1_e", 0.4, 0.22, 5, 0),
    ("Metal5", "m5_f", 12, 0.5, 20, 1),
    ("Metal5", "m5_f", 12, 0.6, 20, 0),
    ("TopMetal2", "tm2_br", 6, 4.5, 60, 1),
    ("TopMetal2", "tm2_br", 6, 5.0, 60, 0),
    ("TopMetal2", "tm2_br", 4.5, 4.0, 60, 0),   # not wide
])
def test_wide_pair(tmp_path, layer, rule, width, space, run_length, code):
    returncode, figures = run(layout_cases.pair(tmp_path / "pair.gds", layer, width, space, run_length))
    assert returncode == code
    assert figures[f"{rule}_violations"] == code
    if code:
        assert figures[f"{rule}_space_um"] == pytest.approx(space, abs=0.001)


def test_one_wide_line_is_enough(tmp_path):
    path = layout_cases.pair(tmp_path / "pair.gds", "Metal2", 0.5, 0.23, 5, other_width=0.2)
    returncode, figures = run(path)
    assert returncode == 1
    assert figures["m2_e_space_um"] == pytest.approx(0.23, abs=0.001)


@pytest.mark.parametrize("first, second", [(0.25, 0.3), (0.3, 0.25)])
def test_space_worst_in_both_orders(tmp_path, first, second):
    returncode, figures = run(layout_cases.two_pairs(tmp_path / "pairs.gds", "Metal2", 0.5, first, second, 5))
    assert returncode == 0
    assert figures["m2_e_space_um"] == pytest.approx(0.25, abs=0.001)


# INPUTS THAT CANNOT BE CHECKED
def test_missing_file_fails(tmp_path):
    returncode, figures = run(tmp_path / "absent.gds")
    assert returncode == 2
    assert not figures


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    returncode, figures = run(path)
    assert returncode == 2
    assert not figures


def test_missing_layer_fails(tmp_path):
    table = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    text = table.read_text()
    start = text.index("<name>pSD.drawing</name>")
    copy = tmp_path / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    copy.parent.mkdir(parents=True)
    copy.write_text(text[:start] + "<name>pSD.renamed</name>" + text[start + len("<name>pSD.drawing</name>"):])
    returncode, figures = run(layout_cases.tie_at(tmp_path / "tie.gds", 19), pdk_root=tmp_path)
    assert returncode == 2
    assert not figures
