# ----------------------------------------------------------------------------
# test_datasheet.py: the datasheet generator's readers
# ----------------------------------------------------------------------------
"""The datasheet generator's readers: a known answer, and missing, cut or garbled bench output."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "datasheet"))
import make_datasheet as ds  # noqa: E402

CASES = ROOT / "tests" / "cases"


def sweep(name):
    return ds.sweep_points((CASES / "datasheet" / name).read_text(), name)


def test_sweep_known_answer():
    pts = {(p["band"], p["vtune"]): p for p in sweep("sweep_good.log")}
    assert len(pts) == 20
    assert pts[(2, 0.55)]["f0_mhz"] == pytest.approx(2455.0)
    assert pts[(0, 0.2)]["f0_mhz"] == pytest.approx(2220.0)
    assert pts[(3, 0.9)]["pn_dbc"] == pytest.approx(-117.0)   # worst is band 3, not band 0
    assert pts[(1, 0.725)]["amp_vpp"] == pytest.approx(1.51)


@pytest.mark.parametrize("name", ["sweep_cut.log", "sweep_short.log", "sweep_garbled.log"])
def test_sweep_bad_fails(name):
    with pytest.raises(ds.RunError):
        sweep(name)


def test_budget_parts():
    text = (CASES / "datasheet" / "sweep_good.log").read_text()
    block = ds.budget_block(text, "case")
    parts = ds.fm_parts(block, "case")
    assert parts == {"VTUNE source": -123.1, "pushing: tail": -116.6, "pushing: bench reference": -137.0}
    with pytest.raises(ds.RunError):
        ds.budget_block("* sweep figures\nf0_mhz = 1\n", "case")


def test_reference_figures():
    # the reference noise that the figures assume, and the sensitivity to it, as the sweep prints them
    text = (CASES / "datasheet" / "sweep_good.log").read_text()
    ref = ds.reference_figures(text, "case")
    assert ref == {"iref_noise_pa_rthz": pytest.approx(2.91), "pn_iref_db_per_doubling": pytest.approx(0.027)}
    # a sweep output without them stops the datasheet, as a missing figure does
    with pytest.raises(ds.RunError):
        ds.reference_figures((CASES / "datasheet" / "sweep_noref.log").read_text(), "case")
    with pytest.raises(ds.RunError):
        ds.reference_figures(text.replace("pn_iref_db_per_doubling = 0.027", "pn_iref_db_per_doubling = x"),
                             "case")


def test_startup_wave_columns():
    t, vdd, vd = ds.startup_wave(CASES / "sine_2g45.txt")
    assert len(t) == 301
    assert t[0] == 0.0 and t[-1] == pytest.approx(12 / 2.45, rel=1e-2)   # ns: 12 cycles at 2.45 GHz, uneven steps
    assert max(vdd) == pytest.approx(0.85, abs=2e-3)                      # V(LOP) column, 0.55 + 0.3
    for bad in ("missing.txt", "oddcols.txt", "garbled.txt", "short.txt", "empty.txt", "nan.txt"):
        with pytest.raises(ds.RunError):
            ds.startup_wave(CASES / bad)


def test_missing_report_fails(tmp_path):
    assert ds.main(["make_datasheet.py", str(tmp_path / "none"), str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out" / "hurvo.md").exists()


def test_model_card():
    card = ds.model_card((CASES / "datasheet" / "model_good.log").read_text(), "case")
    assert card["L"] == pytest.approx(2.5e-9) and card["Q"] == pytest.approx(8.5)
    assert card["C0"] == pytest.approx(1.5e-12)
    assert "freq_err_pct" not in card          # figures are not parameters
    with pytest.raises(ds.RunError):
        ds.model_card((CASES / "datasheet" / "model_nocard.log").read_text(), "case")
