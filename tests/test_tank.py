"""Tank Rp and Q from a known parallel RLC, and the band-coverage margin."""

import math

import numpy as np
import pytest

from hurvo import worst_index
from hurvo.tank import TankError, cover_margin_hz, peak_frequency, start_growth, tank_rp_q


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
