# ----------------------------------------------------------------------------
# report.py: figure lines as the benches print them
# ----------------------------------------------------------------------------
"""Written and read as "name = value"; the benches' report files read whole."""

from __future__ import annotations

import math
import re
from pathlib import Path

_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_.]*$")


def figure_line(name, value):
    """'name = value' with a plain float (%.6g) for one figure; raises on a bad name or a non-finite value.

    The bench labels each figure as model, schematic or extracted in its own text; the value is
    in the unit that the figure's name states.
    """
    if not _NAME.match(name):
        raise ValueError(f"bad figure name {name!r}")
    x = float(value)
    if not math.isfinite(x):
        raise ValueError(f"figure {name} is not finite: {value!r}")
    return f"{name} = {x:.6g}"


_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


def finite_number(text, what, error=ValueError):
    """float(text), raising error(...) where it is not a number or not finite (NaN, inf)."""
    try:
        x = float(text)
    except ValueError:
        raise error(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(x):
        raise error(f"{what}: {text!r} is not finite")
    return x


def report_text(path, error=ValueError, missing="no such file"):
    """The text of a report or bench output, raising error(...) where the file is not there."""
    p = Path(path)
    if not p.is_file():
        raise error(f"{missing}: {path}")
    return p.read_text(errors="replace")


def parse_figure_line(line):
    """(name, value) of a 'name = value' line as figure_line writes it, or None for any other line;
    raises ValueError where the value is not a finite number."""
    m = _LINE.match(line)
    if not m:
        return None
    name = m.group(1)
    return name, finite_number(m.group(2), f"figure {name}")

