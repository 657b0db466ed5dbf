# ----------------------------------------------------------------------------
# layout_rule_cases.py: the layout-rule tests' GDS cases and their answers
# ----------------------------------------------------------------------------
"""The tests call write_case() into a temporary folder; no GDS is kept in the tree. To run the kit's
KLayout deck on the same cases:  python3 tests/cases/layout_rule_cases.py OUTDIR
writes every case as OUTDIR/NAME.gds (top cell TOP). Sizes in um; 1 nm database unit.

Each case: name -> (shapes, answer). shapes: (layer name, x1, y1, x2, y2) boxes;
answer: {rule: number of violations}, for the rules the case is about.
"""

import sys
from pathlib import Path

import klayout.db as kdb

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "IND": (27, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "TopMetal2": (134, 0),
}

TIE = [("Activ", 0, 0, 1, 1), ("pSD", -0.2, -0.2, 1.2, 1.2)]       # a 1 x 1 um ptap
M1DOT = [("Metal1", -50, -50, -49, -49)]                            # Metal1 present, far away


def _line_pair(layer, width, gap, run, other_w=0.2, length=None):
    """A wide line along x (length `length`), and a neighbour of width other_w above it at
    `gap`, running parallel over `run`."""
    length = run + 2 if length is None else length
    return [(layer, 0, 0, length, width),
            (layer, 1, width + gap, 1 + run, width + gap + other_w)]


CASES = {
    # ---- LU.b: N+ Activ (Activ outside pSD) in PWell within 20 um of a ptap ----
    "lu_19um": (TIE + [("Activ", 1.5, 0, 20, 1)], {"LU.b": 0}),        # far corner 19 um away
    "lu_21um": (TIE + [("Activ", 1.5, 0, 22, 1)], {"LU.b": 1}),        # far corner 21 um away
    "lu_21um_in_nwell": (TIE + [("Activ", 1.5, 0, 22, 1), ("NWell", 1.3, -1, 23, 2)],
                         {"LU.b": 0}),                                 # an ntap, not N+ in PWell
    "lu_tie_in_nwell": (TIE + [("NWell", -1, -1, 2, 2), ("Activ", 3, 0, 4, 1)],
                        {"LU.b": 1}),                                  # p+ in NWell is no tie
    "lu_between_ties": (TIE + [("Activ", 43, 0, 44, 1), ("pSD", 42.8, -0.2, 44.2, 1.2),
                               ("Activ", 1.5, 0, 42.5, 1)], {"LU.b": 1}),  # middle 21.5 um away
    "lu_diag_198": (TIE + [("Activ", 14.5, 14.5, 15, 15)], {"LU.b": 0}),   # far corner 19.8 um
    "lu_diag_205": (TIE + [("Activ", 15, 15, 15.5, 15.5)], {"LU.b": 1}),   # far corner 20.5 um
    # ---- M1.e: > 0.3 um wide, run > 1 um, space 0.22 um ----
    "m1e_space_021": (_line_pair("Metal1", 0.31, 0.21, 2.0), {"M1.e": 1}),
    "m1e_space_022": (_line_pair("Metal1", 0.31, 0.22, 2.0), {"M1.e": 0}),
    "m1e_width_029": (_line_pair("Metal1", 0.29, 0.21, 2.0), {"M1.e": 0}),
    "m1e_run_09": (_line_pair("Metal1", 0.5, 0.21, 0.9), {"M1.e": 0}),
    "m1e_run_11": (_line_pair("Metal1", 0.5, 0.21, 1.1), {"M1.e": 1}),
    "m1e_notch": ([("Metal1", 0, 0, 3, 0.5), ("Metal1", 0, 0.71, 3, 0.91),
                   ("Metal1", 2.8, 0, 3, 0.91)], {"M1.e": 1}),        # a U of one line, 0.21 gap
    # ---- M1.f: width and run > 10 um, space 0.6 um ----
    "m1f_space_05": (_line_pair("Metal1", 10.5, 0.5, 10.5), {"M1.f": 1, "M1.e": 0}),
    "m1f_space_06": (_line_pair("Metal1", 10.5, 0.6, 10.5), {"M1.f": 0}),
    "m1f_run_95": (_line_pair("Metal1", 10.5, 0.5, 9.5), {"M1.f": 0}),
    "m1f_width_99": (_line_pair("Metal1", 9.9, 0.5, 10.5), {"M1.f": 0}),
    # ---- M2.e: > 0.39 um wide, run > 1 um, space 0.24 um ----
    "m2e_width_040": (M1DOT + _line_pair("Metal2", 0.40, 0.23, 2.0), {"M2.e": 1}),
    "m2e_width_038": (M1DOT + _line_pair("Metal2", 0.38, 0.23, 2.0), {"M2.e": 0}),
    # ---- TM2.bR: > 5 um wide, run > 50 um, space 5 um ----
    "tm2_space_49": (M1DOT + _line_pair("TopMetal2", 5.5, 4.9, 51, other_w=2.0), {"TM2.bR": 1}),
    "tm2_space_50": (M1DOT + _line_pair("TopMetal2", 5.5, 5.0, 51, other_w=2.0), {"TM2.bR": 0}),
    "tm2_run_49": (M1DOT + _line_pair("TopMetal2", 5.5, 4.9, 49, other_w=2.0), {"TM2.bR": 0}),
    "tm2_width_49": (M1DOT + _line_pair("TopMetal2", 4.9, 4.9, 51, other_w=2.0), {"TM2.bR": 0}),
}

# the layers that the bench needs, for the cases that go through the bench whole
BENCH_BASE = TIE + [("Activ", 1.5, 0, 10, 1), ("Metal1", 0, 3, 5, 3.5)]


def write_gds(path, shapes, top="TOP"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, x1, y1, x2, y2 in shapes:
        idx = layout.layer(*LAYERS[name])
        cell.shapes(idx).insert(kdb.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def write_case(folder, name):
    shapes, answer = CASES[name]
    return write_gds(Path(folder) / f"{name}.gds", shapes), answer


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: layout_rule_cases.py OUTDIR")
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for case in CASES:
        print(write_case(out, case)[0])
