import pytest

from conftest import numbers


@pytest.fixture(scope="module")
def figures(run_deck):
    found = numbers(run_deck("tone.sp").splitlines())
    return {name: value for name, value in found.items() if name.split("_")[0] in ("pure", "third", "ramp", "none", "garbled")}


def test_pure_sine(figures):
    assert figures["pure_amp"] == pytest.approx(0.4, rel=1e-3)
    assert figures["pure_offset"] == pytest.approx(0.6, rel=1e-3)
    assert figures["pure_thd_pct"] < 0.01


def test_third_harmonic(figures):
    assert figures["third_thd_pct"] == pytest.approx(1.0, rel=1e-2)
    assert figures["third_amp"] == pytest.approx(0.4, rel=1e-3)


def test_sine_on_ramp(figures):
    assert figures["ramp_amp"] == pytest.approx(0.4, rel=1e-3)
    assert figures["ramp_slope"] == pytest.approx(20, rel=1e-2)
    assert figures["ramp_offset"] == pytest.approx(0.67, rel=1e-3)
    assert figures["ramp_thd_pct"] < 0.01


def test_no_tone_gives_no_figure(figures):
    assert not [name for name in figures if name.startswith("none_")]


def test_missing_signal_gives_no_figure(figures):
    assert not [name for name in figures if name.startswith("garbled_")]


def test_every_known_case_read(figures):
    assert {name.split("_")[0] for name in figures} == {"pure", "third", "ramp"}
