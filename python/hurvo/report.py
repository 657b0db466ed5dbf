"""Figure lines as the benches print them: "name = value"."""

from __future__ import annotations

import math
import re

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


def parse_figure_line(line):
    """(name, value) of a 'name = value' line as figure_line writes it, or None for any other line;
    raises ValueError where the value is not a finite number."""
    m = _LINE.match(line)
    if not m:
        return None
    name, raw = m.group(1), m.group(2)
    try:
        x = float(raw)
    except ValueError:
        raise ValueError(f"figure {name}: {raw!r} is not a number") from None
    if not math.isfinite(x):
        raise ValueError(f"figure {name} is not finite: {raw!r}")
    return name, x

