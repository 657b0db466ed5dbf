# ----------------------------------------------------------------------------
# test_layout_rules.py: LU.b and wide-line spacing on small GDS cases
# ----------------------------------------------------------------------------
"""python/hurvo/layout_rules.py and benches/layout_rules.py on small GDS cases with known answers,
drawn at test time by tests/cases/layout_rule_cases.py.

The kit's own KLayout deck was run on every case (written by `python3
tests/cases/layout_rule_cases.py OUTDIR`) with `python3 run_drc.py --path=CASE.gds --topcell=TOP
--mp=1 --table=latchup --table=metal1 --table=metaln --table=topmetal2 --no_density --no_offgrid
--no_angle` (the klayout 0.30.8 binary, recommended rules on):
  - spacing (M1.e, M1.f, M2.e, TM2.bR): it agrees on every case (the same violations, no other
    in those tables). Its messages print half the width limit ("wider than 0.15 um" for M1.e),
    a slip in the text only; TM2.bR runs only with the recommended rules.
  - LU.b: it agrees on lu_19um, lu_21um_in_nwell, lu_tie_in_nwell and lu_diag_198, and passes
    lu_21um, lu_between_ties and lu_diag_205. The kit's deck is wrong there: it flags only an N+
    shape that does not touch a tie's 20 um reach at all (not_interacting), so an N+ area with one
    end near a tie passes however far its other end lies, while the rule asks that any portion of
    N+Activ lie within 20 um of a tie. This measurement flags the uncovered part.
"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db  # noqa: E402,F401  (the PyPI package klayout; a missing module fails, not skips)

from hurvo.layout_rules import (LayoutError, load, lu_b_violations,  # noqa: E402
                                wide_space_violations)

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))
from layout_rule_cases import (BENCH_BASE, CASES, write_case, write_gds)  # noqa: E402

BENCH = ROOT / "benches" / "layout_rules.py"


def measure(path):
    layout, cell = load(path)
    out = []
    for fn in (lu_b_violations, wide_space_violations):
        try:
            out += fn(layout, cell)
        except LayoutError:     # a case about one rule lacks the other rule's layers
            pass
    return out


@pytest.mark.parametrize("name", sorted(CASES))
def test_case_answer(tmp_path, name):
    path, answer = write_case(tmp_path, name)
    found = measure(path)
    for rule, count in answer.items():
        assert sum(v.rule == rule for v in found) == count, [v.line() for v in found]


@pytest.mark.parametrize("name, rule, value, place", [
    ("lu_21um", "LU.b", 21.0, (22.0, None)),
    ("lu_between_ties", "LU.b", 21.0, (22.0, None)),
    ("lu_diag_205", "LU.b", math.hypot(14.5, 14.5), (15.5, 15.5)),
    ("m1e_space_021", "M1.e", 0.21, (None, 0.415)),
    ("m1f_space_05", "M1.f", 0.50, (None, 10.75)),
    ("m2e_width_040", "M2.e", 0.23, (None, 0.515)),
    ("tm2_space_49", "TM2.bR", 4.90, (None, 7.95)),
])
def test_measured_value_and_place(tmp_path, name, rule, value, place):
    (v,) = [v for v in measure(write_case(tmp_path, name)[0]) if v.rule == rule]
    assert v.value_um == pytest.approx(value, abs=2e-3)
    for got, want in zip((v.x_um, v.y_um), place):
        if want is not None:
            assert got == pytest.approx(want, abs=2e-3)


def test_no_tie_at_all(tmp_path):
    path = write_gds(tmp_path / "bare.gds", [("Activ", 0, 0, 1, 1), ("pSD", 5, 5, 6, 6)])
    (v,) = lu_b_violations(*load(path))
    assert v.value_um == math.inf


# ---- the bench ----

def bench(*args):
    return subprocess.run([sys.executable, str(BENCH), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line
                and not line.startswith("#"))


def test_bench_counts(tmp_path):
    shapes = BENCH_BASE + [("Activ", 1.5, 5, 22, 6)] + CASES["m1e_space_021"][0]
    path = write_gds(tmp_path / "both.gds", shapes)
    r = bench(path, "TOP")
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout) == {"lu_b_violations": "1", "wide_space_violations": "1"}
    comments = [line for line in r.stdout.splitlines() if line.startswith("# LU.b")
                or line.startswith("# M1.e")]
    assert len(comments) == 2


def test_bench_clean(tmp_path):
    r = bench(write_gds(tmp_path / "clean.gds", BENCH_BASE))
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout) == {"lu_b_violations": "0", "wide_space_violations": "0"}


def _fails(r):
    assert r.returncode != 0
    assert figures(r.stdout) == {}


def test_bench_missing_file(tmp_path):
    _fails(bench(tmp_path / "none.gds"))


def test_bench_garbled_file(tmp_path):
    good = write_gds(tmp_path / "good.gds", BENCH_BASE).read_bytes()
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(good[:40] + b"\xff" * 20 + good[60:])
    _fails(bench(bad))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(good[:len(good) // 2])
    _fails(bench(cut))
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    _fails(bench(text))


def test_bench_missing_topcell(tmp_path):
    _fails(bench(write_gds(tmp_path / "t.gds", BENCH_BASE), "NOPE"))


@pytest.mark.parametrize("drop", ["Activ", "pSD", "Metal1"])
def test_bench_missing_layer(tmp_path, drop):
    shapes = [s for s in BENCH_BASE if s[0] != drop]
    _fails(bench(write_gds(tmp_path / "t.gds", shapes)))


def test_library_refuses_bad_files(tmp_path):
    with pytest.raises(LayoutError):
        load(tmp_path / "none.gds")
    (tmp_path / "x.gds").write_bytes(b"\x00\x06\x00\x02\x00\x07garbage")
    with pytest.raises(LayoutError):
        load(tmp_path / "x.gds")
