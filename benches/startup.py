#!/usr/bin/env python3
"""Start-up bench of Hurvo at one corner: time to 90 % of the settled amplitude from power-up.

Run by the sign-off once for each corner and sample (command bench). Each setting is one
transient of the whole macro with its bench loads (LO stand-ins, tester loads, VTUNE network),
test path off, from VDD ramping 0 to VDD in 20 ns, with IREF present from the start. Nothing
kicks the tank: the tank's own noise current (4kT/Rp at Rp = 300 Ohm, seeded trrandom in 20 ps
steps) starts it. t90 runs from VDD reaching 90 % to the per-cycle envelope entering and staying
within 90 % of the amplitude settled over the last fifth of the run (python/hurvo startup_t90);
a run that never starts, or is still moving at its end, gives its own length.

Settings (R6): band 0 over VTUNE on a 0.05 V grid through the turbo source's transition (it adds
current from about 0.45 V down to 0.25 V at typical), and the ends of bands 0 and 3.
One more run takes IREF late: VDD up from 0, IREF switched on 1 us later; its t90 counts from IREF
reaching 90 % (the power-on settle must start on the reference current, not on VDD alone).
Prints t90_ns for every setting (the worst counts), the worst setting, and t90_late_ns.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro  # noqa: E402

sys.path.insert(0, str(macro.ROOT / "python"))
from hurvo import figure_line, read_wrdata, startup_t90, worst_index  # noqa: E402

T_RUN = 300e-9        # covers the power-on settle (hurvo_seq: PON2 ends about 280 ns after VDD at typical),
                      # so the settled amplitude (last fifth) is read with the filter holding the mirror gate
T_LATE = 1.0e-6        # IREF arrives this long after VDD in the late run
SETTINGS = [(0, v) for v in (0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.90)] + [(3, 0.20), (3, 0.90)]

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
{macro}* the tank's own noise current, 4kT/Rp at Rp = 300 Ohm (20 ps steps: 1.17 uA), from {t_noise}
inz LOP LON trrandom(2 20p {t_noise} 1.17u 0)
.control
set num_threads=1
save v(lop) v(lon) v({refnode})
tran 5p {t_stop} 0 20p
let vd = v(lop) - v(lon)
let rf = v({refnode})
* onto a uniform 5 ps grid (the solver's own points may repeat a time at a breakpoint)
linearize rf vd
wrdata {out} rf vd
.endc
.end
"""


def run_setting(workdir, env, band, vt, late=False):
    b1, b0 = macro.band_bits(band)
    name = f"su_b{band}_v{int(round(vt * 1000)):03d}" + ("_late" if late else "")
    if late:
        # IREF switched on at T_LATE; the reference column marks its arrival (for t90's start)
        iref = (f"iref IREF 0 pwl(0 0 {T_LATE:.4g} 0 {T_LATE + 1e-9:.4g} 50u)\n"
                f"vref ref 0 pwl(0 0 {T_LATE:.4g} 0 {T_LATE + 1e-9:.4g} 1)")
        t_noise, t_stop, refnode = f"{T_LATE:.4g}", f"{T_LATE + T_RUN:.4g}", "ref"
    else:
        iref = "iref IREF 0 dc 50u"
        t_noise, t_stop, refnode = "0", f"{T_RUN:.4g}", "vdd"
    deck = DECK.format(band=band, vt=vt, b1=b1, b0=b0, includes=macro.includes(env), macro=macro.MACRO,
                       iref=iref, refnode=refnode, t_noise=t_noise, t_stop=t_stop, out=workdir / f"{name}.txt",
                       late_note=", IREF 1 us after VDD" if late else "")
    macro.run_deck(workdir, name, deck, [])
    t, y = read_wrdata(workdir / f"{name}.txt")
    ref, vd = y[0], y[1]
    if late:
        # measure from IREF's arrival: drop what lies before it
        keep = t >= T_LATE - 5e-9
        t, ref, vd = t[keep], ref[keep], vd[keep]
    return startup_t90(t, vd, ref)


def main():
    env, workdir = macro.environment()
    jobs = [(b, v, False) for b, v in SETTINGS] + [(0, 0.55, True)]
    res = macro.run_all(jobs, lambda b, v, late: run_setting(workdir, env, b, v, late))
    lines = ["* start-up figures (schematic; t90 from VDD at 90 %, or from IREF in the late run)"]
    t90 = []
    for b, v in SETTINGS:
        t = res[(b, v, False)]
        t90.append(t)
        lines.append(f"* band {b} VTUNE {v:.2f} V: t90 {t * 1e9:.1f} ns")
        lines.append(figure_line("t90_ns", t * 1e9))
    i = worst_index(t90, "max")
    lines.append(figure_line("t90_worst_band", SETTINGS[i][0]))
    lines.append(figure_line("t90_worst_vtune", SETTINGS[i][1]))
    lines.append(figure_line("t90_late_ns", res[(0, 0.55, True)] * 1e9))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
