#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py: the Verilog-A model fitted and run against transistors
# ----------------------------------------------------------------------------
"""Model bench of Hurvo at one corner: transistor points, the fit of the Verilog-A model, and the
model run against the transistors at held-out points.

Run by the sign-off once for each corner (command bench). Eight transistor points, on the whole
macro with its bench loads (the extracted core, from $SIGNOFF_HEADER and $SIGNOFF_NETLIST):
  - six fit points: a transient of 28 ns from the settled operating point, started by a 1 ns kick
    across the tank (KLU, trapezoidal rule): frequency and differential amplitude over 20 to 28 ns (the
    sweep's first window), tank common mode;
  - two comparison points, never fitted: the same transient; one of them (the Leeson point,
    band 1 at VTUNE 0.55 V, mid-swing of a middle band) is the sweep's full point
    (benches/sweep.py run_point: transient with the pushing step, .noise at the mid-swing operating
    point, the slices' .ac and the tank's .ac with the gain cell off), which gives Q, Rp, F,
    pushing and the noise densities at 1 MHz.
The fit (python/hurvo/vcomodel.py) gives the tank law's C0, CB0, CB1, CV, VC, VW for the coil's L,
the amplitude's A0, A1 and VCM; the Leeson point gives Q, RP, F, KPUSH, ITN and SVT. The model
(model/hurvo.va, built by `make model` if absent) then runs in ngspice (OSDI) at all eight points:
its frequency from the zero crossings of its own transient, its phase-noise estimate from its
operating-point outputs, and its band coverage from a .dc sweep of VTUNE in each band.

Prints freq_err_pct (worst |model - transistor| / transistor over the comparison points, %) and
cover_margin_mhz (the model's band coverage of 2.400 to 2.497 GHz: how far every frequency lies
inside some band, negative for a gap), with the fitted parameters and the model's estimate.
Nothing is cached between runs.
"""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro  # noqa: E402
import sweep  # noqa: E402

sys.path.insert(0, str(macro.ROOT / "python"))

from hurvo import amplitude_vpp, figure_line, read_wrdata, zero_cross_frequency  # noqa: E402
from hurvo.tank import cover_margin_hz  # noqa: E402
from hurvo.vcomodel import (L_COIL, band_ranges, fit_line, fit_tank, frequency,  # noqa: E402
                            kvco, model_card)

# (band, VTUNE): the fitted points reach all four bands and five distinct tuning voltages, so that
# the C-V law's shape (CV, VC, VW) and the band bank (C0, CB0, CB1) are told apart (band 0 and band 3
# at the same pair of tuning voltages would give CB0 + CB1 twice and C0 not at all)
FIT_POINTS = ((0, 0.20), (0, 0.55), (0, 0.90), (1, 0.35), (2, 0.75), (3, 0.90))
# held out, never fitted: the Leeson point (mid-swing of a middle band) and the low end of the top
# band, where the band bank and the C-V law meet at the upper edge of 2.400 to 2.497 GHz
LEESON_POINT = (1, 0.55)
COMPARE_POINTS = (LEESON_POINT, (3, 0.20))
T_RUN = sweep.W1[1]         # a point's transient ends with the sweep's first window
W = sweep.W1                # frequency and amplitude window (the sweep's: settled from 10 ns)
T_MODEL = 60e-9             # the model's transient, and its frequency window
W_MODEL = (10e-9, 60e-9)
COVER = (2.400e9, 2.497e9)
OSDI = macro.ROOT / "build" / "model" / "hurvo.osdi"

