import pytest

from conftest import figures_by_case, numbers


@pytest.fixture(scope="module")
def bands(run_deck):
    return figures_by_case(run_deck("channel_fl.sp"), "channel case")


def test_known_band(bands):
    assert bands["band"]["fl_hz"] == pytest.approx(10, rel=0.01)
    assert bands["band"]["band_peak_db"] == pytest.approx(40, abs=0.02)
    assert bands["band"]["band_valid"] == 1


def test_cutoff_follows_the_band(bands):
    assert bands["upper"]["fl_hz"] == pytest.approx(50, rel=0.02)
    assert bands["upper"]["band_valid"] == 1


def test_peak_within_1_db_of_40_db(bands):
    assert bands["inside"]["band_peak_db"] == pytest.approx(40.8, abs=0.02)
    assert bands["inside"]["band_valid"] == 1


def test_peak_off_40_db_is_no_band(bands):
    assert bands["low"]["band_peak_db"] == pytest.approx(34, abs=0.05)
    assert bands["high"]["band_peak_db"] == pytest.approx(46, abs=0.05)
    assert bands["outside"]["band_peak_db"] == pytest.approx(41.2, abs=0.02)
    for name in ("low", "high", "outside"):
        assert bands[name]["fl_hz"] == pytest.approx(10, rel=0.01)
        assert bands[name]["band_valid"] == 0


def test_no_lower_cutoff_keeps_the_preset(bands):
    assert bands["floor"]["band_peak_db"] == pytest.approx(40, abs=0.02)
    assert bands["floor"]["fl_hz"] == -1
    assert bands["floor"]["band_valid"] == 0


def test_missing_out_net_is_no_band(run_deck):
    figures = numbers(run_deck("channel_fl_open.sp").splitlines())
    assert figures["fl_hz"] == -1
    assert figures["band_valid"] == 0
