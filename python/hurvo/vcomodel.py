# ----------------------------------------------------------------------------
# vcomodel.py: the Verilog-A model's laws and their fit to transistors
# ----------------------------------------------------------------------------
"""The model is model/hurvo.va (module hurvo_vco); the points are transistor runs.

Tank capacitance of band code b (bits b1 b0; a bit at 1 removes its capacitor) at tuning voltage v:

    C(b, v) = C0 + CB0 (1 - b0) + CB1 (1 - b1) + CV/2 (1 - tanh((v - VC) / VW))
    f0      = 1 / (2 pi sqrt(L C))                       (the tank's resonance)
    Kvco    = -(f0 / 2C) dC/dv,  dC/dv = -CV / (2 VW cosh^2((v - VC) / VW))

L is the coil's (fixed, models/coil.spice): frequency alone fixes only the product L C, so the fit
returns capacitances for that L. fit_tank solves the six capacitance parameters from transistor
frequencies by least squares in relative frequency error; six points or more, spread over the four
bands and both ends of the tuning range, are needed.
"""

from __future__ import annotations

import math

import numpy as np
from scipy.optimize import least_squares

from .tank import COIL_L_H

L_COIL = COIL_L_H
TANK_KEYS = ("C0", "CB0", "CB1", "CV", "VC", "VW")


class FitError(ValueError):
    """The points cannot give the model's parameters (too few, bad values, no convergence)."""


def band_bits(band):
    """(b1, b0) of a band code 0..3."""
    if band not in (0, 1, 2, 3):
        raise ValueError(f"band code {band!r} is not 0..3")
    return (band >> 1) & 1, band & 1


def tank_c(p, band, vt):
    """Tank capacitance (F) of band code `band` at VTUNE `vt` (V); p holds TANK_KEYS."""
    b1, b0 = band_bits(band)
    return (p["C0"] + p["CB0"] * (1 - b0) + p["CB1"] * (1 - b1)
            + 0.5 * p["CV"] * (1.0 - np.tanh((np.asarray(vt, float) - p["VC"]) / p["VW"])))


def frequency(p, band, vt, l_h=L_COIL):
    """Resonance f0 = 1 / (2 pi sqrt(L C)) in Hz."""
    return 1.0 / (2.0 * math.pi * np.sqrt(l_h * tank_c(p, band, vt)))


def kvco(p, band, vt, l_h=L_COIL):
    """df0/dVTUNE in Hz/V from the C-V law."""
    x = (np.asarray(vt, float) - p["VC"]) / p["VW"]
    dcdv = -0.5 * p["CV"] / (p["VW"] * np.cosh(x) ** 2)
    return -frequency(p, band, vt, l_h) / (2.0 * tank_c(p, band, vt)) * dcdv


def band_ranges(p, vt_lo=0.2, vt_hi=0.9, n=71, l_h=L_COIL):
    """(f_min, f_max) in Hz of each band over the tuning range."""
    v = np.linspace(vt_lo, vt_hi, n)
    out = []
    for b in (0, 1, 2, 3):
        f = frequency(p, b, v, l_h)
        out.append((float(np.min(f)), float(np.max(f))))
    return out


def fit_tank(points, l_h=L_COIL):
    """Fit TANK_KEYS to [(band, vtune, f0_hz), ...]; returns (params, worst |relative error| in %)."""
    pts = list(points)
    if len(pts) < len(TANK_KEYS):
        raise FitError(f"{len(pts)} points for {len(TANK_KEYS)} parameters")
    band = np.array([int(q[0]) for q in pts])
    vt = np.array([float(q[1]) for q in pts])
    f = np.array([float(q[2]) for q in pts])
    if not (np.all(np.isfinite(vt)) and np.all(np.isfinite(f))) or np.any(f <= 0):
        raise FitError("NaN, infinite or non-positive frequency or VTUNE among the points")
    if len(set(band.tolist())) < 4:
        raise FitError("the points do not reach all four bands")
    # starting point: the band plan's capacitance, split as the plan splits it
    c_mid = 1.0 / (l_h * (2 * math.pi * float(np.median(f))) ** 2)
    span = float(np.ptp(vt)) or 0.7
    # (the capacitances in units of c_mid)
    x0 = np.array([0.8, 0.07, 0.14, 0.15, float(np.mean(vt)), 0.5 * span])
    scale = np.array([c_mid, c_mid, c_mid, c_mid, 1.0, 1.0])

    def resid(x):
        p = dict(zip(TANK_KEYS, x * scale))
        return np.array([frequency(p, b, v, l_h) for b, v in zip(band, vt)]) / f - 1.0

    lo = np.array([0.05, 0.0, 0.0, 0.0, -1.0, 0.02])
    hi = np.array([5.0, 1.0, 1.0, 2.0, 2.0, 2.0])
    r = least_squares(resid, x0, bounds=(lo, hi), xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=20000)
    if not r.success:
        raise FitError(f"the fit did not converge: {r.message}")
    p = dict(zip(TANK_KEYS, (r.x * scale).tolist()))
    return p, float(np.max(np.abs(r.fun)) * 100.0)


def fit_line(x, y):
    """(value at x = 0, slope) of the least-squares line through (x, y)."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.size < 2 or x.size != y.size or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("need two or more finite (x, y) pairs for a line")
    slope, icpt = np.polyfit(x, y, 1)
    return float(icpt), float(slope)


def model_card(name, params):
    """An ngspice .model line for hurvo_vco with the given parameters."""
    body = " ".join(f"{k}={v:.9g}" for k, v in params.items())
    return f".model {name} hurvo_vco {body}"
