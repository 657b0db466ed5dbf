# ----------------------------------------------------------------------------
# test_leeson.py: the phase-noise estimate against hand-worked figures
# ----------------------------------------------------------------------------
"""The phase-noise estimate against figures worked by hand."""

import math

import pytest

from hurvo import (K_TAIL_2F0, csd_from_parts, fm_dbc, fm_density_csd, fm_density_parts, leeson_dbc,
                   noise_factor, phase_noise, tail_2f0_at_tank)

K_B = 1.380649e-23
T = 300.0


def test_leeson_by_hand():
    # F = 4, A = 0.75 V, Rp = 300 Ohm, Q = 8, f0 = 2.44 GHz, df = 1 MHz, T = 300 K:
    # Psig = 0.75^2 / 600 = 9.375e-4 W; 2 F k T = 3.31356e-20 W/Hz; ratio 3.53446e-17 /Hz;
    # (f0 / (2 Q df))^2 = 152.5^2 = 23256.25; product 8.21982e-13 -> -120.851 dBc/Hz.
    assert leeson_dbc(2.44e9, 1e6, 8, 300, 0.75, 4.0, T) == pytest.approx(-120.851, abs=0.05)


def test_leeson_doubles_with_amplitude_and_offset():
    base = leeson_dbc(2.44e9, 1e6, 8, 300, 0.75, 4.0, T)
    assert leeson_dbc(2.44e9, 1e6, 8, 300, 1.5, 4.0, T) == pytest.approx(base - 6.0206, abs=1e-3)
    assert leeson_dbc(2.44e9, 2e6, 8, 300, 0.75, 4.0, T) == pytest.approx(base - 6.0206, abs=1e-3)
    assert leeson_dbc(2.44e9, 1e6, 8, 300, 0.75, 8.0, T) == pytest.approx(base + 3.0103, abs=1e-3)


def test_noise_factor():
    tank = 4 * K_B * T / 300                            # 5.52e-23 A^2/Hz
    assert noise_factor(3 * tank, 300, T) == pytest.approx(4.0, rel=1e-12)
    assert noise_factor(0.0, 300, T) == 1.0


def test_fm_known_input():
    # one slice, Kvco 200 MHz/V, 2 kOhm at 300 K: Sv = 4 k T R = 3.31356e-17 V^2/Hz,
    # S_f = (2e8)^2 Sv = 1.32542 Hz^2/Hz; L_FM = 10 log10(1.32542 / 2e12) = -121.787 dBc/Hz.
    sv = 4 * K_B * T * 2000
    s_f = fm_density_parts([200e6], independent=[sv])
    assert s_f == pytest.approx(1.32542, rel=1e-4)
    assert fm_dbc(s_f, 1e6) == pytest.approx(-121.787, abs=0.05)
    assert fm_dbc(0.0, 1e6) == -math.inf


def test_common_noise_adds_as_amplitude():
    # one source common to two halves, each weighted K/2: S_f = (K/2 + K/2)^2 Sv = K^2 Sv,
    # L_FM = K^2 Sv / (2 df^2): 3 dB above the power sum of the halves, 2 (K/2)^2 Sv.
    kv = 200e6
    sv = 4 * K_B * T * 2000
    common = fm_density_parts([kv / 2, kv / 2], common=[(sv, [1.0, 1.0])])
    apart = fm_density_parts([kv / 2, kv / 2], independent=[sv, sv])
    assert common == pytest.approx(kv ** 2 * sv, rel=1e-12)
    assert fm_dbc(common, 1e6) == pytest.approx(-121.787, abs=0.05)
    assert fm_dbc(common, 1e6) - fm_dbc(apart, 1e6) == pytest.approx(10 * math.log10(2), abs=1e-9)
    # the same through the cross-spectral matrix
    csd = [[sv, sv], [sv, sv]]
    assert fm_density_csd([kv / 2, kv / 2], csd) == pytest.approx(common, rel=1e-12)
    assert csd_from_parts(2, common=[(sv, [1, 1])]).ravel().tolist() == pytest.approx([sv] * 4)


def test_csd_must_be_sane():
    with pytest.raises(ValueError):
        fm_density_csd([1.0, 1.0], [[1.0, 0.5], [0.4, 1.0]])    # not Hermitian
    with pytest.raises(ValueError):
        fm_density_csd([1.0, 1.0], [[1.0]])


def test_phase_noise_record():
    # Leeson part -120.851 (as above, F = 4), FM part -121.787 (as above):
    # 8.21982e-13 + 6.62710e-13 = 1.48469e-12 -> total -118.284 dBc/Hz.
    tank = 4 * K_B * T / 300
    sv = 4 * K_B * T * 2000
    pn = phase_noise(2.44e9, 1e6, 8, 300, 0.75, 3 * tank, (200e6) ** 2 * sv, T)
    assert pn.noise_factor == pytest.approx(4.0)
    assert pn.leeson_dbc == pytest.approx(-120.851, abs=0.05)
    assert pn.fm_dbc == pytest.approx(-121.787, abs=0.05)
    assert pn.total_dbc == pytest.approx(-118.284, abs=0.05)
    quiet = phase_noise(2.44e9, 1e6, 8, 300, 0.75, 3 * tank, 0.0, T)
    assert quiet.total_dbc == pytest.approx(quiet.leeson_dbc)


def test_leeson_bad_input():
    with pytest.raises(ValueError):
        leeson_dbc(2.44e9, 1e6, 8, 300, 0.0, 4.0)
    with pytest.raises(ValueError):
        leeson_dbc(2.44e9, 1e6, 8, 300, 0.75, 0.5)
    with pytest.raises(ValueError):
        leeson_dbc(2.44e9, 1e6, 8, float("nan"), 0.75, 4.0)


def test_tail_2f0_at_tank():
    # K = (2/pi)^2 = 0.405285: a tail density of (pi/2)^2 x 4kT/Rp at 2 f0 lands as 4kT/Rp at the
    # tank, so F = 2 exactly (with a second factor of 1/2, as Leeson's 2kT already holds the phase
    # half, F would read 1.5)
    tank = 4 * K_B * T / 300
    assert K_TAIL_2F0 == pytest.approx(0.405285, rel=1e-5)
    s = tail_2f0_at_tank((math.pi / 2) ** 2 * tank)
    assert s == pytest.approx(tank, rel=1e-12)
    assert noise_factor(s, 300, T) == pytest.approx(2.0, rel=1e-12)
    assert tail_2f0_at_tank(1e-22) == pytest.approx(4.05285e-23, rel=1e-5)
    assert tail_2f0_at_tank(0.0) == 0.0
    for bad in (-1e-22, float("nan"), float("inf"), "1e-22"):
        with pytest.raises(ValueError):
            tail_2f0_at_tank(bad)
