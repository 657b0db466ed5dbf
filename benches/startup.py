#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# startup.py: the start-up bench: search, then t90 transients
# ----------------------------------------------------------------------------
"""Start-up bench of Hurvo at one corner: time to 90 % of the settled amplitude from power-up.

Run by the sign-off once for each corner and sample (command bench), in two steps on the whole macro
with its bench loads (LO stand-ins, tester loads, VTUNE network), test path off.

1. Search (.ac at the DC operating point, no transient). At the settled point (power-on phases
   over, IREF 50 uA) the admittance Y = G + jB across LOP-LON of the tank with the active core is
   read at each setting of the grid: band 0 over VTUNE 0.20 to 0.90 V on a 0.05 V grid, through the
   turbo source's transition (it adds current from about 0.45 V down to 0.25 V at typical), and the
   ends (0.20, 0.90 V) of bands 1, 2 and 3. At f0, where B rises through zero, the oscillation's
   envelope grows as exp(sigma t) with sigma = -G / (dB/domega) (python/hurvo tank.start_growth).
   The bench prints the settings ranked by sigma, slowest first.
2. Transients from the VDD ramp at the search's slowest setting and at the extremes (band 0 and
   band 3 at VTUNE 0.20 and 0.90 V), and the IREF-late run.

Why the search's slowest setting and the extremes bound the worst start-up. t90 is the bias settle,
then the growth from noise, then the amplitude's rise with the tail current to where it settles.
The settle (the sequencer's phases, the replica slewing the tail mirror's gate, the tail current's
rise) is the same at every setting: no band bit or VTUNE reaches the sequencer, the replica or the
mirror, and the turbo's share of the current (at most a tenth) rides on the same mirror. What the
setting changes is the start and the growth. Where the small-signal margin is least (at typical
and fast inside band 0, just above the turbo's range, not at a tuning end) the oscillation grows
slowest once started: the search finds that setting at the settled point, and it is run. The rest is
large-signal and the settle's own state (the varactors' C over the swing and while the settle
biases them, the current limit, the amplitude at which the envelope settles), which a small-signal
rate at the settled point does not see and which moves t90 most at the ends of the tuning range
and of the bands: the four extremes are run for that. Run at every setting of band 0 and at band
3's ends (typical), t90 rises with VTUNE to its worst at band 0, 0.90 V; in the bench's runs at
the three corners the worst t90 is at that extreme, and the search's slowest lies 1.4 to 8.7 ns
under it (docs/design-notes.md: the start-up bench's transients).

Each transient: VDD ramps 0 to VDD in 20 ns, IREF present from the start. Nothing kicks the tank:
its own noise current (4kT/Rp at Rp = 300 Ohm at f0, seeded trrandom in 40 ps steps, from t = 0) starts
it. t90 runs from VDD reaching 90 % to the per-cycle envelope entering and staying within 90 % of
the amplitude settled over the last fifth of the 250 ns run (python/hurvo startup_t90). A run that
never starts, or is still moving at its end, shows no t90 inside the run (startup_t90 gives the
run's length) and fails the bench: a 250 ns run cannot show such a start within the 500 ns limit. The late run takes IREF 1 us
after VDD (at band 0, VTUNE 0.55 V); its t90 counts from IREF reaching 90 % (the power-on settle
must start on the reference current, not on VDD alone), and its noise current starts with IREF.
In the microsecond before, the macro is quiet and the noise source idle, so the step may grow to
1 ns; from IREF's arrival the noise source's 40 ps breakpoints and the truncation error bound it,
as in the other runs (largest step 20 ps). The transients solve with KLU (they run no .noise).

Prints the ranking, t90_ns once a transient (the worst counts), the worst transient's setting, and
t90_late_ns; each run's solver counts (ngspice rusage) as comment lines.
"""
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro  # noqa: E402
from scipy.constants import Boltzmann as K_B  # noqa: E402

sys.path.insert(0, str(macro.ROOT / "python"))
from hurvo import figure_line, read_wrdata, startup_t90, worst_index  # noqa: E402
from hurvo.tank import start_growth  # noqa: E402

