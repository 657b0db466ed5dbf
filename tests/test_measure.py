# ----------------------------------------------------------------------------
# test_measure.py: the tank measurements on signals with known answers
# ----------------------------------------------------------------------------
"""Frequency, amplitude, start-up time, Kvco and the worst-pickers (python/hurvo/measure.py)."""

import math
from pathlib import Path

import numpy as np
import pytest

from hurvo import (KvcoError, WaveformError, amplitude_vpp, differential, flatness_db, kvco,
                   read_wrdata, require_rising_kvco, rising_crossings, startup_t90, supply_time,
                   worst, worst_index, zero_cross_frequency)

CASES = Path(__file__).resolve().parent / "cases"
F0 = 2.45e9


def sine(f, vpp, cycles=40, per_cycle=37, phase=0.3):
    t = np.linspace(0.0, cycles / f, cycles * per_cycle + 1)
    return t, vpp / 2 * np.sin(2 * np.pi * f * t + phase)


# ---- frequency ----

def test_frequency_of_file_sine():
    t, (vp, vn) = read_wrdata(CASES / "sine_2g45.txt")
    f = zero_cross_frequency(t, differential(vp, vn))
    assert f == pytest.approx(F0, rel=1e-4)


def test_frequency_catches_factor_of_two():
    t, v = sine(F0, 1.0)
    t2, v2 = sine(2 * F0, 1.0, cycles=80)
    f1 = zero_cross_frequency(t, v)
    f2 = zero_cross_frequency(t2, v2)
    assert f1 == pytest.approx(F0, rel=1e-4)
    assert f2 == pytest.approx(2 * F0, rel=1e-4)
    # counting both edges would give 2 f0: only rising crossings are taken
    assert rising_crossings(t, v).size in (39, 40)


def test_frequency_ignores_swapped_inputs():
    t, (vp, vn) = read_wrdata(CASES / "sine_2g45.txt")
    f = zero_cross_frequency(t, differential(vp, vn))
    f_swapped = zero_cross_frequency(t, differential(vn, vp))
    assert f_swapped == pytest.approx(f, rel=1e-4)
    assert f_swapped == pytest.approx(F0, rel=1e-4)


def test_frequency_over_window():
    t, v = sine(F0, 1.0)
    t_end = t[-1]
    f = zero_cross_frequency(t, v, t_start=0.5 * t_end, t_stop=t_end)
    assert f == pytest.approx(F0, rel=1e-4)


def test_frequency_needs_crossings():
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(WaveformError, match="crossings"):
        zero_cross_frequency(t, 0.3 * np.sin(2 * np.pi * 2e8 * t + 0.1))   # two cycles: 2 crossings
    with pytest.raises(WaveformError, match="crossings"):
        zero_cross_frequency(t, np.full(t.size, 0.2))


# ---- amplitude ----

def test_amplitude_of_file_sine():
    t, (vp, vn) = read_wrdata(CASES / "sine_2g45.txt")
    assert amplitude_vpp(t, differential(vp, vn)) == pytest.approx(1.2, rel=2e-3)
    assert amplitude_vpp(t, differential(vn, vp)) == pytest.approx(1.2, rel=2e-3)


def test_amplitude_scales_and_is_not_peak():
    t, v = sine(F0, 0.8)
    assert amplitude_vpp(t, v) == pytest.approx(0.8, rel=1e-3)
    assert amplitude_vpp(t, 2 * v) == pytest.approx(1.6, rel=1e-3)
    assert amplitude_vpp(t, v, statistic="median") == pytest.approx(0.8, rel=1e-3)


def test_amplitude_needs_cycles():
    t, v = sine(F0, 0.8, cycles=2)
    with pytest.raises(WaveformError, match="cycles"):
        amplitude_vpp(t, v, min_cycles=3)


# ---- start-up time ----

def startup(tau, t_on=30e-9, run=300e-9, vpp=1.2, seed=1):
    t = np.arange(0.0, run + 1e-15, 1.0 / F0 / 20)
    rng = np.random.default_rng(seed)
    env = 1.0 - np.exp(-np.maximum(t - t_on, 0.0) / tau)
    v = vpp / 2 * env * np.sin(2 * np.pi * F0 * t) + 1e-5 * rng.standard_normal(t.size)
    vdd = np.minimum(t / 20e-9, 1.0) * 1.2        # 90 % at 18 ns
    return t, v, vdd


def test_supply_time():
    t, _, vdd = startup(20e-9)
    assert supply_time(t, vdd) == pytest.approx(18e-9, abs=1e-12)


