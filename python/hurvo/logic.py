# ----------------------------------------------------------------------------
# logic.py: the test counter's readings and its expected code
# ----------------------------------------------------------------------------
"""Figure lines of a run, CODE from its bit voltages, the expected code.

The counter counts DIV8 rising edges over a 400 ns window, so its code is f0 / 8 x 400 ns =
f0 x 50 ns, saturating at 255; it passes within 1 count. Bits are read from the voltages of the
counter's outputs (dac_bridge, rails 0 and VDD): a level between a quarter and three quarters of
VDD is an unknown bit (the bridge puts X and Z at VDD/2), and is never read as 0 or 1.
"""

from __future__ import annotations

import math
import re

WINDOW_S = 400e-9          # the counting window: 20 cycles of the 50 MHz bench clock
DIVIDE = 8                 # DIV8 = f0 / 8
CODE_MAX = 255             # 8-bit code, saturating
TOLERANCE = 1.0            # counts

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


class LogicError(RuntimeError):
    """A reading that can't be made: a missing, repeated, garbled or non-finite value, or an unknown bit."""


def read_values(text, required=()):
    """The 'name = value' lines of a run's output as floats. A name given twice, a value that is not
    a finite number, or a required name that is missing raises LogicError."""
    vals = {}
    for ln in text.splitlines():
        m = _LINE.match(ln)
        if not m:
            continue
        name, raw = m.group(1), m.group(2)
        try:
            x = float(raw)
        except ValueError:
            if name in required:
                raise LogicError(f"{name}: not a number: {raw!r}") from None
            continue
        if name in vals:
            raise LogicError(f"{name} printed twice")
        if not math.isfinite(x):
            raise LogicError(f"{name} is not finite: {raw!r}")
        vals[name] = x
    missing = [k for k in required if k not in vals]
    if missing:
        raise LogicError(f"no value for {', '.join(missing)}")
    return vals


def bit_level(v, vdd):
    """0 or 1 from an output's voltage; LogicError between a quarter and three quarters of VDD."""
    if not (vdd > 0 and math.isfinite(v)):
        raise LogicError(f"bad level {v!r} against VDD {vdd!r}")
    if v <= 0.25 * vdd:
        return 0
    if v >= 0.75 * vdd:
        return 1
    raise LogicError(f"unknown bit: {v:.3g} V against VDD {vdd:.3g} V")


def code_from_bits(levels_msb_first, vdd):
    """CODE from the voltages of CODE[7] .. CODE[0]."""
    if len(levels_msb_first) != 8:
        raise LogicError(f"{len(levels_msb_first)} bits, not 8")
    code = 0
    for v in levels_msb_first:
        code = 2 * code + bit_level(v, vdd)
    return code


def expected_code(f0_hz):
    """The ideal code f0 x 50 ns, saturating at 255 (a real number)."""
    if not (math.isfinite(f0_hz) and f0_hz >= 0):
        raise LogicError(f"bad frequency {f0_hz!r}")
    return min(float(CODE_MAX), f0_hz * WINDOW_S / DIVIDE)


def f0_from_div8(t_first, t_last, cycles):
    """f0 from the times of two DIV8 rising edges `cycles` periods apart."""
    if not (cycles > 0 and math.isfinite(t_first) and math.isfinite(t_last) and t_last > t_first):
        raise LogicError(f"bad DIV8 edges: {t_first!r} to {t_last!r} over {cycles} cycles")
    return DIVIDE * cycles / (t_last - t_first)


def code_ok(code, expected):
    """True when the code lies within 1 count of the expected code."""
    return abs(code - expected) <= TOLERANCE
