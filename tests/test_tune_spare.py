import shutil

import pytest

from conftest import CASES, ROOT, figures_by_case, ngspice, numbers

# The spare reads its corner header from run.sp in the folder it runs in. The test deck's
# header is not signoff's: it is written for tt from the kit's corner libraries and its
# .spiceinit (the osdi loads), and cells.spice is the pseudores schematic.


def spare_folder(base):
    (base / "benches").symlink_to(ROOT / "benches")
    shutil.copy(ROOT / "ip" / "pseudores.spice", base / "cells.spice")
    return base


@pytest.fixture(scope="module")
def spare(tmp_path_factory):
    folder = spare_folder(tmp_path_factory.mktemp("spare"))
    shutil.copy(CASES / "tune_spare.sp", folder / "run.sp")
    result = ngspice("run.sp", folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures_by_case(result.stdout, "spare case")


def test_low_tune_puts_fl_at_10_hz(spare):
    assert spare["low"]["band_fl_hz"] == pytest.approx(10, rel=0.05)
    assert spare["low"]["band_gain"] == pytest.approx(100, rel=0.05)


def test_higher_target_gives_higher_vtune(spare):
    assert 0 < spare["low"]["vt_v"] < spare["high"]["vt_v"] < 1.2


def test_missing_target_gives_no_vtune(spare):
    assert "vt_v" not in spare["none"]


def test_missing_header_gives_no_vtune(tmp_path):
    folder = spare_folder(tmp_path)
    shutil.copy(CASES / "tune_spare_noheader.sp", folder / "deck.sp")
    result = ngspice("deck.sp", folder)
    assert result.returncode != 0 or "vt_v" not in numbers(result.stdout.splitlines())