T_RUN = 250e-9        # the settled amplitude is read over its last fifth (200 to 250 ns); against 300 ns
                      # runs every t90 moved by 1.3 ns or less at the three corners (worst: slow, 136.1
                      # against 135.7 ns), where a 200 ns run moved the slow corner's worst by 5 ns
T_LATE = 1.0e-6       # IREF arrives this long after VDD in the late run
# The tank's own noise current: trrandom holds each gaussian draw for TS_NOISE, so its density is
# 2 sigma^2 TS_NOISE sinc^2(pi f TS_NOISE); sigma gives 4kT/Rp (300 Ohm, 300 K) at 2.45 GHz. Each step is a
# breakpoint that costs the solver about five points: 40 ps steps (sinc^2 0.97 at f0, taken into
# sigma) take 0.77 x the iterations of 20 ps ones, and t90 came out 100.29 against 100.38 ns
# (typical, band 0, VTUNE 0.90 V, scratch runs of this deck).
TS_NOISE = 40e-12
_X = math.pi * 2.45e9 * TS_NOISE
SIGMA_NOISE = math.sqrt(4 * K_B * 300.0 / 300.0 / (2 * TS_NOISE * (math.sin(_X) / _X) ** 2))
# The runs from the VDD ramp: a trrandom current source with no delay, whose steps fall on VDD's corners
NOISE = f"from 0\ninz LOP LON trrandom(2 {TS_NOISE:.4g} 0 {SIGMA_NOISE:.4g} 0)\n"
# In the late run the noise starts half a step after IREF starts to rise, so that none of its breakpoints
# falls on IREF's corners (a pair of breakpoints 1e-21 s apart stopped the run: timestep too small). A
# trrandom current source given a delay draws once and then holds; a trrandom voltage source draws every
# step after its delay, the same draws: so 1 V of it into SIGMA_NOISE in S across the tank.
NOISE_LATE = (f"from IREF's arrival\nvnz nz 0 trrandom(2 {TS_NOISE:.4g} {T_LATE + 10e-12:.6g} 1 0)\n"
              f"gnz LOP LON nz 0 {SIGMA_NOISE:.4g}\n")
T_MAX = "20p"         # the transients' largest step
T_MAX_QUIET = "1n"    # in the late run, where the noise source starts at IREF's arrival
LATE = (0, 0.55)      # setting of the late run
EXTREMES = [(0, 0.20), (0, 0.90), (3, 0.20), (3, 0.90)]
# the search's grid, one deck a group (each deck holds its band bits; VTUNE is altered in it)
SEARCH = [(0, tuple(round(0.20 + 0.05 * k, 2) for k in range(15))),
          (1, (0.20, 0.90)), (2, (0.20, 0.90)), (3, (0.20, 0.90))]
AC = "lin 461 1.5e9 3.8e9"    # 5 MHz steps over every band's range

SEARCH_DECK = """* hurvo start-up search: band {band}, VTUNE {vts} V, .op and .ac at the settled point
{includes}.param vt={vt0} b1={b1} b0={b0}
* supplies and bench pins: settled DC (IREF 50 uA; the sequencer's phases are over at DC)
{pins}{macro}* differential test current, +1 A (AC) into LOP: Y = 1 / (V(LOP) - V(LON))
iac LON LOP dc 0 ac 1
.control
set num_threads=1
save v(lop) v(lon)
{runs}rusage totiter
.endc
.end
"""

SEARCH_RUN = """alter vts dc = {vt}
ac {ac}
let yd = 1/(v(lop) - v(lon))
let yr = real(yd)
let yi = imag(yd)
wrdata {out} yr yi
destroy all
"""

