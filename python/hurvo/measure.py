# ----------------------------------------------------------------------------
# measure.py: frequency, amplitude, start-up time, Kvco and worst cases
# ----------------------------------------------------------------------------
"""Measurements on the tank waveform.

Units: time in s, voltages in V, frequencies in Hz, Kvco in Hz/V, ratios in dB where named _db.
The tank signal is the differential voltage V(LOP) - V(LON).
"""

from __future__ import annotations

import math

import numpy as np

from .waveform import WaveformError, check_waveform, window


class KvcoError(ValueError):
    """A tuning sweep whose slope is not what the design needs (reversed or flat), or that is unusable."""


def differential(vp, vn):
    """V(LOP) - V(LON) in V from the two single-ended tank voltages in V."""
    vp = np.asarray(vp, dtype=float)
    vn = np.asarray(vn, dtype=float)
    if vp.shape != vn.shape:
        raise WaveformError(f"tank vectors differ in length: {vp.size} and {vn.size}")
    return vp - vn


def rising_crossings(t, v, level=0.0, hysteresis=0.0):
    """Times in s at which v (V) rises through `level` (V), linearly interpolated between samples.

    Only rising crossings are taken, so that swapping the two tank nodes (v -> -v) shifts them by
    half a period and changes no period. With hysteresis > 0 (V), a crossing counts only after v
    has been below level - hysteresis since the last one (against noise near the level).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    check_waveform(t, v, min_samples=2)
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")
    if hysteresis == 0:
        i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = []
        armed = v[0] < -hysteresis
        below = v < -hysteresis
        rise = np.zeros(v.size, dtype=bool)
        rise[:-1] = (v[:-1] < 0) & (v[1:] >= 0)
        for k in range(v.size - 1):
            if below[k]:
                armed = True
            if armed and rise[k]:
                idx.append(k)
                armed = False
        i = np.asarray(idx, dtype=int)
    if i.size == 0:
        return np.empty(0)
    t0, t1, v0, v1 = t[i], t[i + 1], v[i], v[i + 1]
    return t0 + (0.0 - v0) * (t1 - t0) / (v1 - v0)


def zero_cross_frequency(t, v, t_start=None, t_stop=None, min_crossings=4, hysteresis=0.0):
    """Frequency in Hz of the differential signal v (V) over t_start..t_stop (s).

    From the interpolated rising zero crossings: (n - 1) periods between the first and the last
    of n crossings. Raises WaveformError with fewer than `min_crossings` crossings in the window.
    """
    tw, vw = window(t, v, t_start, t_stop)
    tc = rising_crossings(tw, vw, 0.0, hysteresis)
    if tc.size < max(2, min_crossings):
        raise WaveformError(f"{tc.size} rising zero crossings in the window, at least"
                            f" {max(2, min_crossings)} needed for a frequency")
    return (tc.size - 1) / (tc[-1] - tc[0])


def _vertex(t, v, j, sign):
    """Extreme of the parabola through samples j-1, j, j+1 (sign +1 for a maximum, -1 a minimum)."""
    if j <= 0 or j >= v.size - 1:
        return v[j]
    x = t[j - 1:j + 2] - t[j]
    y = v[j - 1:j + 2]
    a, b, c = np.polyfit(x, y, 2)
    if sign * a >= 0:
        return v[j]
    xv = -b / (2 * a)
    if not (x[0] <= xv <= x[2]):
        return v[j]
    return c - b * b / (4 * a)


def cycle_envelope(t, v, hysteresis=0.0):
    """Per-cycle peak-to-peak of v (V): (t_mid in s, vpp in V), one entry per full cycle.

    A cycle runs from one rising zero crossing to the next; its maximum and minimum are refined by
    a parabola through the extreme sample and its neighbours. Empty arrays when there is no cycle.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    tc = rising_crossings(t, v, 0.0, hysteresis)
    if tc.size < 2:
        return np.empty(0), np.empty(0)
    edges = np.searchsorted(t, tc)
    mids = []
    vpps = []
    for k in range(tc.size - 1):
        a, b = edges[k], edges[k + 1]
        if b - a < 2:
            continue
        seg = v[a:b]
        jmax = a + int(np.argmax(seg))
        jmin = a + int(np.argmin(seg))
        vpps.append(_vertex(t, v, jmax, +1) - _vertex(t, v, jmin, -1))
        mids.append(0.5 * (tc[k] + tc[k + 1]))
    return np.asarray(mids), np.asarray(vpps)


def amplitude_vpp(t, v, t_start=None, t_stop=None, min_cycles=2, statistic="mean"):
    """Differential peak-to-peak amplitude in V of v (V) over t_start..t_stop (s).

    The mean (or, with statistic="median", the median) of the per-cycle max - min.
    Raises WaveformError with fewer than `min_cycles` full cycles in the window.
    """
    tw, vw = window(t, v, t_start, t_stop)
    _, vpp = cycle_envelope(tw, vw)
    if vpp.size < min_cycles:
        raise WaveformError(f"{vpp.size} full cycles in the window, at least {min_cycles} needed")
    if statistic == "mean":
        return float(np.mean(vpp))
    if statistic == "median":
        return float(np.median(vpp))
    raise ValueError(f"unknown statistic {statistic!r}")


