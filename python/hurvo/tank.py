# ----------------------------------------------------------------------------
# tank.py: tank loss, start-up growth and band coverage
# ----------------------------------------------------------------------------
"""The tank from its .ac and the band plan from a tuning sweep.

tank_at_f0: the differential impedance Z(f) = Re + j Im of the tank with the gain cell off (a 1 A
AC current across LOP-LON, so V in V is Z in Ohm), sampled over a span that holds the oscillation's
f0, gives the tank's loss where it oscillates, not where the gain-off tank resonates (the gain
cell's capacitance differs when it is off, so that resonance lies elsewhere):

    Y(f0) = 1 / Z(f0)            (Re and Im interpolated between samples)
    Rp    = 1 / Re Y(f0)
    Q     = Rp / (w0 Lp),  w0 = 2 pi f0

with Lp the coil's parallel inductance at f0 (coil_parallel_inductance): the series L and R of
models/coil.spice as a parallel L and R, Lp = L (1 + (R / (w L))^2). The coil's 30 fF across its
ends is tank capacitance, which resonates with Lp at f0, so it does not enter Lp.

tank_rp_q: the differential impedance magnitude |Z|(f) of the tank with the gain cell off (a 1 A
AC current across LOP-LON, so |V| in V is |Z| in Ohm) gives the parallel loss Rp = |Z| at its peak
(parabolic refinement in log |Z| over the three points about the peak) and Q = f_peak / B3dB,
with the -3 dB edges interpolated between samples: the gain-off tank's own resonance, which the
sweep prints beside the figures at f0.

cover_margin_hz: band b reaches [f_lo(b), f_hi(b)] over the tuning range. For each frequency x of
the target interval, d(x) is the largest over bands of min(x - f_lo, f_hi - x): how far x lies
inside the best band (negative when no band reaches it). The margin is the smallest d(x) over the
interval, sampled at step_hz: positive means every frequency is reached, by that much clearance
from a band's edge; negative is the worst shortfall.

start_growth: the admittance Y(f) = G + jB across LOP-LON of the tank with the active core at its
settled operating point (a 1 A AC current across the tank, Y = 1 / V). The oscillation starts at
f0 where B rises through zero; near there Y(s) ~ G + (dB/domega)(s - j omega0) / j, whose zero is the
pole pair of the loop: s = -G / (dB/domega) + j omega0. Its real part, sigma = -G / (dB/domega), is
the small-signal growth rate of the oscillation's envelope (1/s): positive where the negative
conductance exceeds the loss, and for a parallel RLC with G < 0 it is -G / 2C.
"""

from __future__ import annotations

import math
from typing import NamedTuple

import numpy as np


# The tank coil of models/coil.spice (the kit has no inductor model): the one place in python that
# holds its values; tests/test_tank.py reads models/coil.spice and fails where they disagree.
COIL_L_H = 2.5e-9       # series inductance
COIL_R_OHM = 3.83       # series loss
COIL_C_F = 30e-15       # winding capacitance across the ends (tank capacitance, not part of Lp)


class TankError(ValueError):
    """The .ac data cannot give a resonance (no peak inside the span, or bad values)."""


def coil_parallel_inductance(f_hz, l_h=COIL_L_H, r_ohm=COIL_R_OHM):
    """Parallel inductance (H) at f (Hz) of an inductance l_h in series with r_ohm:
    1 / (R + j w L) = 1 / Rs' + 1 / (j w Lp) with Lp = L (1 + (R / (w L))^2)."""
    for name, x in (("f_hz", f_hz), ("l_h", l_h)):
        if not (math.isfinite(x) and x > 0):
            raise ValueError(f"{name} must be a positive finite number, not {x!r}")
    if not (math.isfinite(r_ohm) and r_ohm >= 0):
        raise ValueError(f"r_ohm must be a finite resistance >= 0, not {r_ohm!r}")
    wl = 2.0 * math.pi * f_hz * l_h
    return l_h * (1.0 + (r_ohm / wl) ** 2)


