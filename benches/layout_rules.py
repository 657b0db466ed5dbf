#!/usr/bin/env python3
"""Layout-rule bench: LU.b and the wide-line spacing rules on a GDS, measured by python/hurvo.

Usage: python3 benches/layout_rules.py GDS [TOPCELL]
Prints "lu_b_violations = N" and "wide_space_violations = N", then one comment line a violation
(rule, layer, place in um, measured value). A missing or unreadable GDS, a missing top cell (or
several top cells and none named) or a missing layer that a rule needs (Activ and pSD for LU.b,
Metal1 for the spacing rules) prints its reason on stderr, no figure, and exits 2.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from hurvo.layout_rules import (LayoutError, load, lu_b_violations,  # noqa: E402
                                wide_space_violations)
from hurvo.report import figure_line  # noqa: E402


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        layout, cell = load(argv[1], argv[2] if len(argv) == 3 else None)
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
