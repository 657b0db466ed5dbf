# ----------------------------------------------------------------------------
# make_datasheet_cases.py: writes the datasheet reader's log cases
# ----------------------------------------------------------------------------
"""In tests/cases/datasheet/; this script generated every file there.

    sweep_good.log   the sweep bench's printed lines for 4 bands x 5 tuning voltages, with
                     f0_mhz = 2200 + 100 band + 100 VTUNE, pn_dbc = -120 + band, and a budget block
    sweep_cut.log    the same with the pn_dbc line of band 2, VTUNE 0.550 V left out
    sweep_short.log  the same with band 3 left out
    sweep_garbled.log  the same with one amp_vpp value that is not a number
    sweep_noref.log  the same without the reference figures (iref_noise_pa_rthz, pn_iref_db_per_doubling)
    model_good.log   the model bench's printed card and figures (L 2.5 nH, C0 1.5 pF, Q 8.5 ...)
    model_nocard.log the same with the line of Q left out
Run: python3 tests/cases/make_datasheet_cases.py
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent / "datasheet"
VTUNES = (0.2, 0.375, 0.55, 0.725, 0.9)
BUDGET = """* budget at the worst point, band 3 VTUNE 0.550 V (estimate): F 5.00, Leeson -121.8 dBc/Hz, FM -113.0 dBc/Hz, total -112.5 dBc/Hz;
*   pushing -77.48 MHz/mA from the transient step, Kvco 201 MHz/V
*   bench reference on IREF: 2.91 pA/rtHz at 1 MHz (its own output); +0.027 dB per doubling of it
*   noise at f0 into the tank, by block, as a share of 4kT/Rp = 3.2e-23 A^2/Hz:
*     gain cell                     3.931
*     bench reference               0.000
*     tail and turbo at 2 f0        0.091
*     bench reference at 2 f0       0.000
*   FM parts at 1 MHz, dBc/Hz:
*     VTUNE source                 -123.1
*     pushing: tail                -116.6
*     pushing: bench reference     -137.0
iref_noise_pa_rthz = 2.91
pn_iref_db_per_doubling = 0.027
cover_margin_mhz = 10.2
"""


def point(b, v, skip=None, garble=None):
    out = [f"* band {b} VTUNE {v:.3f} V: f0 {(2200 + 100 * b + 100 * v) / 1e3:.4f} GHz, (estimate)"]
    figs = {"amp_vpp": 1.5 + 0.01 * b, "pn_dbc": -120.0 + b, "pn_fm_dbc": -121.0 + b,
            "noise_factor": 4.0, "kvco_mhz_v": 150.0, "kvco_slices_mhz_v": 140.0,
            "push_mhz_ma": -40.0, "f0_mhz": 2200 + 100 * b + 100 * v, "det_err_pct": 3.0}
    for n, x in figs.items():
        if n == skip:
            continue
        out.append(f"{n} = {'1.5e-0x' if n == garble else repr(round(x, 6))}")
    return out


def log(cut=None, bands=4, garble=None, noref=False):
    lines = ["* sweep figures (test case)"]
    for b in range(bands):
        for v in VTUNES:
            here = (b, v) == (2, 0.55)
            lines += point(b, v, skip=cut if here else None, garble=garble if here else None)
    budget = BUDGET
    if noref:
        budget = "".join(ln for ln in BUDGET.splitlines(keepends=True) if not ln.startswith(("iref_", "pn_iref")))
    return "\n".join(lines) + "\n" + budget


CARD = {"L": "2.5e-09", "C0": "1.5e-12", "CB0": "1.1e-13", "CB1": "2.1e-13", "CV": "2.2e-13",
        "VC": "0.52", "VW": "0.35", "A0": "0.76", "Q": "8.5", "RP": "348", "F": "5.7"}


def model_log(skip=None):
    lines = ["* model bench (test case)", "* fitted parameters (model card):"]
    lines += [f"*   {n} = {v}" for n, v in CARD.items() if n != skip]
    lines += ["freq_err_pct = 0.15", "cover_margin_mhz = 19.1", "pn_model_dbc = -112.0",
              "kvco_model_mhz_v = 206.6"]
    return "\n".join(lines) + "\n"


def main():
    HERE.mkdir(exist_ok=True)
    (HERE / "sweep_good.log").write_text(log())
    (HERE / "sweep_cut.log").write_text(log(cut="pn_dbc"))
    (HERE / "sweep_short.log").write_text(log(bands=3))
    (HERE / "sweep_garbled.log").write_text(log(garble="amp_vpp"))
    (HERE / "sweep_noref.log").write_text(log(noref=True))
    (HERE / "model_good.log").write_text(model_log())
    (HERE / "model_nocard.log").write_text(model_log(skip="Q"))


if __name__ == "__main__":
    main()