def _complex_samples(freq_hz, re, im, what):
    """(f, re, im) as float arrays from .ac samples: matching lengths of 3 or more, finite, and
    frequencies that increase; else TankError."""
    f = np.asarray(freq_hz, dtype=float).ravel()
    a = np.asarray(re, dtype=float).ravel()
    b = np.asarray(im, dtype=float).ravel()
    if not (f.size == a.size == b.size) or f.size < 3:
        raise TankError(f"need matching frequency and {what} arrays of 3 or more points "
                        f"({f.size}, {a.size}, {b.size})")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise TankError("NaN or infinite value in the .ac data")
    if np.any(np.diff(f) <= 0):
        raise TankError("frequencies do not increase")
    return f, a, b


def tank_at_f0(freq_hz, z_re_ohm, z_im_ohm, f0_hz, l_h):
    """(Rp in Ohm, Q) of the tank at f0_hz from its complex Z = z_re + j z_im (Ohm) sampled at
    increasing frequencies (Hz), with l_h (H) the tank's parallel inductance at f0. Y = 1/Z is
    interpolated at f0 by the parabola through the three samples nearest to it (exact at a sample).
    Raises TankError for bad arrays, f0 outside the span, or a loss that is not positive (Re Y <= 0:
    a tank that gains, or Z taken with its sign swapped)."""
    f, zr, zi = _complex_samples(freq_hz, z_re_ohm, z_im_ohm, "Re Z and Im Z")
    if not (math.isfinite(f0_hz) and f[0] <= f0_hz <= f[-1]):
        raise TankError(f"f0 {f0_hz!r} Hz lies outside the .ac span ({f[0]:.6g} to {f[-1]:.6g} Hz)")
    if not (math.isfinite(l_h) and l_h > 0):
        raise TankError(f"the parallel inductance must be positive, not {l_h!r}")
    z = zr + 1j * zi
    if np.any(z == 0):
        raise TankError("Z is zero at a sample")
    y = 1.0 / z
    # the sample nearest to f0 and its two neighbours (Lagrange weights of the parabola)
    i = int(np.clip(np.argmin(np.abs(f - f0_hz)), 1, f.size - 2))
    x = f[i - 1:i + 2]
    w = [np.prod([(f0_hz - x[k]) / (x[j] - x[k]) for k in range(3) if k != j]) for j in range(3)]
    y0 = complex(sum(wj * yj for wj, yj in zip(w, y[i - 1:i + 2])))
    if not y0.real > 0:
        raise TankError(f"Re Y at f0 is {y0.real:.4g} S: no positive loss (a tank that gains, or Z's "
                        f"sign swapped)")
    rp = 1.0 / y0.real
    return float(rp), float(rp / (2.0 * math.pi * f0_hz * l_h))


def peak_frequency(freq_hz, zmag_ohm):
    """Frequency in Hz of the peak of |Z| (parabolic refinement in log |Z| over the three points about
    the largest sample); raises TankError when the peak lies at the edge of the span."""
    f, z, i = _peak(freq_hz, zmag_ohm, 3)
    y0, y1, y2 = np.log(z[i - 1:i + 2])
    den = y0 - 2 * y1 + y2
    u = 0.5 * (y0 - y2) / den if den < 0 else 0.0
    return float(f[i] + u * (f[i + 1] - f[i - 1]) / 2)


def _peak(freq_hz, zmag_ohm, n_min):
    f = np.asarray(freq_hz, dtype=float).ravel()
    z = np.asarray(zmag_ohm, dtype=float).ravel()
    if f.size != z.size or f.size < n_min:
        raise TankError(f"need matching frequency and |Z| arrays of {n_min} or more points ({f.size}, {z.size})")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z))) or np.any(z <= 0):
        raise TankError("NaN, infinite or non-positive value in the .ac data")
    if np.any(np.diff(f) <= 0):
        raise TankError("frequencies do not increase")
    i = int(np.argmax(z))
    if i == 0 or i == f.size - 1:
        raise TankError(f"|Z| peaks at the edge of the span ({f[i] / 1e9:.4g} GHz): no resonance inside")
    return f, z, i


