# ----------------------------------------------------------------------------
# make_cases.py: writes the small waveform files in tests/cases/
# ----------------------------------------------------------------------------
"""This script generated every .txt file here.

Each file is in the layout of ngspice's wrdata: a (time, value) column pair per vector.
    sine_2g45.txt   V(LOP), V(LON): 2.45 GHz, 1.2 Vpp differential about 0.55 V, 12 cycles,
                    uneven time steps as a transient writes them
    empty.txt       no bytes
    garbled.txt     a sine file with one field that is not a number
    nan.txt         a sine file with one NaN value
    nonmono.txt     a sine file whose time steps back once
    short.txt       three samples
    oddcols.txt     three columns, not (time, value) pairs
Run: python3 tests/cases/make_cases.py
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
F0 = 2.45e9
VPP = 1.2
VCM = 0.55
CYCLES = 12
PER_CYCLE = 25


def sine():
    k = np.arange(CYCLES * PER_CYCLE)
    dt = (1.0 / F0 / PER_CYCLE) * (1.0 + 0.2 * np.sin(0.7 * k))
    t = np.concatenate([[0.0], np.cumsum(dt)])
    vp = VCM + VPP / 4 * np.sin(2 * np.pi * F0 * t)
    vn = VCM - VPP / 4 * np.sin(2 * np.pi * F0 * t)
    return t, vp, vn


def lines(t, vp, vn):
    return [f" {a: .9e}  {b: .9e}  {a: .9e}  {c: .9e}" for a, b, c in zip(t, vp, vn)]


def write(name, rows):
    (HERE / name).write_text("".join(r + "\n" for r in rows), encoding="ascii")


def main():
    t, vp, vn = sine()
    good = lines(t, vp, vn)
    write("sine_2g45.txt", good)
    (HERE / "empty.txt").write_text("", encoding="ascii")
    bad = list(good[:40])
    bad[17] = bad[17].rsplit(" ", 1)[0] + " 5.5e-0x"
    write("garbled.txt", bad)
    nan = list(good[:40])
    nan[23] = f" {t[23]: .9e}  nan  {t[23]: .9e}  {vn[23]: .9e}"
    write("nan.txt", nan)
    back = list(good[:40])
    back[30], back[31] = back[31], back[30]
    write("nonmono.txt", back)
    write("short.txt", good[:3])
    write("oddcols.txt", [f" {a: .9e}  {b: .9e}  {c: .9e}" for a, b, c in zip(t[:40], vp, vn)])


if __name__ == "__main__":
    main()