DECK = """* hurvo model bench transistor point: band {band}, VTUNE {vt} V
{includes}.param vt={vt} b1={b1} b0={b0}
{pins}{macro}* start: a 1 ns kick across the tank from the settled operating point
ikick LOP LON pulse(0 0.6m 0.2n 0.1n 0.1n 1n 1)
.control
set num_threads=1
save v(lop) v(lon)
* KLU and the trapezoidal rule, as the sweep's transient (this deck runs no .noise)
option klu
option method=trap
tran 5p {trun} 0 5p
let vd = v(lop) - v(lon)
let vcm = (v(lop) + v(lon)) / 2
linearize vd vcm
wrdata {out}.tran vd vcm
meas tran vcm_avg avg vcm from={wa} to={wb}
echo "vcm_mean = $&vcm_avg"
.endc
.end
"""

MODEL_DECK = """* hurvo model (model/hurvo.va) at the transistor points, and its bands over the tuning range
.temp {temp}
{card}
vdd vdd 0 {vdd}
{instances}
* band coverage: one instance a band on a common VTUNE, swept
vtc vtc 0 0.55
{cover}
.control
pre_osdi {osdi}
set num_threads=1
op
{opvars}
save @nc0[f0] @nc1[f0] @nc2[f0] @nc3[f0]
dc vtc 0.2 0.9 0.005
wrdata {out}.dc @nc0[f0] @nc1[f0] @nc2[f0] @nc3[f0]
save {saves}
tran 5p {trun} 0 5p
{diffs}
linearize {vecs}
wrdata {out}.tran {vecs}
.endc
.end
"""

OPVARS = ("f0", "kvco", "a", "pn", "pn_leeson", "pn_fm")


def point_name(band, vt):
    return f"b{band}_v{int(round(vt * 1000)):03d}"


def run_tran_point(band, vt, workdir, env):
    """f0 (Hz), differential amplitude (Vpp) and common mode (V) of a transient point."""
    b1, b0 = macro.band_bits(band)
    name = "m_" + point_name(band, vt)
    out = workdir / name
    deck = DECK.format(band=band, vt=vt, b1=b1, b0=b0, includes=macro.includes(env), pins=macro.PINS,
                       macro=macro.MACRO,
                       trun=f"{T_RUN:.4g}", out=out, wa=f"{W[0]:.4g}", wb=f"{W[1]:.4g}")
    vals = macro.run_deck(workdir, name, deck, ["vcm_mean"])
    return transient_figures(f"{out}.tran", vals["vcm_mean"])


def transient_figures(path, vcm):
    t, y = read_wrdata(path)
    return dict(f0=zero_cross_frequency(t, y[0], t_start=W[0], t_stop=W[1]),
                amp=amplitude_vpp(t, y[0], t_start=W[0], t_stop=W[1]), vcm=vcm)


def run_leeson_point(workdir, env):
    """The sweep's full point at LEESON_POINT: its figures (frequency, amplitude, Rp, Q, pushing,
    noise runs) as benches/sweep.py gives them."""
    band, vt = LEESON_POINT
    return sweep.point_figures(*sweep.run_point(band, vt, workdir, env))


def leeson_params(r, k_model, temp_k):
    """Q, RP, F, KPUSH, ITN, SVT of the model from the Leeson point's runs, by the sweep's estimate
    (benches/sweep.py estimate; k_model: the fitted law's Kvco there). Returns (params, PhaseNoise)."""
    pn, _, _, parts, _ = sweep.estimate(r, k_model, temp_k)
    s_push = sum(v for n, v in parts.items() if n.startswith("pushing"))
    s_tune = sum(v for n, v in parts.items() if not n.startswith("pushing"))
    params = dict(Q=r["q"], RP=r["rp"], F=pn.noise_factor, KPUSH=r["k_push"],
                  ITN=math.sqrt(s_push) / max(abs(r["k_push"]), 1.0),
                  SVT=math.sqrt(s_tune) / abs(k_model), OFFSET=sweep.OFFSET_HZ)
    return params, pn


