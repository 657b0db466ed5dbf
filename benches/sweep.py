#!/usr/bin/env python3
"""Sweep bench of Hurvo at one corner: 4 bands x 5 tuning voltages.

Run by the sign-off once for each corner and sample (command bench): it writes one ngspice deck a
point from $SIGNOFF_HEADER (corner, seed) and $SIGNOFF_NETLIST (the leaf cells), runs them, and
prints its figures as "name = value" lines.

Each point, on the whole macro with its bench loads (LO stand-ins, tester loads, VTUNE network):
  1. transient of 60 ns from the settled operating point, started by a 1 ns kick current across
     the tank plus the tank's own noise current (seeded trrandom): frequency and differential
     amplitude over the last 25 ns, detector reading at the end;
  2. .noise at the mid-swing (DC) operating point with the gain cell on: the noise current at the
     tank at f0 (all devices, referred to a differential current across LOP-LON), the tail node's
     noise current at 2 f0 and at the offset, and the FM noise of the Kvco-weighted sum of the
     varactor slices' control voltages at the offset;
  3. .ac of the active circuit at that operating point: its resonance moved by 20 uA more into
     the tail node (frequency pushing) and by each varactor slice's tuning voltage alone (that
     slice's share of Kvco);
  4. .ac of the tank with the gain cell off (IREF = 0): parallel loss Rp and Q at resonance.
The Leeson estimate (python/hurvo) combines them; Kvco is the local slope between neighbouring
tuning points of the same band. Figures are from the schematic until the core is drawn.
"""
import math
import sys
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann as K_B

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro  # noqa: E402

sys.path.insert(0, str(macro.ROOT / "python"))

from hurvo import (amplitude_vpp, det_err_pct, figure_line, flatness_db, kvco,  # noqa: E402
                   phase_noise, read_wrdata, worst, zero_cross_frequency)
from hurvo.leeson import fm_density_csd  # noqa: E402
from hurvo.tank import cover_margin_hz, peak_frequency, tank_rp_q  # noqa: E402

BANDS = (0, 1, 2, 3)
VTUNES = (0.2, 0.375, 0.55, 0.725, 0.9)
OFFSET_HZ = 1e6
T_RUN = 60e-9           # transient length of a point (the kick starts it near its amplitude)
T_MEAS = 25e-9          # frequency and amplitude over the last 25 ns

# Nets of the core that the estimate reads (see the header of spice/hurvo_core.spice).
CORE = "xdut.xcore"
TAIL_NODE = f"{CORE}.tail"
# The gates of each slice, LOP half and LON half (the control node of every slice is VTUNE).
SLICES = [(f"{CORE}.xvar.gp{h}", f"{CORE}.xvar.gn{h}") for h in (1, 2, 3)]

DECK = """* hurvo sweep point: band {band}, VTUNE {vt} V
{includes}.param vt={vt} b1={b1} b0={b0}
* supplies and bench pins: settled DC (the operating point is the start of the transient)
vsup VDD 0 {{vdd}}
vlo VDDLO 0 {{vdd}}
iref IREF 0 dc 50u
vts VTSRC 0 {{vt}}
vb1 b1s 0 {{b1*vdd}}
rb1 b1s BAND1 1k
vb0 b0s 0 {{b0*vdd}}
rb0 b0s BAND0 1k
rte TEST_EN 0 1k
{macro}* start: a 1 ns kick across the tank, and the tank's own noise current, 4kT/Rp at Rp = 300 Ohm
* (20 ps steps: sigma = sqrt(4kT/Rp / (2 x 20 ps)) = 1.17 uA)
ikick LOP LON pulse(0 0.6m 0.2n 0.1n 0.1n 1n 1)
inz LOP LON trrandom(2 20p 0 1.17u 0)
* small-signal probes (0 A DC): differential current across the tank, current into the tail node,
* and currents into each varactor slice's gates (both halves), which move that slice alone
iac LOP LON dc 0 ac 1
itp 0 {tail} dc 0 ac 1
{slice_probes}
* each varactor slice's tuning voltage, both halves summed: u_h = sum (V(gate) - V(VTUNE))
{slice_sums}
.control
set num_threads=1
save v(lop) v(lon) v(det) v(detref)
tran 5p {trun} 0 5p
let vd = v(lop) - v(lon)
let rdg = v(det) - v(detref)
* onto a uniform 5 ps grid (the solver's own points may repeat a time at a breakpoint)
linearize vd rdg
wrdata {out}.tran vd rdg
setplot tran1
* every later analysis saves all its outputs
delete all
meas tran ta when vd=0 rise=1 from={tm0}
meas tran tb when vd=0 rise=21 from={tm0}
let ff = 20/(tb-ta)
* analysis frequencies live in the const plot, which every later plot sees
setplot const
let f0 = tran1.ff
let f2 = 2*f0
let fa = 0.7*f0
let fb = 1.3*f0
let fc = 0.95*f0
let fd = 1.05*f0
echo "f0_hz = $&f0"
op
{noise_runs}
ac lin 601 $&fa $&fb
let z = mag(v(lop)-v(lon))
wrdata {out}.ac0 z
alter itp dc=20u
op
ac lin 601 $&fa $&fb
let z = mag(v(lop)-v(lon))
wrdata {out}.acp z
alter itp dc=0
{slice_runs}
alter iref dc=0
op
ac lin 601 $&fa $&fb
let z = mag(v(lop)-v(lon))
wrdata {out}.ac z
.endc
.end
"""


