#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# coverage.py: band coverage from each band's two ends (crossings of the ranges)
# ----------------------------------------------------------------------------
"""Band coverage of Hurvo at one corner, from the transient alone.

The sweep bench reads band coverage at the three corners from its 20 full points. At a crossing of
the specification's ranges (signoff/hurvo_crossing.toml, benches/crossings.toml) this bench reads
the same figure from eight short runs: each band at the two ends of the tuning range, VTUNE 0.2 and
0.9 V, where its frequency is lowest and highest (the sweep's Kvco, the slope between neighbouring
tuning points, is positive at every point of the three corners). Each run is the model bench's transistor point
(benches/model.py run_tran_point): the whole macro with its bench loads, 28 ns from the settled
operating point after a 1 ns kick, the frequency over the sweep's first window (20 to 28 ns).

Prints f0_mhz once a point and cover_margin_mhz, the smallest clearance from a band's edge with
which some band reaches every frequency of 2.400 to 2.497 GHz (python/hurvo/tank.py, the sweep's
measure). A run that fails gives no figure.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro  # noqa: E402
import model  # noqa: E402

sys.path.insert(0, str(macro.ROOT / "python"))

from hurvo import figure_line  # noqa: E402
from hurvo.tank import cover_margin_hz  # noqa: E402

BANDS = (0, 1, 2, 3)
ENDS = (0.2, 0.9)


def main():
    env, workdir = macro.environment()
    points = [(b, v) for b in BANDS for v in ENDS]
    res = macro.run_all(points, lambda b, v: model.run_tran_point(b, v, workdir, env))
    lines, ranges = [], []
    for b in BANDS:
        f = [res[(b, v)]["f0"] for v in ENDS]
        ranges.append((min(f), max(f)))
        for v, fv in zip(ENDS, f):
            lines.append(f"* band {b}, VTUNE {v:.2f} V: f0 {fv / 1e6:.1f} MHz")
            lines.append(figure_line("f0_mhz", fv / 1e6))
    lines.append(figure_line("cover_margin_mhz", cover_margin_hz(ranges, *model.COVER) / 1e6))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
