# ----------------------------------------------------------------------------
# test_waveform.py: reading wrdata files, good and broken
# ----------------------------------------------------------------------------
"""A good file reads back; missing, empty and garbled ones raise."""

from pathlib import Path

import numpy as np
import pytest

from hurvo import WaveformError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_sine_pairs():
    t, (vp, vn) = read_wrdata(CASES / "sine_2g45.txt")
    assert t.size == 301
    assert t[0] == 0.0 and np.all(np.diff(t) > 0)
    assert vp[0] == pytest.approx(0.55) and vn[0] == pytest.approx(0.55)
    assert np.max(vp - vn) == pytest.approx(0.6, abs=0.01)


def test_error_is_a_value_error():
    assert issubclass(WaveformError, ValueError)


@pytest.mark.parametrize("name, words", [
    ("no_such_file.txt", "no such"),
    ("empty.txt", "empty"),
    ("garbled.txt", "not a line of numbers"),
    ("nan.txt", "NaN"),
    ("nonmono.txt", "does not increase"),
    ("short.txt", "samples"),
    ("oddcols.txt", "pairs"),
])
def test_bad_files_raise(name, words):
    with pytest.raises(WaveformError, match=words):
        read_wrdata(CASES / name)


def test_time_columns_must_agree(tmp_path):
    p = tmp_path / "skew.txt"
    rows = [f"{k}e-12 0.1 {k + (1 if k == 5 else 0)}e-12 0.2" for k in range(10)]
    p.write_text("\n".join(rows) + "\n")
    with pytest.raises(WaveformError, match="differs"):
        read_wrdata(p)


def test_single_scale_and_header(tmp_path):
    p = tmp_path / "single.txt"
    rows = ["time v(lop) v(lon)"] + [f"{k}e-12 {0.5 + 0.01 * k} {0.5 - 0.01 * k}" for k in range(10)]
    p.write_text("\n".join(rows) + "\n")
    t, (vp, vn) = read_wrdata(p, single_scale=True, header=True)
    assert t[-1] == pytest.approx(9e-12)
    assert vp[-1] - vn[-1] == pytest.approx(0.18)
    with pytest.raises(WaveformError, match="not a line of numbers"):
        read_wrdata(p, single_scale=True)