def supply_time(t, vdd, fraction=0.9, tail=0.2):
    """Time in s at which the supply vdd (V) first reaches `fraction` of its final value.

    The final value is the mean over the last `tail` part of the run. Interpolated between
    samples. Raises WaveformError if the supply never gets there or is not positive.
    """
    t = np.asarray(t, dtype=float)
    vdd = np.asarray(vdd, dtype=float)
    check_waveform(t, vdd)
    final = float(np.mean(vdd[t >= t[-1] - tail * (t[-1] - t[0])]))
    if final <= 0:
        raise WaveformError(f"supply settles at {final:.6g} V")
    target = fraction * final
    hit = np.nonzero(vdd >= target)[0]
    if hit.size == 0:
        raise WaveformError(f"supply never reaches {target:.6g} V")
    j = int(hit[0])
    if j == 0:
        return float(t[0])
    return float(t[j - 1] + (target - vdd[j - 1]) * (t[j] - t[j - 1]) / (vdd[j] - vdd[j - 1]))


def startup_t90(t, v, vdd, level=0.9, vdd_fraction=0.9, tail=0.2, settle_tol=0.05, min_vpp=0.1,
                hysteresis=0.0):
    """Start-up time in s: from VDD reaching 90 % to the envelope entering and staying above 90 %.

    t in s, v the differential tank voltage in V, vdd the supply in V on the same time base.
    The settled amplitude is the mean per-cycle peak-to-peak over the last `tail` part of the run.
    The envelope (per-cycle peak-to-peak at each cycle's middle) enters the band where it last
    crosses level x settled, interpolated between the two cycles either side.

    Returns the run length t[-1] - t[0] (never None, never NaN) for a waveform that never starts
    (fewer than 4 cycles, fewer than 3 in the tail, or a settled amplitude below `min_vpp` V) and
    for one still moving at the end (the two halves of the tail differ by more than `settle_tol`).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    vdd = np.asarray(vdd, dtype=float)
    check_waveform(t, v, vdd)
    run = float(t[-1] - t[0])
    t_vdd = supply_time(t, vdd, vdd_fraction, tail)
    tm, vpp = cycle_envelope(t, v, hysteresis)
    if vpp.size < 4:
        return run
    in_tail = tm >= t[-1] - tail * run
    if np.count_nonzero(in_tail) < 3:
        return run
    tail_vpp = vpp[in_tail]
    settled = float(np.mean(tail_vpp))
    if not settled >= min_vpp:
        return run
    half = tail_vpp.size // 2
    if abs(np.mean(tail_vpp[half:]) - np.mean(tail_vpp[:half])) > settle_tol * settled:
        return run
    thr = level * settled
    below = np.nonzero(vpp < thr)[0]
    if below.size == 0:
        t_in = float(tm[0])
    else:
        j = int(below[-1])
        if j == vpp.size - 1:
            return run
        t_in = float(tm[j] + (thr - vpp[j]) * (tm[j + 1] - tm[j]) / (vpp[j + 1] - vpp[j]))
    return float(min(run, max(0.0, t_in - t_vdd)))


def kvco(vtune, freq):
    """Local tuning slope in Hz/V at each tuning point: vtune in V (increasing), freq in Hz.

    Central differences (f[i+1] - f[i-1]) / (v[i+1] - v[i-1]) inside, one-sided at the two ends.
    A reversed tuning slope (frequency falling as VTUNE rises) comes out negative.
    Raises KvcoError for fewer than 2 points, unequal lengths, non-finite values or a tuning voltage
    that does not increase strictly.
    """
    v = np.asarray(vtune, dtype=float)
    f = np.asarray(freq, dtype=float)
    if v.ndim != 1 or v.shape != f.shape:
        raise KvcoError("vtune and freq must be one-dimensional and of one length")
    if v.size < 2:
        raise KvcoError("a slope needs at least 2 tuning points")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))):
        raise KvcoError("NaN or infinite tuning point")
    if np.any(np.diff(v) <= 0):
        raise KvcoError("tuning voltages must increase strictly")
    k = np.empty_like(f)
    k[0] = (f[1] - f[0]) / (v[1] - v[0])
    k[-1] = (f[-1] - f[-2]) / (v[-1] - v[-2])
    if v.size > 2:
        k[1:-1] = (f[2:] - f[:-2]) / (v[2:] - v[:-2])
    return k


def require_rising_kvco(vtune, freq, min_hz_per_v=0.0):
    """Kvco in Hz/V as kvco() gives it, after checking that every local slope exceeds min_hz_per_v.

    Raises KvcoError naming the first tuning point (V) where the slope is reversed or too flat.
    """
    k = kvco(vtune, freq)
    bad = np.nonzero(k <= min_hz_per_v)[0]
    if bad.size:
        i = int(bad[0])
        raise KvcoError(f"tuning slope {k[i] / 1e6:.4g} MHz/V at VTUNE = {float(np.asarray(vtune)[i]):.4g} V"
                        f" is not above {min_hz_per_v / 1e6:.4g} MHz/V"
                        + (" (reversed)" if k[i] < 0 else ""))
    return k


def _values(values):
    x = np.asarray(values, dtype=float).ravel()
    if x.size == 0:
        raise ValueError("no values")
    if not np.all(np.isfinite(x)):
        raise ValueError("NaN or infinite value")
    return x


def worst_index(values, limit):
    """Index of the worst value: the largest for limit="max" (a maximum limit), smallest for "min"."""
    x = _values(values)
    if limit == "max":
        return int(np.argmax(x))
    if limit == "min":
        return int(np.argmin(x))
    raise ValueError(f"limit must be 'max' or 'min', not {limit!r}")


def worst(values, limit):
    """The worst of values (in their own unit): max for limit="max", min for limit="min"."""
    return float(_values(values)[worst_index(values, limit)])


def flatness_db(amplitudes):
    """Flatness in dB of amplitudes (V, all positive): 20 log10(max / min)."""
    a = _values(amplitudes)
    if np.any(a <= 0):
        raise ValueError("amplitudes must be positive")
    return 20.0 * math.log10(float(a.max()) / float(a.min()))
