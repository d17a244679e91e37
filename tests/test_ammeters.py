import pytest

from conftest import figures_by_case


@pytest.fixture(scope="module")
def currents(run_deck):
    return figures_by_case(run_deck("ammeters.sp"), "ammeters case")


def test_known_currents(currents):
    known = currents["known"]
    assert known["ig_xn_pa"] == pytest.approx(3, rel=1e-9)
    assert known["ig_xp_pa"] == pytest.approx(1, rel=1e-9)
    assert known["isink_xn_pa"] == pytest.approx(1, rel=1e-9)
    assert known["isink_xp_pa"] == pytest.approx(4, rel=1e-9)
    assert known["isink_out_ua"] == pytest.approx(2.5, rel=1e-9)


def test_net_currents_in_both_signs(currents):
    assert currents["known"]["inet_xn_pa"] == pytest.approx(2, rel=1e-9)
    assert currents["known"]["inet_xp_pa"] == pytest.approx(-3, rel=1e-9)


def test_missing_source_gives_no_figure(currents):
    assert "ig_xn_pa" not in currents["missing"]
    assert "inet_xn_pa" not in currents["missing"]
    assert currents["missing"]["isink_xn_pa"] == pytest.approx(1, rel=1e-9)


def test_garbled_scale_gives_no_figure(currents):
    assert "ig_xn_pa" not in currents["garbled"]


def test_list_of_pairs_gives_no_figure(currents):
    assert currents["pairs"] == {}


def test_no_list_gives_no_figure(currents):
    assert currents["unset"] == {}
