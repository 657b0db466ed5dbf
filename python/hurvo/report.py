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