def tank_rp_q(freq_hz, zmag_ohm):
    """(f_peak in Hz, Rp in Ohm, Q) from |Z| in Ohm sampled at increasing frequencies in Hz."""
    f, z, i = _peak(freq_hz, zmag_ohm, 5)
    # parabola through the three points about the peak, in log |Z|
    y0, y1, y2 = np.log(z[i - 1:i + 2])
    den = y0 - 2 * y1 + y2
    u = 0.5 * (y0 - y2) / den if den < 0 else 0.0
    fpk = f[i] + u * (f[i + 1] - f[i - 1]) / 2
    rp = float(math.exp(y1 - 0.25 * (y0 - y2) * u))
    lvl = rp / math.sqrt(2.0)
    lo = np.nonzero(z[:i] < lvl)[0]
    hi = np.nonzero(z[i:] < lvl)[0]
    if lo.size == 0 or hi.size == 0:
        raise TankError("the -3 dB edges lie outside the span: widen the .ac")
    a = lo[-1]
    fl = f[a] + (lvl - z[a]) * (f[a + 1] - f[a]) / (z[a + 1] - z[a])
    b = i + hi[0]
    fh = f[b - 1] + (lvl - z[b - 1]) * (f[b] - f[b - 1]) / (z[b] - z[b - 1])
    return float(fpk), rp, float(fpk / (fh - fl))


def cover_margin_hz(band_ranges, f_min_hz, f_max_hz, step_hz=1e5):
    """Smallest clearance (Hz) with which some band reaches every frequency of [f_min, f_max].

    band_ranges: (f_lo, f_hi) in Hz for each band, over its tuning range; the order of the pair
    does not matter (a reversed tuning slope gives the same range).
    """
    if not f_max_hz > f_min_hz or not step_hz > 0:
        raise ValueError("need f_max > f_min and a positive step")
    r = np.asarray(band_ranges, dtype=float)
    if r.ndim != 2 or r.shape[1] != 2 or r.shape[0] == 0 or not np.all(np.isfinite(r)):
        raise ValueError("band_ranges must be a non-empty list of finite (f_lo, f_hi) pairs")
    lo, hi = r.min(axis=1), r.max(axis=1)
    n = int(math.ceil((f_max_hz - f_min_hz) / step_hz)) + 1
    x = np.linspace(f_min_hz, f_max_hz, n)
    d = np.minimum(x[:, None] - lo[None, :], hi[None, :] - x[:, None]).max(axis=1)
    return float(d.min())


class Growth(NamedTuple):
    """The start of the oscillation at one setting, from the .ac of the active tank."""
    f0_hz: float          # where Im(Y) rises through zero
    g_s: float            # Re(Y) there: loss less the negative conductance (S; negative starts)
    dbdw_f: float         # dIm(Y)/domega there (F; 2C for a parallel RLC)
    sigma_per_s: float    # growth rate of the envelope, -g / (dB/domega) (1/s)


def start_growth(freq_hz, y_re_s, y_im_s):
    """Growth of the tank's oscillation from its active admittance Y = y_re + j y_im (S) sampled at
    increasing frequencies (Hz): f0 at the first rising zero of Im(Y) (linear between the two samples
    about it), G = Re(Y) interpolated there, dB/domega the slope of Im(Y) between those samples, and
    sigma = -G / (dB/domega). Raises TankError for bad data or where Im(Y) never rises through zero."""
    f, yr, yi = _complex_samples(freq_hz, y_re_s, y_im_s, "admittance")
    up = np.nonzero((yi[:-1] < 0) & (yi[1:] >= 0))[0]
    if up.size == 0:
        raise TankError(f"Im(Y) does not rise through zero in {f[0] / 1e9:.4g} to {f[-1] / 1e9:.4g} GHz")
    j = int(up[0]) + 1
    u = -yi[j - 1] / (yi[j] - yi[j - 1])
    f0 = f[j - 1] + u * (f[j] - f[j - 1])
    g = yr[j - 1] + u * (yr[j] - yr[j - 1])
    dbdw = (yi[j] - yi[j - 1]) / (2 * math.pi * (f[j] - f[j - 1]))
    return Growth(float(f0), float(g), float(dbdw), float(-g / dbdw))
