# ----------------------------------------------------------------------------
# test_detector_report.py: the detector's conversion and the figure line
# ----------------------------------------------------------------------------
"""Known answers from the det bench's typical run, both error signs, bad inputs that must fail."""

import pytest

from hurvo import DET_GAIN, DET_OFFSET_V, det_err_pct, det_vpp, figure_line


def test_det_conversion_matches_typical_run():
    # det bench, typical schematic run: reading 0.175014 V at 1.38864 Vpp on the pins
    assert det_vpp(0.175014) == pytest.approx(1.38864, rel=2e-3)
    assert det_err_pct(0.175014, 1.38864) < 0.2
    assert det_vpp(0.0) == pytest.approx(DET_GAIN * DET_OFFSET_V)


def test_det_error_sign_and_scale():
    vpp = det_vpp(0.1)
    assert det_err_pct(0.1, vpp / 1.1) == pytest.approx(10.0)
    assert det_err_pct(0.1, vpp / 0.9) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        det_err_pct(0.1, 0.0)


def test_figure_line():
    assert figure_line("amp_vpp", 1.23456789) == "amp_vpp = 1.23457"
    assert figure_line("pn_dbc", -117.04) == "pn_dbc = -117.04"
    with pytest.raises(ValueError):
        figure_line("amp vpp", 1.0)
    with pytest.raises(ValueError):
        figure_line("t90_ns", float("nan"))


def test_parse_figure_line():
    from hurvo.report import parse_figure_line
    assert parse_figure_line(figure_line("pn_dbc", -117.04)) == ("pn_dbc", -117.04)
    assert parse_figure_line("* band 0 VTUNE 0.200 V: f0 2.2 GHz") is None
    assert parse_figure_line("t90_ns = 9.5e1") == ("t90_ns", 95.0)
    for bad in ("amp_vpp = 1.5e-0x", "amp_vpp = nan", "amp_vpp = inf"):
        with pytest.raises(ValueError):
            parse_figure_line(bad)

