import pytest

from conftest import figures_by_case


@pytest.fixture(scope="module")
def cases(run_deck):
    return figures_by_case(run_deck("release.sp"), "release case")


def test_pulse_from_enable_to_release(cases):
    assert cases["lag"]["pulse_us"] == pytest.approx(345.5, abs=0.05)
    assert cases["lead"]["pulse_us"] == pytest.approx(345.5, abs=0.05)


def test_skew_sign_follows_the_edge_order(cases):
    assert cases["lag"]["skew_us"] == pytest.approx(0.5, abs=0.02)
    assert cases["lead"]["skew_us"] == pytest.approx(-0.5, abs=0.02)


def test_swing_past_the_rails_in_both_orders(cases):
    assert cases["lag"]["rst_above_mv"] == pytest.approx(100, abs=0.5)
    assert cases["lag"]["rstb_below_mv"] == pytest.approx(50, abs=0.5)
    assert cases["lead"]["rst_above_mv"] == pytest.approx(30, abs=0.5)
    assert cases["lead"]["rstb_below_mv"] == pytest.approx(80, abs=0.5)
    assert cases["lag"]["rstb_above_mv"] == pytest.approx(0, abs=0.5)
    assert cases["lag"]["rst_below_mv"] == pytest.approx(0, abs=0.5)


def test_missing_release_gives_no_pulse(cases):
    assert "pulse_us" not in cases["none"]
    assert "skew_us" not in cases["none"]
