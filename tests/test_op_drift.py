import math

import pytest

from conftest import figures_by_case


@pytest.fixture(scope="module")
def drifts(run_deck):
    return figures_by_case(run_deck("op_drift.sp"), "drift case")


def test_rc_node_from_its_start(drifts):
    assert drifts["rc"]["op_drift_mv"] == pytest.approx(30*(1 - math.exp(-10)), abs=0.05)


def test_node_that_stays(drifts):
    assert drifts["still"]["op_drift_mv"] == pytest.approx(0, abs=1e-6)


def test_largest_fall_in_either_order(drifts):
    assert drifts["largest_last"]["op_drift_mv"] == pytest.approx(80, abs=0.1)
    assert drifts["largest_first"]["op_drift_mv"] == pytest.approx(80, abs=0.1)


def test_largest_rise_in_either_order(drifts):
    assert drifts["rise_last"]["op_drift_mv"] == pytest.approx(50, abs=0.1)
    assert drifts["rise_first"]["op_drift_mv"] == pytest.approx(50, abs=0.1)


def test_missing_last_node_gives_no_figure(drifts):
    assert "op_drift_mv" not in drifts["missing_last"]


def test_missing_first_node_gives_no_figure(drifts):
    assert "op_drift_mv" not in drifts["missing_first"]


def test_no_node_list_gives_no_figure(drifts):
    assert "op_drift_mv" not in drifts["unset"]