def test_t90_known_envelope():
    # envelope reaches 90 % at t_on + tau ln 10 = 30 + 46.05 ns; VDD at 90 % at 18 ns
    t, v, vdd = startup(20e-9)
    expect = 30e-9 + 20e-9 * math.log(10) - 18e-9
    assert startup_t90(t, v, vdd) == pytest.approx(expect, abs=0.5e-9)


def test_t90_never_starts_is_run_length():
    t, v, vdd = startup(20e-9, t_on=1.0)          # no oscillation in the run: noise only
    assert startup_t90(t, v, vdd) == pytest.approx(t[-1] - t[0])
    assert startup_t90(t, np.zeros(t.size), vdd) == pytest.approx(t[-1] - t[0])


def test_t90_still_growing_is_run_length():
    t, v, vdd = startup(400e-9)
    assert startup_t90(t, v, vdd) == pytest.approx(t[-1] - t[0])


# ---- Kvco ----

VT = np.array([0.2, 0.375, 0.55, 0.725, 0.9])


def test_kvco_linear():
    f = 2.3e9 + 160e6 * VT
    assert np.allclose(kvco(VT, f), 160e6, rtol=1e-9)


def test_kvco_central_inside_one_sided_at_ends():
    b, c = 200e6, -80e6
    f = 2.3e9 + b * VT + c * VT ** 2
    k = kvco(VT, f)
    assert np.allclose(k[1:-1], b + 2 * c * VT[1:-1], rtol=1e-9)
    assert k[0] == pytest.approx(b + c * (VT[0] + VT[1]), rel=1e-9)
    assert k[-1] == pytest.approx(b + c * (VT[-2] + VT[-1]), rel=1e-9)


def test_kvco_reversed_slope_is_negative_and_check_raises():
    f = 2.6e9 - 150e6 * VT
    assert np.allclose(kvco(VT, f), -150e6, rtol=1e-9)
    with pytest.raises(KvcoError, match="reversed"):
        require_rising_kvco(VT, f)
    good = 2.3e9 + 160e6 * VT
    assert np.allclose(require_rising_kvco(VT, good), 160e6)
    bent = good.copy()
    bent[-1] = bent[-2] - 1e6                       # last step falls
    with pytest.raises(KvcoError, match="0.9"):
        require_rising_kvco(VT, bent)


def test_kvco_bad_sweeps_raise():
    with pytest.raises(KvcoError):
        kvco(VT[::-1], 2.3e9 + 160e6 * VT)
    with pytest.raises(KvcoError):
        kvco(VT[:1], [2.4e9])
    with pytest.raises(KvcoError):
        kvco(VT, [2.4e9] * 4)


# ---- worst-pickers ----

@pytest.mark.parametrize("values", [[-110.5, -117.2], [-117.2, -110.5]])
def test_worst_max_limit(values):
    assert worst(values, "max") == -110.5
    assert values[worst_index(values, "max")] == -110.5


@pytest.mark.parametrize("values", [[0.83, 1.41], [1.41, 0.83]])
def test_worst_min_limit(values):
    assert worst(values, "min") == 0.83
    assert values[worst_index(values, "min")] == 0.83


def test_worst_bad_input():
    with pytest.raises(ValueError):
        worst([], "max")
    with pytest.raises(ValueError):
        worst([1.0, float("nan")], "min")
    with pytest.raises(ValueError):
        worst([1.0, 2.0], "largest")


@pytest.mark.parametrize("amps", [[0.8, 1.0], [1.0, 0.8], [1.0, 0.9, 0.8]])
def test_flatness_db(amps):
    assert flatness_db(amps) == pytest.approx(20 * math.log10(1.25), abs=1e-9)   # 1.9382 dB


def test_flatness_bad_input():
    with pytest.raises(ValueError):
        flatness_db([1.0, 0.0])
    with pytest.raises(ValueError):
        flatness_db([])


def test_hysteresis_rejects_chatter():
    # a sine with a fast 50 mV ripple chatters at each crossing; 0.1 V hysteresis counts each once
    t, v = sine(F0, 1.0, per_cycle=400)
    v = v + 0.05 * np.sin(2 * np.pi * 40 * F0 * t)
    assert rising_crossings(t, v).size > 40
    assert rising_crossings(t, v, hysteresis=0.1).size in (39, 40)
    assert zero_cross_frequency(t, v, hysteresis=0.1) == pytest.approx(F0, rel=2e-3)