def fit_model(tran, leeson_r, temp_k):
    """All model parameters from the transistor points: (params, fit residual %, PhaseNoise)."""
    tank, resid = fit_tank([(b, v, tran[(b, v)]["f0"]) for b, v in FIT_POINTS])
    # amplitude: a line in VTUNE about VC over every transistor point (differential peak, V)
    pts = list(tran)
    a0, a1 = fit_line([v - tank["VC"] for _, v in pts], [tran[p]["amp"] / 2 for p in pts])
    vcm = float(np.mean([tran[p]["vcm"] for p in pts]))
    band, vt = LEESON_POINT
    k_model = float(kvco(tank, band, vt))
    lp, pn = leeson_params(leeson_r, k_model, temp_k)
    params = dict(L=L_COIL, **tank, A0=a0, A1=a1, VCM=vcm, **lp)
    return params, resid, pn


def ensure_osdi():
    """Build the model with `make model` (a no-op when it is up to date); fail if it cannot."""
    proc = subprocess.run(["make", "-s", "model"], cwd=macro.ROOT, capture_output=True, text=True)
    if proc.returncode != 0 or not OSDI.is_file():
        raise RuntimeError(f"make model failed:\n{proc.stdout}{proc.stderr}")


def run_model(params, points, workdir, temp_c, vdd):
    """The model in ngspice at `points`: {point: {f0 (transient), opvars}}, and band ranges (Hz)."""
    inst, opv, saves, vecs = [], [], [], []
    for i, (b, v) in enumerate(points):
        b1, b0 = macro.band_bits(b)
        inst.append(f"vt{i} vt{i} 0 {v}\nvb1{i} b1{i} 0 {b1 * vdd}\nvb0{i} b0{i} 0 {b0 * vdd}\n"
                    f"n{i} vt{i} b1{i} b0{i} lop{i} lon{i} div{i} vdd 0 hurvo_vco_m")
        for k in OPVARS:
            opv.append(f"let x = @n{i}[{k}]\necho \"m{i}_{k} = $&x\"")
        saves += [f"v(lop{i})", f"v(lon{i})"]
        vecs.append(f"d{i}")
    cover = "\n".join(f"nc{b} vtc {'vdd' if b >> 1 else '0'} {'vdd' if b & 1 else '0'} "
                      f"clop{b} clon{b} cdiv{b} vdd 0 hurvo_vco_m" for b in range(4))
    out = workdir / "model_run"
    deck = MODEL_DECK.format(temp=temp_c, card=model_card("hurvo_vco_m", params), vdd=vdd,
                             instances="\n".join(inst), cover=cover, osdi=OSDI, opvars="\n".join(opv),
                             saves=" ".join(saves), vecs=" ".join(vecs),
                             diffs="\n".join(f"let d{i} = v(lop{i}) - v(lon{i})" for i in range(len(points))), trun=f"{T_MODEL:.4g}", out=out)
    keys = [f"m{i}_{k}" for i in range(len(points)) for k in OPVARS]
    vals = macro.run_deck(workdir, "model_run", deck, keys)
    t, y = read_wrdata(f"{out}.tran")
    res = {}
    for i, p in enumerate(points):
        res[p] = {k: vals[f"m{i}_{k}"] for k in OPVARS}
        res[p]["f_tran"] = zero_cross_frequency(t, y[i], t_start=W_MODEL[0], t_stop=W_MODEL[1])
    vdc, fdc = read_wrdata(f"{out}.dc")
    ranges = [(float(np.min(fdc[b])), float(np.max(fdc[b]))) for b in range(4)]
    return res, ranges


def freq_err_pct(model, tran, points):
    """Worst |model - transistor| / transistor over `points`, in %."""
    return max(abs(model[p]["f_tran"] / tran[p]["f0"] - 1.0) * 100.0 for p in points)


