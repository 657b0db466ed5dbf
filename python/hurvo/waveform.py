# ----------------------------------------------------------------------------
# waveform.py: reading the ASCII waveforms that ngspice's wrdata writes
# ----------------------------------------------------------------------------
"""`wrdata FILE v1 v2 ...` writes one line per time point with a (time, value) column pair per
vector: ``t v1 t v2 ...``. With ``set wr_singlescale`` it writes one time column, ``t v1 v2 ...``;
with ``set wr_vecnames`` it writes a first line of names. Times are in seconds, node voltages in
volts and branch currents in amperes, as ngspice wrote them.
"""

from __future__ import annotations

import math
import os

import numpy as np


class WaveformError(ValueError):
    """A waveform file or array that cannot give a measurement (missing, empty, garbled, too short)."""


def read_wrdata(path, *, single_scale=False, header=False, min_samples=8):
    """Read an ngspice wrdata file.

    Parameters
    ----------
    path : str or os.PathLike
        The file.
    single_scale : bool
        True for files written with ``set wr_singlescale`` (one time column, then the values).
    header : bool
        True for files written with ``set wr_vecnames`` (a first line of vector names).
    min_samples : int
        Fewest time points accepted.

    Returns
    -------
    (t, values) : t in s, shape (n,); values in the vectors' own units (V or A), shape (m, n),
    one row per vector in the order that wrdata was given.

    Raises
    ------
    WaveformError
        For a missing or empty file, a line that is not all numbers or has the wrong number of
        columns, a NaN or infinite value, time columns that differ between vectors, a time that does
        not increase strictly, or fewer than `min_samples` points. Nothing is ever defaulted.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such waveform file")
    with open(path, "r", encoding="ascii", errors="replace") as fh:
        lines = fh.read().splitlines()
    rows = []
    ncol = None
    first = True
    for lineno, line in enumerate(lines, start=1):
        text = line.strip()
        if not text:
            continue
        if first and header:
            first = False
            continue
        first = False
        fields = text.split()
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise WaveformError(f"{path}:{lineno}: not a line of numbers: {text[:60]!r}") from None
        if ncol is None:
            ncol = len(row)
        elif len(row) != ncol:
            raise WaveformError(f"{path}:{lineno}: {len(row)} columns where the file has {ncol}")
        if not all(math.isfinite(x) for x in row):
            raise WaveformError(f"{path}:{lineno}: NaN or infinite value")
        rows.append(row)
    if not rows:
        raise WaveformError(f"{path}: empty waveform file")
    data = np.asarray(rows, dtype=float)
    if single_scale:
        if ncol < 2:
            raise WaveformError(f"{path}: needs a time column and at least one value column")
        t = data[:, 0]
        values = data[:, 1:].T.copy()
    else:
        if ncol < 2 or ncol % 2:
            raise WaveformError(f"{path}: {ncol} columns, expected (time, value) pairs")
        t = data[:, 0]
        for k in range(2, ncol, 2):
            if not np.array_equal(data[:, k], t):
                raise WaveformError(f"{path}: time column {k + 1} differs from column 1")
        values = data[:, 1::2].T.copy()
    check_waveform(t, *values, min_samples=min_samples, what=path)
    return t, values


def check_waveform(t, *values, min_samples=8, what="waveform"):
    """Check arrays of one waveform: t in s strictly increasing, values finite and of t's length.

    Raises WaveformError on the first fault; returns None.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1:
        raise WaveformError(f"{what}: time must be one-dimensional")
    if t.size < min_samples:
        raise WaveformError(f"{what}: {t.size} samples, at least {min_samples} needed")
    if not np.all(np.isfinite(t)):
        raise WaveformError(f"{what}: NaN or infinite time")
    steps = np.diff(t)
    if np.any(steps <= 0):
        i = int(np.argmax(steps <= 0))
        raise WaveformError(f"{what}: time does not increase at sample {i + 1} (t = {t[i + 1]:.6g} s)")
    for k, v in enumerate(values):
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape:
            raise WaveformError(f"{what}: vector {k} has {v.size} samples, time has {t.size}")
        if not np.all(np.isfinite(v)):
            raise WaveformError(f"{what}: NaN or infinite value in vector {k}")


def window(t, v, t_start=None, t_stop=None, min_samples=8):
    """The part of (t in s, v) with t_start <= t <= t_stop (None: the file's own ends).

    Raises WaveformError when the window holds fewer than `min_samples` points.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    check_waveform(t, v, min_samples=min_samples)
    lo = t[0] if t_start is None else t_start
    hi = t[-1] if t_stop is None else t_stop
    if hi <= lo:
        raise WaveformError(f"window {lo:.6g} s to {hi:.6g} s is empty")
    m = (t >= lo) & (t <= hi)
    if np.count_nonzero(m) < min_samples:
        raise WaveformError(f"window {lo:.6g} s to {hi:.6g} s holds {np.count_nonzero(m)} samples,"
                            f" at least {min_samples} needed")
    return t[m], v[m]