DECK = """* hurvo start-up: band {band}, VTUNE {vt} V{late_note}
{includes}.param vt={vt} b1={b1} b0={b0}
* supply ramp 0 to VDD in 20 ns; static pins follow it through 1 kOhm
vsup VDD 0 pwl(0 0 20n {{vdd}})
vlo VDDLO 0 pwl(0 0 20n {{vdd}})
{iref}
vts VTSRC 0 {{vt}}
vb1 b1s 0 pwl(0 0 20n {{b1*vdd}})
rb1 b1s BAND1 1k
vb0 b0s 0 pwl(0 0 20n {{b0*vdd}})
rb0 b0s BAND0 1k
rte TEST_EN 0 1k
{macro}* the tank's own noise current, 4kT/Rp at Rp = 300 Ohm at f0 (40 ps steps), {noise}* a transient only (no .noise): the KLU solver
.options klu
.control
set num_threads=1
save v(lop) v(lon) v({refnode})
tran 5p {t_stop} 0 {t_max}
rusage totiter traniter tranpoints accept rejected trantime
let vd = v(lop) - v(lon)
let rf = v({refnode})
* onto a uniform 5 ps grid (the solver's own points may repeat a time at a breakpoint)
linearize rf vd
wrdata {out} rf vd
.endc
.end
"""

# ngspice's rusage lines, e.g. "Transient timepoints = 61234"
RUSAGE = {"totiter": "Total iterations", "traniter": "Transient iterations",
          "tranpoints": "Transient timepoints", "accept": "Accepted timepoints",
          "rejected": "Rejected timepoints", "trantime": "Transient analysis time"}