def main():
    env, workdir = macro.environment()
    temp_c = float(env["SIGNOFF_TEMP"])
    vdd = float(env.get("SIGNOFF_VDD", "1.2"))
    ensure_osdi()
    # the Leeson point (the longest run) first, then the transient points, side by side
    jobs = [LEESON_POINT] + [p for p in FIT_POINTS + COMPARE_POINTS if p != LEESON_POINT]
    res = macro.run_all(jobs, lambda b, v: run_leeson_point(workdir, env) if (b, v) == LEESON_POINT
                        else run_tran_point(b, v, workdir, env))
    leeson_r = res.pop(LEESON_POINT)
    tran = {LEESON_POINT: dict(f0=leeson_r["f0"], amp=leeson_r["amp"], vcm=None), **res}
    # the Leeson point's deck keeps no common mode: the others' mean stands for it
    tran[LEESON_POINT]["vcm"] = float(np.mean([r["vcm"] for p, r in tran.items() if p != LEESON_POINT]))
    params, resid, pn_py = fit_model(tran, leeson_r, temp_c + 273.15)
    points = list(FIT_POINTS + COMPARE_POINTS)
    model, ranges = run_model(params, points, workdir, temp_c, vdd)
    print(report(tran, model, ranges, params, resid, pn_py))


def report(tran, model, ranges, params, resid, pn_py):
    lines = ["* model bench: transistor points on the extracted core (the netlists the sign-off gives),",
             "* the Verilog-A model (model/hurvo.va, OSDI) with the parameters fitted here;",
             "* phase noise is the model's ESTIMATE (Leeson plus FM terms), not a simulation",
             "* fit points (band, VTUNE V): " + ", ".join(f"({b}, {v:.2f})" for b, v in FIT_POINTS),
             "* comparison points, not fitted: " + ", ".join(f"({b}, {v:.2f})" for b, v in COMPARE_POINTS),
             f"* Leeson point: band {LEESON_POINT[0]}, VTUNE {LEESON_POINT[1]:.2f} V (mid-swing operating point)",
             f"* tank law fit: worst residual {resid:.3f} % at the fit points",
             "* fitted parameters (model card):"]
    for k, v in params.items():
        lines.append(f"*   {k} = {v:.6g}")
    for p in FIT_POINTS + COMPARE_POINTS:
        role = "compare" if p in COMPARE_POINTS else "fit"
        m = model[p]
        lines.append(f"* {role:7s} band {p[0]} VTUNE {p[1]:.2f} V: transistors {tran[p]['f0'] / 1e6:.2f} MHz "
                     f"{tran[p]['amp']:.3f} Vpp; model {m['f_tran'] / 1e6:.2f} MHz (op {m['f0'] / 1e6:.2f}), "
                     f"{2 * m['a']:.3f} Vpp, Kvco {m['kvco'] / 1e6:.0f} MHz/V, error "
                     f"{(m['f_tran'] / tran[p]['f0'] - 1) * 100:+.3f} %")
    for b, (lo, hi) in enumerate(ranges):
        lines.append(f"* model band {b}: {lo / 1e6:.1f} to {hi / 1e6:.1f} MHz over VTUNE 0.2 to 0.9 V")
    ml = model[LEESON_POINT]
    lines.append(f"* model's phase-noise estimate at 1 MHz, Leeson point: {ml['pn']:.2f} dBc/Hz "
                 f"(Leeson {ml['pn_leeson']:.2f}, FM {ml['pn_fm']:.2f}); the sweep's code on the same runs: "
                 f"{pn_py.total_dbc:.2f} dBc/Hz")
    lines.append(figure_line("freq_err_pct", freq_err_pct(model, tran, COMPARE_POINTS)))
    lines.append(figure_line("fit_resid_pct", resid))
    lines.append(figure_line("cover_margin_mhz", cover_margin_hz(ranges, *COVER) / 1e6))
    lines.append(figure_line("pn_model_dbc", ml["pn"]))
    lines.append(figure_line("kvco_model_mhz_v", ml["kvco"] / 1e6))
    return "\n".join(lines)


if __name__ == "__main__":
    main()
