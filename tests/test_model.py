# ----------------------------------------------------------------------------
# test_model.py: the Verilog-A model and its fit
# ----------------------------------------------------------------------------
"""Known answers, the model's phase over 1 us in ngspice, and inputs that must fail."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model as bench  # noqa: E402

from hurvo import WaveformError, read_wrdata, rising_crossings  # noqa: E402
from hurvo.vcomodel import (FitError, L_COIL, TANK_KEYS, band_ranges, fit_tank,  # noqa: E402
                            frequency, kvco)

CASES = ROOT / "tests" / "cases"
# A tank of the band plan's size (typical-like): about 2.25 to 2.61 GHz over the four bands.
KNOWN = dict(C0=1.48e-12, CB0=0.13e-12, CB1=0.265e-12, CV=0.235e-12, VC=0.33, VW=0.34)
OTHER = dict(L=L_COIL, A0=0.82, A1=-0.05, VCM=0.55, Q=8.0, RP=300.0, F=6.7, KPUSH=-7e10,
             ITN=5e-11, SVT=7.4e-9)


def synthetic(p, points, l_h=L_COIL):
    return [(b, v, float(frequency(p, b, v, l_h))) for b, v in points]


def test_fit_of_exact_data_returns_its_parameters():
    p, resid = fit_tank(synthetic(KNOWN, bench.FIT_POINTS))
    assert resid < 1e-6
    for k in TANK_KEYS:
        assert p[k] == pytest.approx(KNOWN[k], rel=1e-4), k


def test_fit_predicts_held_out_points_of_exact_data():
    p, _ = fit_tank(synthetic(KNOWN, bench.FIT_POINTS))
    for b, v in bench.COMPARE_POINTS:
        assert frequency(p, b, v) == pytest.approx(frequency(KNOWN, b, v), rel=1e-6)


def test_kvco_is_the_slope_of_the_law():
    b, v, h = 1, 0.55, 1e-4
    fd = (frequency(KNOWN, b, v + h) - frequency(KNOWN, b, v - h)) / (2 * h)
    assert kvco(KNOWN, b, v) == pytest.approx(fd, rel=1e-6)
    assert kvco(KNOWN, b, v) > 0           # C falls as VTUNE rises: a positive slope


def test_no_comparison_point_is_fitted():
    assert not set(bench.FIT_POINTS) & set(bench.COMPARE_POINTS)
    assert bench.LEESON_POINT in bench.COMPARE_POINTS
    assert len(bench.FIT_POINTS) + len(bench.COMPARE_POINTS) <= 8


def test_reversed_tuning_slope_is_caught():
    # transistor data whose frequency falls with VTUNE: the law (C falling with VTUNE) cannot follow
    pts = [(b, v, float(frequency(KNOWN, b, 1.1 - v))) for b, v in bench.FIT_POINTS]
    p, resid = fit_tank(pts)
    held = [(b, v, float(frequency(KNOWN, b, 1.1 - v))) for b, v in bench.COMPARE_POINTS]
    err = max(abs(frequency(p, b, v) / f - 1) * 100 for b, v, f in held)
    assert max(resid, err) > 1.0


def test_fit_fails_on_bad_input():
    good = synthetic(KNOWN, bench.FIT_POINTS)
    with pytest.raises(FitError):
        fit_tank(good[:5])                                   # fewer points than parameters
    with pytest.raises(FitError):
        fit_tank([(b, v, math.nan if i == 2 else f) for i, (b, v, f) in enumerate(good)])
    with pytest.raises(FitError):
        fit_tank([(0, v, f) for _, v, f in good])            # one band only


@pytest.mark.parametrize("case", ["empty.txt", "garbled.txt", "nan.txt", "short.txt"])
def test_missing_or_garbled_transistor_output_fails(case):
    with pytest.raises((WaveformError, ValueError)):
        bench.transient_figures(CASES / case, 0.55)


def test_missing_transistor_file_fails(tmp_path):
    with pytest.raises((WaveformError, OSError)):
        bench.transient_figures(tmp_path / "absent.tran", 0.55)


# ---- the model itself in ngspice (OSDI) ----

@pytest.fixture(scope="module")
def osdi():
    bench.ensure_osdi()
    return bench.OSDI


def test_model_frequency_and_bands_in_ngspice(osdi, tmp_path):
    params = dict(OTHER, **KNOWN)
    pts = list(bench.FIT_POINTS + bench.COMPARE_POINTS)
    res, ranges = bench.run_model(params, pts, tmp_path, 27.0, 1.2)
    for p in pts:
        f = float(frequency(KNOWN, *p))
        assert res[p]["f0"] == pytest.approx(f, rel=1e-5)        # echo prints six digits
        assert res[p]["f_tran"] == pytest.approx(f, rel=2e-4)
        assert res[p]["a"] == pytest.approx(OTHER["A0"] + OTHER["A1"] * (p[1] - KNOWN["VC"]), rel=1e-5)
    for got, want in zip(ranges, band_ranges(KNOWN)):
        assert got[0] == pytest.approx(want[0], rel=1e-6)
        assert got[1] == pytest.approx(want[1], rel=1e-6)


def test_factor_of_two_in_l_is_caught(osdi, tmp_path):
    # transistor frequencies of the known tank against a model whose coil is twice too large
    tran = {p: dict(f0=float(frequency(KNOWN, *p))) for p in bench.COMPARE_POINTS}
    params = dict(OTHER, **KNOWN)
    params["L"] = 2 * L_COIL
    res, _ = bench.run_model(params, list(bench.COMPARE_POINTS), tmp_path, 27.0, 1.2)
    err = bench.freq_err_pct(res, tran, bench.COMPARE_POINTS)
    assert err == pytest.approx((1 / math.sqrt(2) - 1) * -100, rel=1e-3)   # 29.3 %
    assert err > 1.0


def test_model_phase_noise_estimate_is_leesons(osdi, tmp_path):
    from hurvo import phase_noise
    params = dict(OTHER, **KNOWN)
    p = bench.LEESON_POINT
    res, _ = bench.run_model(params, [p], tmp_path, 27.0, 1.2)
    f0, k = float(frequency(KNOWN, *p)), float(kvco(KNOWN, *p))
    a = OTHER["A0"] + OTHER["A1"] * (p[1] - KNOWN["VC"])
    s_f = (k * OTHER["SVT"]) ** 2 + (OTHER["KPUSH"] * OTHER["ITN"]) ** 2
    kt = 1.380649e-23 * 300.15
    s_act = (OTHER["F"] - 1) * 4 * kt / OTHER["RP"]
    want = phase_noise(f0, 1e6, OTHER["Q"], OTHER["RP"], a, s_act, s_f, 300.15)
    assert res[p]["pn"] == pytest.approx(want.total_dbc, abs=0.01)
    assert res[p]["pn_leeson"] == pytest.approx(want.leeson_dbc, abs=0.01)
    assert res[p]["pn_fm"] == pytest.approx(want.fm_dbc, abs=0.01)


PHASE_DECK = """* hurvo model: phase after 1 us at fixed VTUNE, DIV8, and the supply stop
.model m hurvo_vco FREF={fref} C0=1.48e-12 CB0=0.13e-12 CB1=0.265e-12 CV=0.235e-12 VC=0.33 VW=0.34
vdd vdd 0 1.2
vt vt 0 0.55
vb1 b1 0 0
vb0 b0 0 1.2
n1 vt b1 b0 lop lon div8 vdd 0 m
vdd2 vdd2 0 0.5
n2 vt b1 b0 lop2 lon2 div82 vdd2 0 m
.control
pre_osdi {osdi}
set num_threads=1
op
let x = @n1[f0]
echo "f0_op = $&x"
save v(lop) v(lon) v(div8) v(lop2) v(lon2) v(div82)
tran 5p 1u 0 5p
linearize v(lop) v(lon) v(div8) v(lop2) v(lon2) v(div82)
wrdata {out} v(lop)-v(lon) v(div8) v(lop2)-v(lon2) v(div82)
.endc
.end
"""


@pytest.mark.parametrize("fref", [2.45e9, 2.1e9])
def test_phase_after_1us_against_analytic(osdi, tmp_path, fref):
    """The model's phase at fixed VTUNE over 1 us (about 2400 cycles) against f0 t: well under
    0.1 cycle, with the reference of the phase integral at and away from f0."""
    out = tmp_path / "phase.txt"
    deck = PHASE_DECK.format(fref=fref, osdi=osdi, out=out)
    vals = bench.macro.run_deck(tmp_path, "phase", deck, ["f0_op"])
    f0 = vals["f0_op"]
    # the known tank: band 1 (BAND1 = 0, BAND0 = 1) at VTUNE 0.55 V
    assert f0 == pytest.approx(float(frequency(KNOWN, 1, 0.55)), rel=1e-5)
    t, y = read_wrdata(out, min_samples=1000)
    tc = rising_crossings(t, y[0], 0.0)
    # the differential starts at 0 rising (phase 0): every rising crossing lies at a whole number
    # of periods, k / f0, with no cycle lost or added up to the end of the run
    n = np.round(tc * f0)
    assert np.all(np.diff(n) == 1)
    assert tc[-1] > 1e-6 - 1.0 / f0
    assert n[-1] == math.floor(f0 * 1e-6) or n[-1] == math.floor(f0 * 1e-6) - 1
    err_cycles = float(np.max(np.abs(tc * f0 - n)))
    assert err_cycles < 0.01
    # DIV8: rising edges through VDD/2 at f0 / 8
    td = rising_crossings(t, y[1] - 0.6, 0.0)
    fdiv = (td.size - 1) / (td[-1] - td[0])
    assert fdiv == pytest.approx(f0 / 8, rel=1e-4)
    rise = _edge_ps(t, y[1], 1.2)
    assert 10 < rise < 60
    # VDD at 0.5 V: stopped, under 1 % of the running swing, and DIV8 low
    assert np.max(np.abs(y[2])) < 0.01 * np.max(np.abs(y[0]))
    assert np.max(y[3]) < 0.01


def _edge_ps(t, v, vdd):
    """10 to 90 % rise time (ps) of the first full rising edge after 100 ns."""
    i = np.nonzero((t > 100e-9) & (v < 0.1 * vdd))[0][0]
    j = i + np.nonzero(v[i:] > 0.9 * vdd)[0][0]
    a = i + np.nonzero(v[i:j] > 0.1 * vdd)[0][0]
    return (t[j] - t[a]) * 1e12
