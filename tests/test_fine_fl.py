import math

import pytest

from conftest import figures_by_case, numbers


def band_db(frequency, cutoff, upper=10e3, gain=100):
    """Gain of the test network: a high-pass pole at cutoff and a low-pass pole at upper."""
    x = frequency / cutoff
    return 20 * math.log10(gain * x / math.sqrt(1 + x * x)) - 10 * math.log10(1 + (frequency / upper) ** 2)


def edge_hz(cutoff, peak_db):
    """Where the test network rises through peak_db - 3 dB, by bisection on a log scale."""
    low, high = 1.0, 1e4
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if band_db(middle, cutoff) < peak_db - 3 else (low, middle)
    return low


@pytest.fixture(scope="module")
def cases(run_deck):
    return figures_by_case(run_deck("fine_fl.sp"), "fine case")


@pytest.mark.parametrize("name, cutoff", [("band", 300), ("near", 120)])
def test_fine_cutoff_on_the_known_band(cases, name, cutoff):
    figures = cases[name]
    assert figures["fl_fine_hz"] == pytest.approx(edge_hz(cutoff, figures["band_peak_db"]), abs=0.01)


def test_fine_sweep_reads_closer_than_the_band_sweep(cases):
    exact = edge_hz(300, cases["band"]["band_peak_db"])
    assert abs(cases["band"]["fl_hz"] - exact) > 0.1
    assert abs(cases["band"]["fl_fine_hz"] - exact) < 0.01


@pytest.mark.parametrize("name", ["low", "high", "nowindow"])
def test_edge_outside_the_window_is_no_cutoff(cases, name):
    assert cases[name]["fl_hz"] > 0
    assert cases[name]["fl_fine_hz"] == -1


def test_missing_out_net_is_no_cutoff(run_deck):
    assert numbers(run_deck("fine_fl_open.sp").splitlines())["fl_fine_hz"] == -1
