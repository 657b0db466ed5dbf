# ----------------------------------------------------------------------------
# test_tank.py: tank loss, growth rate and band coverage
# ----------------------------------------------------------------------------
"""Tank Rp and Q from a known parallel RLC, and the band-coverage margin."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from hurvo import worst_index
from hurvo.tank import (COIL_C_F, COIL_L_H, COIL_R_OHM, TankError, coil_parallel_inductance, cover_margin_hz,
                        peak_frequency, start_growth, tank_at_f0, tank_rp_q)


def rlc_zmag(f, rp, l, c):
    w = 2 * np.pi * f
    y = 1 / rp + 1j * (w * c - 1 / (w * l))
    return np.abs(1 / y)


def test_parallel_rlc_known_answer():
    # Rp = 300 Ohm, L = 2.5 nH, C = 1.69 pF: f0 = 1/(2 pi sqrt(LC)) = 2.4483 GHz, Q = Rp/(w0 L) = 7.80
    rp, l, c = 300.0, 2.5e-9, 1.69e-12
    f0 = 1 / (2 * math.pi * math.sqrt(l * c))
    q = rp / (2 * math.pi * f0 * l)
    f = np.linspace(0.7 * f0, 1.3 * f0, 601)
    fpk, rp_m, q_m = tank_rp_q(f, rlc_zmag(f, rp, l, c))
    assert fpk == pytest.approx(f0, rel=2e-4)
    assert rp_m == pytest.approx(rp, rel=2e-3)
    assert q_m == pytest.approx(q, rel=5e-3)


def test_twice_the_loss_is_seen():
    f = np.linspace(2e9, 3e9, 601)
    _, rp1, q1 = tank_rp_q(f, rlc_zmag(f, 300.0, 2.5e-9, 1.69e-12))
    _, rp2, q2 = tank_rp_q(f, rlc_zmag(f, 150.0, 2.5e-9, 1.69e-12))
    assert rp1 / rp2 == pytest.approx(2.0, rel=5e-3)
    assert q1 / q2 == pytest.approx(2.0, rel=1e-2)


def test_no_peak_inside_span_fails():
    f = np.linspace(2.6e9, 3.0e9, 101)        # resonance at 2.45 GHz lies below the span
    with pytest.raises(TankError):
        tank_rp_q(f, rlc_zmag(f, 300.0, 2.5e-9, 1.69e-12))


@pytest.mark.parametrize("bad", ["nan", "short", "decreasing"])
def test_garbled_ac_fails(bad):
    f = np.linspace(2e9, 3e9, 101)
    z = rlc_zmag(f, 300.0, 2.5e-9, 1.69e-12)
    if bad == "nan":
        z[50] = np.nan
    elif bad == "short":
        f, z = f[:3], z[:3]
    else:
        f = f[::-1]
    with pytest.raises(TankError):
        tank_rp_q(f, z)


def test_cover_margin_known_answer():
    # bands 2.38-2.45 and 2.43-2.52 GHz: worst point is the overlap's middle (2.44 GHz, 10 MHz inside)
    # or the ends (2.400: 20 MHz; 2.497: 23 MHz): margin 10 MHz
    m = cover_margin_hz([(2.38e9, 2.45e9), (2.43e9, 2.52e9)], 2.400e9, 2.497e9)
    assert m == pytest.approx(10e6, abs=0.2e6)


def test_cover_margin_gap_is_negative():
    # a 20 MHz gap between 2.44 and 2.46 GHz: the worst frequency, 2.45 GHz, is 10 MHz from either band
    m = cover_margin_hz([(2.38e9, 2.44e9), (2.46e9, 2.52e9)], 2.400e9, 2.497e9)
    assert m == pytest.approx(-10e6, abs=0.2e6)


def test_cover_margin_short_end_both_orders():
    # top band stops at 2.490 GHz: 7 MHz short; band order and pair order must not matter
    a = cover_margin_hz([(2.38e9, 2.45e9), (2.43e9, 2.49e9)], 2.400e9, 2.497e9)
    b = cover_margin_hz([(2.49e9, 2.43e9), (2.45e9, 2.38e9)], 2.400e9, 2.497e9)
    assert a == pytest.approx(-7e6, abs=0.2e6)
    assert b == pytest.approx(a)


def test_cover_margin_bad_input_fails():
    with pytest.raises(ValueError):
        cover_margin_hz([], 2.4e9, 2.497e9)
    with pytest.raises(ValueError):
        cover_margin_hz([(2.38e9, float("nan"))], 2.4e9, 2.497e9)


def test_peak_frequency_resolves_a_small_shift():
    # C up by 0.1 %: f0 down by 0.05 % (1.22 MHz at 2.448 GHz), found on a 0.035 % grid
    f = np.linspace(0.93 * 2.448e9, 1.07 * 2.448e9, 401)
    pa = peak_frequency(f, rlc_zmag(f, 300.0, 2.5e-9, 1.69e-12))
    pb = peak_frequency(f, rlc_zmag(f, 300.0, 2.5e-9, 1.69169e-12))
    assert (pa - pb) / pa == pytest.approx(0.0005, rel=0.03)
    with pytest.raises(TankError):
        peak_frequency(f[:150], rlc_zmag(f[:150], 300.0, 2.5e-9, 1.69e-12))


# ---- Rp and Q at f0 (tank_at_f0), the coil's parallel inductance, the coil's values


ROOT = Path(__file__).resolve().parent.parent


def coil_tank_z(f, r_load, c):
    """Z of the coil of models/coil.spice (L in series with R, C across) in parallel with r_load
    and c: the tank with the gain cell off, written out."""
    w = 2 * np.pi * f
    y = 1 / (COIL_R_OHM + 1j * w * COIL_L_H) + 1j * w * COIL_C_F + 1 / r_load + 1j * w * c
    return 1 / y


def test_rp_q_at_f0_off_resonance_known_answer():
    # coil, 1.2 kOhm and 1.32 pF: the network resonates at 2.744 GHz (|Z| 346 Ohm); at f0 = 2.547 GHz,
    # off that resonance, Re Y = R / (R^2 + (w L)^2) + 1/1200 exactly, Lp = L (1 + (R / w L)^2) and
    # Q = Rp / (w Lp)
    r_load, c, f0 = 1200.0, 1.32e-12, 2.547e9
    w = 2 * math.pi * f0
    gc = COIL_R_OHM / (COIL_R_OHM ** 2 + (w * COIL_L_H) ** 2)
    rp = 1 / (gc + 1 / r_load)                                # 312.07 Ohm
    lp = COIL_L_H * (1 + (COIL_R_OHM / (w * COIL_L_H)) ** 2)  # 2.5229 nH
    q = rp / (w * lp)                                         # 7.729
    assert coil_parallel_inductance(f0) == pytest.approx(lp, rel=1e-12)
    assert lp == pytest.approx(2.5229e-9, rel=1e-4)
    f = np.linspace(0.7 * f0, 1.3 * f0, 601)
    z = coil_tank_z(f, r_load, c)
    fpk, rp_pk, _ = tank_rp_q(f, np.abs(z))
    assert fpk / f0 > 1.07                                    # the network's own resonance lies far off f0
    rp_m, q_m = tank_at_f0(f, z.real, z.imag, f0, lp)
    assert rp_m == pytest.approx(rp, rel=1e-6) and rp_m == pytest.approx(312.07, abs=0.01)
    assert q_m == pytest.approx(q, rel=1e-6) and q_m == pytest.approx(7.729, abs=1e-3)
    assert rp_m / rp_pk < 0.95                                # the peak's |Z| would read Rp high
    # an f0 between samples, and half the load: the answer follows exactly
    f0b = 2.5123e9
    wb = 2 * math.pi * f0b
    rpb = 1 / (COIL_R_OHM / (COIL_R_OHM ** 2 + (wb * COIL_L_H) ** 2) + 2 / r_load)
    zb = coil_tank_z(f, r_load / 2, c)
    rp2, q2 = tank_at_f0(f, zb.real, zb.imag, f0b, coil_parallel_inductance(f0b))
    assert rp2 == pytest.approx(rpb, rel=1e-6)
    assert q2 == pytest.approx(rpb / (wb * coil_parallel_inductance(f0b)), rel=1e-6)


def test_rp_q_at_f0_fails_on_bad_input():
    f0 = 2.547e9
    f = np.linspace(0.7 * f0, 1.3 * f0, 601)
    z = coil_tank_z(f, 1200.0, 1.32e-12)
    lp = coil_parallel_inductance(f0)
    with pytest.raises(TankError):                            # f0 above the span
        tank_at_f0(f, z.real, z.imag, 1.31 * f0, lp)
    with pytest.raises(TankError):                            # f0 below the span
        tank_at_f0(f[300:], z.real[300:], z.imag[300:], 0.95 * f0, lp)
    with pytest.raises(TankError):                            # Z with its sign swapped: a gain
        tank_at_f0(f, -z.real, -z.imag, f0, lp)
    zr = z.real.copy()
    zr[300] = np.nan
    with pytest.raises(TankError):                            # a garbled sample
        tank_at_f0(f, zr, z.imag, f0, lp)
    with pytest.raises(TankError):                            # columns of unequal length
        tank_at_f0(f, z.real[:-1], z.imag, f0, lp)
    with pytest.raises(TankError):                            # frequencies that fall
        tank_at_f0(f[::-1], z.real[::-1], z.imag[::-1], f0, lp)
    with pytest.raises(TankError):
        tank_at_f0(f, z.real, z.imag, f0, 0.0)


def _spice_value(text):
    """A SPICE number with its scale suffix (2.5n, 30f, 3.83, {2.5n})."""
    m = re.fullmatch(r"\{?\s*([-+0-9.eE]+)\s*(meg|[fpnumk])?[a-z]*\s*\}?", text.strip(), re.I)
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(m.group(1)) * scale.get((m.group(2) or "").lower(), 1.0)


def test_coil_values_match_models_coil_spice():
    text = (ROOT / "models" / "coil.spice").read_text()
    body = re.search(r"^\.subckt\s+hurvo_coil\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    assert body, "models/coil.spice has no hurvo_coil subcircuit"
    cards = {}
    for line in body.group(1).splitlines():
        f = line.split()
        if f and f[0][0].upper() in "LRC":
            assert f[0][0].upper() not in cards, f"two {f[0][0]} cards in hurvo_coil"
            cards[f[0][0].upper()] = _spice_value(" ".join(f[3:]))
    assert set(cards) == {"L", "R", "C"}, f"hurvo_coil holds {sorted(cards)}, not one L, R and C"
    assert cards["L"] == pytest.approx(COIL_L_H, rel=1e-9)
    assert cards["R"] == pytest.approx(COIL_R_OHM, rel=1e-9)
    assert cards["C"] == pytest.approx(COIL_C_F, rel=1e-9)


def test_spice_value_reader():
    assert _spice_value("{2.5n}") == pytest.approx(2.5e-9)
    assert _spice_value("30f") == pytest.approx(30e-15)
    assert _spice_value("3.83") == pytest.approx(3.83)
    assert _spice_value("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        _spice_value("abc")
def rlc_y(f, g, l, c):
    w = 2 * np.pi * f
    y = g + 1j * (w * c - 1 / (w * l))
    return y.real, y.imag


def test_start_growth_known_answer():
    # G = -2 mS across L = 2.5 nH, C = 1.69 pF: f0 = 2.4483 GHz, dB/domega = 2C, sigma = 2 mS / 2C = 5.917e8 /s
    l, c = 2.5e-9, 1.69e-12
    f0 = 1 / (2 * math.pi * math.sqrt(l * c))
    f = np.linspace(1.5e9, 3.8e9, 461)
    gr = start_growth(f, *rlc_y(f, -2e-3, l, c))
    assert gr.f0_hz == pytest.approx(f0, rel=1e-4)
    assert gr.g_s == pytest.approx(-2e-3, rel=1e-9)
    assert gr.dbdw_f == pytest.approx(2 * c, rel=1e-3)
    assert gr.sigma_per_s == pytest.approx(2e-3 / (2 * c), rel=1e-3)


def test_start_growth_sign_and_scale():
    # twice the negative conductance grows twice as fast; a net loss decays (sigma < 0), same |sigma|
    f = np.linspace(1.5e9, 3.8e9, 461)
    s1 = start_growth(f, *rlc_y(f, -2e-3, 2.5e-9, 1.69e-12)).sigma_per_s
    s2 = start_growth(f, *rlc_y(f, -4e-3, 2.5e-9, 1.69e-12)).sigma_per_s
    s3 = start_growth(f, *rlc_y(f, +2e-3, 2.5e-9, 1.69e-12)).sigma_per_s
    assert s2 / s1 == pytest.approx(2.0, rel=1e-6)
    assert s3 == pytest.approx(-s1, rel=1e-6)
    # twice the capacitance at the same G: half the rate
    s4 = start_growth(f, *rlc_y(f, -2e-3, 1.25e-9, 3.38e-12)).sigma_per_s
    assert s1 / s4 == pytest.approx(2.0, rel=2e-3)


def test_start_growth_slowest_setting_both_orders():
    # the setting with the smaller negative conductance is the slowest, whichever order they come in
    f = np.linspace(1.5e9, 3.8e9, 461)
    fast = start_growth(f, *rlc_y(f, -3e-3, 2.5e-9, 1.69e-12)).sigma_per_s
    slow = start_growth(f, *rlc_y(f, -1e-3, 2.5e-9, 1.2e-12)).sigma_per_s
    assert worst_index([fast, slow], "min") == 1
    assert worst_index([slow, fast], "min") == 0


@pytest.mark.parametrize("bad", ["nan", "short", "decreasing", "lengths", "no_zero"])
def test_start_growth_bad_input_fails(bad):
    f = np.linspace(1.5e9, 3.8e9, 461)
    yr, yi = rlc_y(f, -2e-3, 2.5e-9, 1.69e-12)
    if bad == "nan":
        yi[100] = np.nan
    elif bad == "short":
        f, yr, yi = f[:2], yr[:2], yi[:2]
    elif bad == "decreasing":
        f = f[::-1]
    elif bad == "lengths":
        yr = yr[:-1]
    else:
        f, yr, yi = f[300:], yr[300:], yi[300:]      # span above f0: Im(Y) positive throughout
    with pytest.raises(TankError):
        start_growth(f, yr, yi)