# Tail noise converted to a noise current into the tank: at 2 f0 the switching pair mixes the
# tail current with its fundamental (a square wave's 4/pi), so a tail component at 2 f0 + df lands
# at f0 + df with an amplitude of 2/pi of itself, of which half is phase modulation:
# S_i,tank = (2/pi)^2 / 2 x S_tail(2 f0).
K_TAIL_2F0 = (2 / math.pi) ** 2 / 2
# Tail noise at the offset moves f0 through frequency pushing: K_I = df0/dItail from two .ac
# resonances of the active circuit at the operating point, with 20 uA more into the tail node the
# second time; its FM density K_I^2 S_tail(df) adds to the varactors' as a power (independent).
DI_PUSH = 20e-6


def run_point(band, vt, workdir, env):
    b1, b0 = macro.band_bits(band)
    name = f"b{band}_v{int(round(vt * 1000)):03d}"
    out = workdir / name
    nsl = len(SLICES)
    probes, sums, slice_runs = [], [], []
    for h, (gp, gn) in enumerate(SLICES, 1):
        probes.append(f"ipa{h} 0 {gp} dc 0\nipb{h} 0 {gn} dc 0")
        sums.append(f"bu{h} u{h} 0 v = (v({gp})-v(vtune)) + (v({gn})-v(vtune))")
        runs_h = []
        for sign, tag in (("", "p"), ("-", "m")):
            runs_h.append(f"""alter ipa{h} dc={sign}2u
alter ipb{h} dc={sign}2u
op
let t = v(u{h})
echo "u{h}_{tag} = $&t"
ac lin 801 $&fc $&fd
let z = mag(v(lop)-v(lon))
wrdata {out}.k{h}{tag} z""")
        slice_runs.append("\n".join(runs_h) + f"\nalter ipa{h} dc=0\nalter ipb{h} dc=0")
    # .noise runs: (name, output, input source, frequency, which spectrum)
    runs = [("sin_tank", "v(lop,lon)", "iac", "$&f0", "inoise"),
            ("sin_tail_2f0", f"v({TAIL_NODE})", "itp", "$&f2", "inoise"),
            ("sin_tail_df", f"v({TAIL_NODE})", "itp", f"{OFFSET_HZ:.4g}", "inoise")]
    outs = [(f"su{i}", f"v(u{i})") for i in range(1, nsl + 1)]
    for i in range(1, nsl + 1):
        for j in range(i + 1, nsl + 1):
            probes.append(f"bs{i}{j} s{i}{j} 0 v = v(u{i}) + v(u{j})")
            outs.append((f"su{i}{j}", f"v(s{i}{j})"))
    runs += [(n, o, "iac", f"{OFFSET_HZ:.4g}", "onoise") for n, o in outs]
    noise_runs = "\n".join(f"""noise {o} {src} lin 1 {f} {f}
let s = {kind}_spectrum
echo "{n} = $&s"
destroy""" for n, o, src, f, kind in runs)
    deck = DECK.format(band=band, vt=vt, b1=b1, b0=b0, includes=macro.includes(env),
                       macro=macro.MACRO, tail=TAIL_NODE,
                       slice_probes="\n".join(probes), slice_sums="\n".join(sums),
                       noise_runs=noise_runs, slice_runs="\n".join(slice_runs),
                       trun=f"{T_RUN:.4g}", tm0=f"{T_RUN - T_MEAS:.4g}", df=f"{OFFSET_HZ:.4g}",
                       out=out)
    keys = ["f0_hz", "sin_tank", "sin_tail_2f0", "sin_tail_df"]
    keys += [f"u{h}_{w}" for h in range(1, nsl + 1) for w in ("p", "m")]
    keys += [n for n, *_ in runs]
    vals = macro.run_deck(workdir, name, deck, keys)
    return name, out, vals


