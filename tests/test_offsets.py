import subprocess
import sys

import pytest

from conftest import ROOT, numbers


def run_folder(tmp_path, steady, vdd="1.2"):
    """A wake run folder of made-up samples: out's settled value in each sample's log."""
    for index, value in enumerate(steady, start=1):
        folder = tmp_path / "spec" / "wake" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f"* run\n.param vdd={vdd}\n.end\n")
        (folder / "run.log").write_text(f"settle: done\nout_steady_v = {value}\n" if value is not None else "no figure\n")
    return tmp_path


def offsets(run):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "offsets.py"), str(run)],
                            capture_output=True, text=True)
    return result.returncode, numbers(result.stdout.splitlines())


@pytest.mark.parametrize("steady", [("0.602", "0.5985", "0.6001"), ("0.6001", "0.5985", "0.602")])
def test_extremes_in_either_order(tmp_path, steady):
    status, figures = offsets(run_folder(tmp_path, steady))
    assert status == 0
    assert figures["samples"] == 3
    assert figures["offset_max_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["offset_min_mv"] == pytest.approx(-1.5, abs=1e-6)
    assert figures["offset_mean_mv"] == pytest.approx(0.2, abs=1e-6)


def test_supply_sets_the_reference(tmp_path):
    status, figures = offsets(run_folder(tmp_path, ("0.541", "0.539"), vdd="1.08"))
    assert status == 0
    assert figures["offset_max_mv"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("steady", [("0.6", None), ("0.6", "garbled")])
def test_missing_or_garbled_sample_fails(tmp_path, steady):
    status, figures = offsets(run_folder(tmp_path, steady))
    assert status != 0
    assert "offset_max_mv" not in figures


def test_no_samples_fails(tmp_path):
    status, figures = offsets(tmp_path)
    assert status != 0 and not figures
