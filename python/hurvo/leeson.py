# ----------------------------------------------------------------------------
# leeson.py: Leeson's phase-noise estimate and its FM term
# ----------------------------------------------------------------------------
"""Phase-noise estimate: Leeson's formula from the tank and the active noise, plus the FM term.

    L(df)   = 10 log10[ (2 F k T / Psig) (f0 / (2 Q df))^2 ]       Psig = A^2 / (2 Rp)
    F       = 1 + S_i,active / (4 k T / Rp)
    L_FM    = 10 log10[ S_f(df) / (2 df^2) ]
    L_total = 10 log10[ 10^(L / 10) + 10^(L_FM / 10) ]

A is the differential peak amplitude (V), Rp (Ohm) and Q the tank's parallel loss and quality
factor at f0 (python/hurvo/tank.py tank_at_f0), S_i,active (A^2/Hz) the active noise current
density at the tank, f0 and df (Hz) the carrier and the offset, T (K). The tail's noise at 2 f0
enters S_i,active through tail_2f0_at_tank. S_f (Hz^2/Hz) is the density of the frequency noise: the
.noise density of the Kvco-weighted sum of the varactor control voltages,
sum_h K_h (V(gate_h) - V(ctrl_h)) with K_h in Hz/V, taken as one output, so that a noise common to
several slices adds as amplitudes. Results in dBc/Hz. Every figure is an estimate.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.constants import Boltzmann as K_B

T_27C = 300.15

# Tail noise at 2 f0 into the tank. The switching pair multiplies the tail current by a square wave
# of +/-1 at f0, whose fundamental is 4/pi: a tail component i cos((2 w0 + dw) t) lands at w0 + dw
# with an amplitude of 2/pi of itself, a noise current into the tank like the tank's own 4kT/Rp.
# Leeson's 2kT already keeps only the phase half of any such current, so no further 1/2 is taken.
K_TAIL_2F0 = (2.0 / math.pi) ** 2


def _positive(**kw):
    for name, x in kw.items():
        if not (isinstance(x, (int, float, np.floating, np.integer)) and math.isfinite(x) and x > 0):
            raise ValueError(f"{name} must be a positive finite number, not {x!r}")


def noise_factor(s_i_active, rp, temp_k=T_27C):
    """Noise factor F (ratio) = 1 + S_i,active / (4 k T / Rp): S_i in A^2/Hz, Rp in Ohm, T in K."""
    _positive(rp=rp, temp_k=temp_k)
    if not (math.isfinite(s_i_active) and s_i_active >= 0):
        raise ValueError(f"s_i_active must be a finite density >= 0, not {s_i_active!r}")
    return 1.0 + s_i_active / (4.0 * K_B * temp_k / rp)


def tail_2f0_at_tank(s_tail_2f0):
    """Noise current density (A^2/Hz) into the tank at f0 from the tail's noise current density
    S_tail (A^2/Hz) at 2 f0 that enters the pair: (2/pi)^2 S_tail."""
    if not (isinstance(s_tail_2f0, (int, float, np.floating, np.integer)) and math.isfinite(s_tail_2f0)
            and s_tail_2f0 >= 0):
        raise ValueError(f"tail noise at 2 f0 must be a finite density >= 0, not {s_tail_2f0!r}")
    return K_TAIL_2F0 * s_tail_2f0


def leeson_dbc(f0, df, q, rp, amp, f_noise, temp_k=T_27C):
    """Leeson's phase noise in dBc/Hz at offset df (Hz) from f0 (Hz).

    q: tank quality factor; rp: tank parallel loss in Ohm; amp: differential peak amplitude in V;
    f_noise: noise factor F (>= 1); temp_k in K. Psig = amp^2 / (2 rp) in W.
    """
    _positive(f0=f0, df=df, q=q, rp=rp, amp=amp, temp_k=temp_k)
    if not (math.isfinite(f_noise) and f_noise >= 1.0):
        raise ValueError(f"noise factor must be >= 1, not {f_noise!r}")
    psig = amp * amp / (2.0 * rp)
    return 10.0 * math.log10((2.0 * f_noise * K_B * temp_k / psig) * (f0 / (2.0 * q * df)) ** 2)


def fm_dbc(s_f, df):
    """FM term in dBc/Hz: 10 log10[S_f / (2 df^2)], S_f in Hz^2/Hz at offset df (Hz).

    S_f = 0 (no tuning noise) gives -inf.
    """
    _positive(df=df)
    if not (math.isfinite(s_f) and s_f >= 0):
        raise ValueError(f"s_f must be a finite density >= 0, not {s_f!r}")
    if s_f == 0:
        return -math.inf
    return 10.0 * math.log10(s_f / (2.0 * df * df))


def fm_density_csd(k_h, csd):
    """S_f in Hz^2/Hz from slice weights k_h (Hz/V) and the cross-spectral density matrix (V^2/Hz).

    csd[i][j] is the cross-spectral density of slice i's and slice j's control voltages
    V(gate) - V(ctrl); S_f = k^T C k (the density of the one output sum_h k_h v_h).
    """
    k = np.asarray(k_h, dtype=float).ravel()
    c = np.asarray(csd, dtype=complex)
    if c.shape != (k.size, k.size):
        raise ValueError(f"csd must be {k.size} x {k.size}, not {c.shape}")
    if not (np.all(np.isfinite(k)) and np.all(np.isfinite(c))):
        raise ValueError("NaN or infinite weight or density")
    if not np.allclose(c, c.conj().T, rtol=1e-9, atol=0):
        raise ValueError("csd must be Hermitian")
    s = float(np.real(k @ c @ k))
    if s < 0:
        raise ValueError("csd is not positive semidefinite for these weights")
    return s


def csd_from_parts(n_slices, independent=None, common=None):
    """Cross-spectral density matrix (V^2/Hz) of n slices' control voltages from their parts.

    independent: n densities (V^2/Hz), one per slice, uncorrelated between slices (e.g. each slice's
    own bias resistor). common: a list of (density V^2/Hz, gains) pairs, one per source that reaches
    several slices (e.g. the VTUNE source), gains being that source's voltage transfer to each slice
    (n numbers; 1 where it arrives whole).
    """
    c = np.zeros((n_slices, n_slices))
    if independent is not None:
        d = np.asarray(independent, dtype=float).ravel()
        if d.size != n_slices or np.any(d < 0) or not np.all(np.isfinite(d)):
            raise ValueError("independent needs n non-negative densities")
        c += np.diag(d)
    for s, g in (common or []):
        g = np.asarray(g, dtype=float).ravel()
        if g.size != n_slices or not (math.isfinite(s) and s >= 0) or not np.all(np.isfinite(g)):
            raise ValueError("each common part needs a density >= 0 and n gains")
        c += s * np.outer(g, g)
    return c


def fm_density_parts(k_h, independent=None, common=None):
    """S_f in Hz^2/Hz from slice weights k_h (Hz/V) and independent and common parts (see csd_from_parts).

    S_f = sum_h k_h^2 S_h + sum_c S_c (sum_h k_h g_ch)^2: a common source adds as an amplitude.
    """
    k = np.asarray(k_h, dtype=float).ravel()
    return fm_density_csd(k, csd_from_parts(k.size, independent, common))


@dataclass(frozen=True)
class PhaseNoise:
    """One phase-noise estimate at one offset (dBc/Hz, and the noise factor F as a ratio)."""

    total_dbc: float
    leeson_dbc: float
    fm_dbc: float
    noise_factor: float


def phase_noise(f0, df, q, rp, amp, s_i_active, s_f, temp_k=T_27C):
    """Phase-noise estimate at offset df (Hz): Leeson part, FM part and their power sum.

    f0, df in Hz; q ratio; rp in Ohm; amp the differential peak amplitude in V; s_i_active the
    active noise current density at the tank in A^2/Hz; s_f the frequency-noise density in Hz^2/Hz
    (from the Kvco-weighted sum of the control voltages); temp_k in K.
    """
    f = noise_factor(s_i_active, rp, temp_k)
    l_tank = leeson_dbc(f0, df, q, rp, amp, f, temp_k)
    l_fm = fm_dbc(s_f, df)
    total = 10.0 * math.log10(10.0 ** (l_tank / 10.0) + (0.0 if l_fm == -math.inf else 10.0 ** (l_fm / 10.0)))
    return PhaseNoise(total_dbc=total, leeson_dbc=l_tank, fm_dbc=l_fm, noise_factor=f)