def point_figures(name, out, vals, temp_k):
    """Frequency, amplitude, detector reading, tank Rp and Q, pushing and slice weights of a point."""
    t, y = read_wrdata(f"{out}.tran")
    vd, rdg = y[0], y[1]
    t0 = T_RUN - T_MEAS
    f0 = zero_cross_frequency(t, vd, t_start=t0)
    amp = amplitude_vpp(t, vd, t_start=t0)
    fa, za = read_wrdata(f"{out}.ac")
    fres, rp, q = tank_rp_q(fa, za[0])
    f_on = [peak_frequency(*_ac(f"{out}.{x}")) for x in ("ac0", "acp")]
    k_push = (f_on[1] - f_on[0]) / DI_PUSH
    # each slice's weight: Hz per volt of one half's tuning voltage, from the resonance of the active
    # circuit at its operating point moved by that slice alone, +/-2 uA into both its gates (a
    # central difference of about +/-30 mV a half; per half it is df / du, u the halves' sum)
    n = len(SLICES)
    k_half = np.array([(peak_frequency(*_ac(f"{out}.k{h}p")) - peak_frequency(*_ac(f"{out}.k{h}m")))
                       / (vals[f"u{h}_p"] - vals[f"u{h}_m"]) for h in range(1, n + 1)])
    # cross-spectral densities of the slices' u_h (V^2/Hz) from the densities of u_i and u_i + u_j
    c = np.zeros((n, n))
    for i in range(n):
        c[i, i] = vals[f"su{i + 1}"] ** 2
    for i in range(n):
        for j in range(i + 1, n):
            c[i, j] = c[j, i] = (vals[f"su{i + 1}{j + 1}"] ** 2 - c[i, i] - c[j, j]) / 2
    s_fv = fm_density_csd(k_half, c)
    return dict(f0=f0, amp=amp, rdg=float(rdg[-1]), rp=rp, q=q, fres=fres, k_push=k_push,
                k_half=k_half, s_fv=s_fv, **vals)


def _ac(path):
    f, z = read_wrdata(path)
    return f, z[0]


def main():
    env, workdir = macro.environment()
    temp_k = float(env["SIGNOFF_TEMP"]) + 273.15

    points = [(b, v) for b in BANDS for v in VTUNES]
    res = {job: point_figures(*out, temp_k)
           for job, out in macro.run_all(points, lambda b, v: run_point(b, v, workdir, env)).items()}

    lines = ["* sweep figures (schematic; phase noise is an estimate from Leeson's formula)"]
    in_band = []
    ranges = []
    pn_all = []
    for b in BANDS:
        f = [res[(b, v)]["f0"] for v in VTUNES]
        ranges.append((min(f), max(f)))
        kv = kvco(VTUNES, f)
        for v, k in zip(VTUNES, kv):
            r = res[(b, v)]
            # Hz^2/Hz (ngspice's noise spectra are densities per root hertz): the varactor slices'
            # weighted sum, and the tail current's noise at the offset through frequency pushing
            s_f = r["s_fv"] + r["k_push"] ** 2 * r["sin_tail_df"] ** 2
            s_act = r["sin_tank"] ** 2 + K_TAIL_2F0 * r["sin_tail_2f0"] ** 2
            pn = phase_noise(r["f0"], OFFSET_HZ, r["q"], r["rp"], r["amp"] / 2,
                             max(s_act - 4 * K_B * temp_k / r["rp"], 0.0), s_f, temp_k)
            pn_all.append(pn.total_dbc)
            lines.append(f"* band {b} VTUNE {v:.3f} V: f0 {r['f0'] / 1e9:.4f} GHz, "
                         f"{r['amp']:.3f} Vpp, Rp {r['rp']:.0f} Ohm, Q {r['q']:.2f}, F {pn.noise_factor:.2f}, "
                         f"Kvco {k / 1e6:.0f} MHz/V, pushing {r['k_push'] / 1e9:.2f} MHz/mA, Leeson {pn.leeson_dbc:.1f}, FM {pn.fm_dbc:.1f}, "
                         f"total {pn.total_dbc:.1f} dBc/Hz")
            lines.append(figure_line("amp_vpp", r["amp"]))
            lines.append(figure_line("pn_dbc", pn.total_dbc))
            lines.append(figure_line("pn_fm_dbc", pn.fm_dbc))
            lines.append(figure_line("noise_factor", pn.noise_factor))
            lines.append(figure_line("kvco_mhz_v", k / 1e6))
            lines.append(figure_line("kvco_slices_mhz_v", -2 * float(np.sum(r["k_half"])) / 1e6))
            lines.append(figure_line("f0_mhz", r["f0"] / 1e6))
            lines.append(figure_line("det_err_pct", abs(det_err_pct(r["rdg"], r["amp"]))))
            if 2.400e9 <= r["f0"] <= 2.497e9:
                in_band.append(r["amp"])
    lines.append(figure_line("cover_margin_mhz", cover_margin_hz(ranges, 2.400e9, 2.497e9) / 1e6))
    if len(in_band) < 2:
        raise SystemExit("sweep: fewer than two settings land in 2.400-2.497 GHz: flatness undefined")
    lines.append(figure_line("flat_db", flatness_db(in_band)))
    lines.append(figure_line("pn_worst_dbc", worst(pn_all, "max")))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