def solver_counts(text):
    """The rusage counts that a run's log holds, as {key: value}."""
    out = {}
    for key, label in RUSAGE.items():
        m = re.search(rf"^\s*{label}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if m:
            out[key] = float(m.group(1))
    return out


def counts_text(name, c):
    parts = [f"{int(c[k])} {k}" for k in ("tranpoints", "accept", "rejected", "traniter", "totiter") if k in c]
    if "trantime" in c:
        parts.append(f"trantime {c['trantime']:.1f} s")
    return f"* {name}: " + (", ".join(parts) if parts else "no solver counts in the log")


def mv(vt):
    return f"{int(round(vt * 1000)):03d}"


def run_search(workdir, env, band, vts):
    """One search deck: the .ac at each VTUNE of one band; [(band, vt, Growth)], and its counts line."""
    b1, b0 = macro.band_bits(band)
    name = f"su_search_b{band}_v{mv(vts[0])}"
    outs = [workdir / f"su_ac_b{band}_v{mv(v)}.txt" for v in vts]
    runs = "".join(SEARCH_RUN.format(vt=v, ac=AC, out=o) for v, o in zip(vts, outs))
    deck = SEARCH_DECK.format(band=band, vts=" ".join(f"{v:.2f}" for v in vts), vt0=vts[0], b1=b1, b0=b0,
                              includes=macro.includes(env), pins=macro.PINS, macro=macro.MACRO, runs=runs)
    _, text = macro.run_deck(workdir, name, deck, [], with_text=True)
    res = []
    for v, o in zip(vts, outs):
        f, y = read_wrdata(o)
        res.append((band, v, start_growth(f, y[0], y[1])))
    c = solver_counts(text)
    return res, f"* {name}: {int(c['totiter'])} totiter" if "totiter" in c else f"* {name}: no counts"


def run_setting(workdir, env, band, vt, late=False):
    """One transient; (t90 in s, its counts line)."""
    b1, b0 = macro.band_bits(band)
    name = f"su_b{band}_v{mv(vt)}" + ("_late" if late else "")
    if late:
        # IREF switched on at T_LATE; the reference column marks its arrival (for t90's start)
        iref = (f"iref IREF 0 pwl(0 0 {T_LATE:.4g} 0 {T_LATE + 1e-9:.4g} 50u)\n"
                f"vref ref 0 pwl(0 0 {T_LATE:.4g} 0 {T_LATE + 1e-9:.4g} 1)")
        noise, t_stop, refnode, t_max = NOISE_LATE, f"{T_LATE + T_RUN:.4g}", "ref", T_MAX_QUIET
    else:
        iref = "iref IREF 0 dc 50u"
        noise, t_stop, refnode, t_max = NOISE, f"{T_RUN:.4g}", "vdd", T_MAX
    deck = DECK.format(band=band, vt=vt, b1=b1, b0=b0, includes=macro.includes(env), macro=macro.MACRO,
                       iref=iref, refnode=refnode, noise=noise, t_stop=t_stop, t_max=t_max,
                       out=workdir / f"{name}.txt", late_note=", IREF 1 us after VDD" if late else "")
    _, text = macro.run_deck(workdir, name, deck, [], with_text=True)
    t, y = read_wrdata(workdir / f"{name}.txt")
    ref, vd = y[0], y[1]
    if late:
        # measure from IREF's arrival: drop what lies before it
        keep = t >= T_LATE - 5e-9
        t, ref, vd = t[keep], ref[keep], vd[keep]
    t90 = startup_t90(t, vd, ref)
    if t90 >= float(t[-1] - t[0]):
        raise RuntimeError(f"{name}: no settled oscillation inside the run (t90 not found); see {name}.txt")
    return t90, counts_text(name, solver_counts(text))


def main():
    env, workdir = macro.environment()
    lines = ["* start-up figures (t90 from VDD at 90 %, or from IREF in the late run)"]

    # 1. the search: growth rate at every setting of the grid, slowest first
    found = macro.run_all(SEARCH, lambda band, vts: run_search(workdir, env, band, vts))
    points = [p for band, vts in SEARCH for p in found[(band, vts)][0]]
    ranked = sorted(points, key=lambda p: p[2].sigma_per_s)
    lines.append("* search (.ac at the settled point): settings by growth rate sigma = -G / (dB/domega), slowest first")
    for k, (b, v, g) in enumerate(ranked, start=1):
        rate = (f"sigma {g.sigma_per_s * 1e-9:.4f} /ns (1/sigma {1e9 / g.sigma_per_s:.3f} ns)"
                if g.sigma_per_s > 0 else f"no growth (sigma {g.sigma_per_s * 1e-9:.4f} /ns)")
        lines.append(f"* rank {k:2d}: band {b} VTUNE {v:.2f} V: f0 {g.f0_hz / 1e6:.1f} MHz,"
                     f" G {g.g_s * 1e3:.3f} mS, dB/domega {g.dbdw_f * 1e12:.3f} pF, {rate}")
    i = worst_index([p[2].sigma_per_s for p in points], "min")
    slow = (points[i][0], points[i][1])
    lines.append(figure_line("growth_min_per_ns", points[i][2].sigma_per_s * 1e-9))
    lines.append(figure_line("growth_worst_band", slow[0]))
    lines.append(figure_line("growth_worst_vtune", slow[1]))
    lines += [found[(band, vts)][1] for band, vts in SEARCH]

    # 2. transients: the slowest setting, the extremes, and the late run (first: the longest)
    settings = EXTREMES + ([slow] if slow not in EXTREMES else [])
    jobs = [(LATE[0], LATE[1], True)] + [(b, v, False) for b, v in settings]
    res = macro.run_all(jobs, lambda b, v, late: run_setting(workdir, env, b, v, late))
    t90 = []
    for b, v in settings:
        t, counts = res[(b, v, False)]
        t90.append(t)
        why = ", ".join(w for w, on in (("extreme", (b, v) in EXTREMES), ("the search's slowest", (b, v) == slow)) if on)
        lines.append(f"* band {b} VTUNE {v:.2f} V ({why}): t90 {t * 1e9:.1f} ns")
        lines.append(figure_line("t90_ns", t * 1e9))
        lines.append(counts)
    i = worst_index(t90, "max")
    lines.append(figure_line("t90_worst_band", settings[i][0]))
    lines.append(figure_line("t90_worst_vtune", settings[i][1]))
    t_late, counts = res[(LATE[0], LATE[1], True)]
    lines.append(figure_line("t90_late_ns", t_late * 1e9))
    lines.append(counts)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
