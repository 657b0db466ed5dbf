# ----------------------------------------------------------------------------
# test_flow_report.py: the flow's report parsing on typed-in excerpts
# ----------------------------------------------------------------------------
"""python/hurvo/flow_report.py on the report excerpts in tests/cases/."""

from pathlib import Path

import pytest

from hurvo.flow_report import (FlowReportError, antenna_violations, area, drc_violations, figures, main,
                               total_power_w, worst_slacks)

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_known_answer_slow():
    sta = text("flow_sta_slow.rpt")
    assert worst_slacks(sta) == (pytest.approx(1.0196), pytest.approx(0.2425))
    assert antenna_violations(sta) == (0, 0)
    cells, util, w, h = area(sta)
    assert cells == pytest.approx(2600) and util == pytest.approx(33)
    assert w * h == pytest.approx(124.55 ** 2)
    assert total_power_w(sta) == pytest.approx(3.3804e-4)


def test_route_violations_add_drc_and_antennas():
    got = dict(figures(text("flow_route.log"), text("flow_drc.rpt"),
                       {"slow": text("flow_sta_slow.rpt"), "fast": text("flow_sta_fast_negative.rpt"),
                        "typ": text("flow_sta_typ.rpt")}))
    # the log's last count (3, not the first iteration's 22), checked against the report's three entries
    assert got["route_drc_violations"] == 3
    assert got["route_violations"] == 3 + 0
    assert got["setup_slack_slow_ns"] == pytest.approx(1.0196)
    assert got["hold_slack_slow_ns"] == pytest.approx(0.2425)
    assert got["power_typ_uw"] == pytest.approx(420.55)


def test_negative_slack_stays_negative():
    got = dict(figures(text("flow_route.log"), text("flow_drc.rpt"),
                       {"slow": text("flow_sta_slow.rpt"), "fast": text("flow_sta_fast_negative.rpt")}))
    assert got["hold_slack_fast_ns"] == pytest.approx(-0.0312)
    assert got["setup_slack_fast_ns"] == pytest.approx(2.0107)
    assert got["check_setup_lines_fast"] == 2
    assert got["electrical_violations_fast"] == 1
    assert antenna_violations(text("flow_sta_fast_negative.rpt")) == (2, 3)


def test_garbled_reports_fail():
    garbled = text("flow_sta_garbled.rpt")
    with pytest.raises(FlowReportError):
        worst_slacks(garbled)          # INF: no constrained path
    with pytest.raises(FlowReportError):
        antenna_violations(garbled)    # pin count missing
    with pytest.raises(FlowReportError):
        area(garbled)                  # die size missing
    with pytest.raises(FlowReportError):
        worst_slacks("worst slack max 1.0\nworst slack min 0.1\n")   # no section header
    with pytest.raises(FlowReportError):
        total_power_w(text("flow_sta_slow.rpt").replace("3.3804e-04", "6.7608e-04"))  # not the sum


def test_unfinished_or_disagreeing_route_fails():
    with pytest.raises(FlowReportError):
        drc_violations(text("flow_route_unfinished.log"), "")
    with pytest.raises(FlowReportError):
        drc_violations(text("flow_route.log"), "")   # log says 3, report lists none


def test_swapped_or_missing_corner_fails():
    slow, fast = text("flow_sta_slow.rpt"), text("flow_sta_fast_negative.rpt")
    with pytest.raises(FlowReportError):
        figures(text("flow_route.log"), text("flow_drc.rpt"), {"slow": fast, "fast": slow})
    with pytest.raises(FlowReportError):
        figures(text("flow_route.log"), text("flow_drc.rpt"), {"slow": slow})


def test_main_prints_nothing_and_fails_on_missing_report(capsys, tmp_path):
    rc = main([str(CASES / "flow_route.log"), str(CASES / "flow_drc.rpt"),
               f"slow={CASES / 'flow_sta_slow.rpt'}", f"fast={tmp_path / 'absent.rpt'}"])
    out = capsys.readouterr()
    assert rc != 0 and out.out == "" and "no such report" in out.err


def test_main_prints_figures(capsys):
    rc = main([str(CASES / "flow_route.log"), str(CASES / "flow_drc.rpt"),
               f"slow={CASES / 'flow_sta_slow.rpt'}", f"fast={CASES / 'flow_sta_fast_negative.rpt'}"])
    lines = capsys.readouterr().out.splitlines()
    assert rc == 0
    assert "route_violations = 3" in lines
    assert "hold_slack_fast_ns = -0.0312" in lines
