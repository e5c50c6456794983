from pathlib import Path

import pytest

from flow import FlowError, corner_figures, route_violations, summarise

CASES = Path(__file__).parent / "cases/flow"
SLOW = (CASES / "slack_slow.log").read_text()


def test_clean_route_counts_the_last_iteration():
    assert route_violations((CASES / "route_clean.log").read_text(), "") == 0


def test_route_with_violations_agrees_with_its_report():
    log = (CASES / "route_short.log").read_text()
    assert route_violations(log, (CASES / "route_short_drc.rpt").read_text()) == 2


def test_route_count_and_report_that_disagree_fail():
    with pytest.raises(FlowError):
        route_violations((CASES / "route_short.log").read_text(), "")
    with pytest.raises(FlowError):
        route_violations((CASES / "route_clean.log").read_text(), (CASES / "route_short_drc.rpt").read_text())


def test_unfinished_or_empty_route_log_fails():
    log = (CASES / "route_clean.log").read_text()
    with pytest.raises(FlowError):
        route_violations(log.replace("[INFO DRT-0198] Complete detail routing.", ""), "")
    with pytest.raises(FlowError):
        route_violations("", "")


def test_corner_figures_of_a_known_report():
    figures = corner_figures(SLOW)
    assert figures["setup_slack_ns"] == pytest.approx(0.7125)
    assert figures["hold_slack_ns"] == pytest.approx(0.1620)
    assert figures["late_derate_pct"] == pytest.approx(5.0)
    assert figures["area_um2"] == pytest.approx(18924)
    assert figures["power_w"] == pytest.approx(2.02e-3)


def test_negative_slack_keeps_its_sign():
    figures = corner_figures(SLOW.replace("hold_slack_ns = 0.1620", "hold_slack_ns = -0.0310"))
    assert figures["hold_slack_ns"] == pytest.approx(-0.031)


@pytest.mark.parametrize("line", ["hold_slack_ns = 0.1620", "early_derate_pct = 5.00", "Design area 18924 um^2"])
def test_missing_figure_fails(line):
    with pytest.raises(FlowError):
        corner_figures(SLOW.replace(line, ""))


def test_garbled_or_repeated_figure_fails():
    with pytest.raises(FlowError):
        corner_figures(SLOW.replace("setup_slack_ns = 0.7125", "setup_slack_ns = nan"))
    with pytest.raises(FlowError):
        corner_figures(SLOW + "setup_slack_ns = 0.9\n")


def test_power_whose_parts_miss_the_total_fails():
    with pytest.raises(FlowError):
        corner_figures(SLOW.replace("5.00e-07   2.02e-03 100.0%", "5.00e-07   4.04e-03 100.0%"))


def corners(slow_late=5.0, fast_early=5.0):
    base = corner_figures(SLOW)
    slow = dict(base, late_derate_pct=slow_late)
    fast = dict(base, setup_slack_ns=1.55, hold_slack_ns=0.097, early_derate_pct=fast_early)
    typ = dict(base, power_w=2.54e-3)
    return {"slow": slow, "fast": fast, "typ": typ}


def test_summary_takes_each_corner_and_typical_power_in_mw():
    figures = summarise(0, corners())
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.7125)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.097)
    assert figures["setup_slack_fast_ns"] == pytest.approx(1.55)
    assert figures["logic_power_mw"] == pytest.approx(2.54)
    assert figures["logic_area_um2"] == pytest.approx(18924)


def test_derate_is_the_least_of_both_corners_in_either_order():
    assert summarise(0, corners(slow_late=4.0, fast_early=4.5))["derate_pct"] == pytest.approx(4.0)
    assert summarise(0, corners(slow_late=4.5, fast_early=4.0))["derate_pct"] == pytest.approx(4.0)


def test_summary_without_a_corner_fails():
    for missing in ("slow", "fast", "typ"):
        partial = corners()
        del partial[missing]
        with pytest.raises(FlowError):
            summarise(0, partial)
