#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_rules.py: bench of LU.b and wide-line spacing on a GDS
# ----------------------------------------------------------------------------
"""The rules are measured by python/hurvo/layout_rules.py.

Usage: python3 benches/layout_rules.py GDS [TOPCELL]
Under the sign-off, the cell measured is the one that $SIGNOFF_NETLIST defines (its extraction):
the GDS must hold a cell of that name with a label for each of the netlist's ports, so that the
figures belong to the layout that the other benches simulate. Prints "lu_b_violations = N" and "wide_space_violations = N", then one comment line a violation
(rule, layer, place in um, measured value). A missing or unreadable GDS, a missing top cell (or
several top cells and none named) or a missing layer that a rule needs (Activ and pSD for LU.b,
Metal1 for the spacing rules) prints its reason on stderr, no figure, and exits 2.
"""
import os
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from hurvo.layout_rules import (LayoutError, load, lu_b_violations,  # noqa: E402
                                wide_space_violations)
from hurvo.report import figure_line  # noqa: E402


def netlist_cell(path):
    """(name, ports) of the last .subckt in the netlist that the sign-off hands the bench."""
    found = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            found = (words[1], words[2:])
    if found is None:
        raise LayoutError(f"{path}: no .subckt")
    return found


def check_labels(layout, cell, ports):
    """Every port of the netlist is a text somewhere in the cell's own shapes."""
    texts = set()
    for li in layout.layer_indexes():
        for shape in cell.shapes(li).each(kdb.Shapes.STexts):
            texts.add(shape.text.string)
    missing = [p for p in ports if p not in texts]
    if missing:
        raise LayoutError(f"cell {cell.name} has no label for port(s) {' '.join(missing)} of the netlist")


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        top = argv[2] if len(argv) == 3 else None
        ports = None
        if os.environ.get("SIGNOFF_NETLIST"):
            name, ports = netlist_cell(os.environ["SIGNOFF_NETLIST"])
            if top is not None and top != name:
                raise LayoutError(f"top cell {top} is not the netlist's cell {name}")
            top = name
        layout, cell = load(argv[1], top)
        if ports is not None:
            check_labels(layout, cell, ports)
        lu = lu_b_violations(layout, cell)
        ws = wide_space_violations(layout, cell)
    except LayoutError as exc:
        print(f"layout_rules: {exc}", file=sys.stderr)
        return 2
    print(f"# {argv[1]}, top cell {cell.name}")
    print(figure_line("lu_b_violations", len(lu)))
    print(figure_line("wide_space_violations", len(ws)))
    for v in lu + ws:
        print(f"# {v.line()}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
