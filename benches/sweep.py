#!/usr/bin/env python3
"""Sweep bench of Hurvo at one corner: 4 bands x 5 tuning voltages.

Run by the sign-off once for each corner and sample (command bench): it writes one ngspice deck a
point from $SIGNOFF_HEADER (corner, seed) and $SIGNOFF_NETLIST (the leaf cells), runs them, and
prints its figures as "name = value" lines.

Each point, on the whole macro with its bench loads (LO stand-ins, tester loads, VTUNE network):
  1. transient of 100 ns from the settled operating point, started by a 1 ns kick current across
     the tank plus the tank's own noise current (seeded trrandom): frequency and differential
     amplitude over the last 30 ns, detector reading at the end;
  2. .noise at the mid-swing (DC) operating point with the gain cell on: the noise current at the
     tank at f0 (all devices, referred to a differential current across LOP-LON), the tail node's
     noise current at 2 f0 and at the offset, and the FM noise of the Kvco-weighted sum of the
     varactor slices' control voltages at the offset;
  3. .ac of the tank with the gain cell off (IREF = 0): parallel loss Rp and Q at resonance.
The Leeson estimate (python/hurvo) combines them; Kvco is the local slope between neighbouring
tuning points of the same band. Figures are from the schematic until the core is drawn.
"""
import concurrent.futures as cf
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from hurvo import (amplitude_vpp, det_err_pct, figure_line, flatness_db, kvco,  # noqa: E402
                   phase_noise, read_wrdata, worst, zero_cross_frequency)
from hurvo.tank import cover_margin_hz, tank_rp_q  # noqa: E402

BANDS = (0, 1, 2, 3)
VTUNES = (0.2, 0.375, 0.55, 0.725, 0.9)
OFFSET_HZ = 1e6
T_RUN = 100e-9          # transient length of a point
T_MEAS = 30e-9          # frequency and amplitude over the last 30 ns
WORKERS = int(os.environ.get("HURVO_SWEEP_WORKERS", "3"))
TIMEOUT_S = 1200        # one point; a point that times out fails the bench

# Nets of the core that the estimate reads (see the header of spice/hurvo_core.spice).
CORE = "xdut.xcore"
TAIL_NODE = f"{CORE}.tail"
# (gate, control) of every varactor slice; the estimate weights each by its share of Kvco.
SLICES = [(f"{CORE}.xvar.{g}", f"{CORE}.{c}") for g, c in (
    ("gp1", "vtune"), ("gp2", "vtune"), ("gn1", "vtune"), ("gn2", "vtune"))]

DECK = """* hurvo sweep point: band {band}, VTUNE {vt} V
.include {header}
.include {netlist}
.include {root}/spice/wireloads.spice
.include {root}/spice/hurvo_core.spice
.include {root}/spice/hurvo_div8.spice
.include {root}/spice/hurvo.spice
.include {root}/benches/loads.spice
.param vt={vt} b1={b1} b0={b0}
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
xdut VDD 0 IREF VTUNE BAND1 BAND0 LOP LON DET DETREF TEST_EN DIV8 hurvo
xld LOP LON DET DETREF VTUNE VTSRC VDDLO 0 hurvo_bench_loads
* the divider's output is idle here (TEST_EN = 0); its pin carries the counter's clock pin
xck ckin DIV8 VDD 0 sg13g2_inv_1
* start: a 1 ns kick across the tank, and the tank's own noise current, 4kT/Rp at Rp = 300 Ohm
ikick LOP LON pulse(0 0.6m 0.2n 0.1n 0.1n 1n 1)
inz LOP LON trrandom(2 10p 0 1.66u 0)
* small-signal probes (0 A DC): differential current across the tank, current into the tail node
iac LOP LON dc 0 ac 1
itp 0 {tail} dc 0 ac 1
* the Kvco-weighted sum of the varactor slices' control voltages, in Hz (weights in Hz/V)
bfm fms 0 v = {fmsum}
.control
set num_threads=1
save v(lop) v(lon) v(det) v(detref)
tran 2p {trun} 0 2p
wrdata {out}.tran v(lop)-v(lon) v(det)-v(detref)
meas tran ta when v(lop,lon)=0 rise=1 from={tm0}
meas tran tb when v(lop,lon)=0 rise=21 from={tm0}
let f0 = 20/(tb-ta)
let f2 = 2*f0
echo "f0_hz = $&f0"
op
noise v(lop,lon) iac lin 1 $&f0 $&f0
setplot noise1
let s = inoise_spectrum
echo "sin_tank = $&s"
setplot const
noise v({tail}) itp lin 1 $&f2 $&f2
setplot noise3
let s = inoise_spectrum
echo "sin_tail_2f0 = $&s"
setplot const
noise v({tail}) itp lin 1 {df} {df}
setplot noise5
let s = inoise_spectrum
echo "sin_tail_df = $&s"
setplot const
noise v(fms) iac lin 1 {df} {df}
setplot noise7
let s = onoise_spectrum
echo "sv_fm = $&s"
setplot const
let fa = 0.7*f0
let fb = 1.3*f0
ac lin 601 $&fa $&fb
wrdata {out}.ac0 mag(v(lop,lon))
alter itp dc=20u
op
ac lin 601 $&fa $&fb
wrdata {out}.acp mag(v(lop,lon))
alter itp dc=0
alter iref dc=0
op
ac lin 601 $&fa $&fb
wrdata {out}.ac mag(v(lop,lon))
.endc
.end
"""

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


# Tail noise converted to a noise current into the tank: at 2 f0 the switching pair mixes the
# tail current with its fundamental (a square wave's 4/pi), so a tail component at 2 f0 + df lands
# at f0 + df with an amplitude of 2/pi of itself, of which half is phase modulation:
# S_i,tank = (2/pi)^2 / 2 x S_tail(2 f0).
K_TAIL_2F0 = (2 / math.pi) ** 2 / 2
# Tail noise at the offset moves f0 through frequency pushing: K_I = df0/dItail from two .ac
# resonances of the active circuit at the operating point, with 20 uA more into the tail node the
# second time; its FM density K_I^2 S_tail(df) adds to the varactors' as a power (independent).
DI_PUSH = 20e-6

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {pdk}/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi {pdk}/libs.tech/ngspice/osdi/mosvar.osdi
"""


def run_point(band, vt, workdir, env):
    b1, b0 = (band >> 1) & 1, band & 1
    name = f"b{band}_v{int(round(vt * 1000)):03d}"
    out = workdir / name
    # equal shares of Kvco for the slices (the LOP and LON halves are mirror images): the output is
    # the mean of the slices' control voltages, and S_f = Kvco^2 x its density
    fmsum = " + ".join(f"(v({g})-v({c}))" for g, c in SLICES)
    fmsum = f"({fmsum})/{len(SLICES)}"
    deck = DECK.format(band=band, vt=vt, b1=b1, b0=b0, header=env["SIGNOFF_HEADER"],
                       netlist=env["SIGNOFF_NETLIST"], root=ROOT, tail=TAIL_NODE, fmsum=fmsum,
                       trun=f"{T_RUN:.4g}", tm0=f"{T_RUN - T_MEAS:.4g}", df=f"{OFFSET_HZ:.4g}",
                       out=out)
    (workdir / f"{name}.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, capture_output=True,
                          text=True, timeout=TIMEOUT_S)
    (workdir / f"{name}.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or re.search(r"^\s*Error", proc.stdout + proc.stderr, re.M):
        raise RuntimeError(f"ngspice failed at band {band}, VTUNE {vt} V (see {name}.log)")
    vals = {}
    for ln in proc.stdout.splitlines():
        m = LINE.match(ln)
        if m:
            vals[m.group(1)] = float(m.group(2))
    for key in ("f0_hz", "sin_tank", "sin_tail_2f0", "sin_tail_df", "sv_fm"):
        if key not in vals or not math.isfinite(vals[key]):
            raise RuntimeError(f"band {band}, VTUNE {vt} V: no value for {key} (see {name}.log)")
    return name, out, vals


def point_figures(name, out, vals, temp_k):
    """Frequency, amplitude, detector reading, tank Rp and Q of one point."""
    t, y = read_wrdata(f"{out}.tran")
    vd, rdg = y[0], y[1]
    t0 = T_RUN - T_MEAS
    f0 = zero_cross_frequency(t, vd, t_start=t0)
    amp = amplitude_vpp(t, vd, t_start=t0)
    fa, za = read_wrdata(f"{out}.ac")
    fres, rp, q = tank_rp_q(fa, za[0])
    f_on = [float(fa[int(np.argmax(read_wrdata(f"{out}.{x}")[1][0]))]) for x in ("ac0", "acp")]
    k_push = (f_on[1] - f_on[0]) / DI_PUSH
    return dict(f0=f0, amp=amp, rdg=float(rdg[-1]), rp=rp, q=q, fres=fres, k_push=k_push, **vals)


def main():
    env = dict(os.environ)
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not env.get(k):
            sys.exit(f"sweep: ${k} is not set (the sign-off runs this bench)")
    workdir = Path(env["SIGNOFF_DIR"])
    pdk = Path(env.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    (workdir / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
    temp_k = float(env["SIGNOFF_TEMP"]) + 273.15

    points = [(b, v) for b in BANDS for v in VTUNES]
    res = {}
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futs = {pool.submit(run_point, b, v, workdir, env): (b, v) for b, v in points}
        for fut in cf.as_completed(futs):
            res[futs[fut]] = point_figures(*fut.result(), temp_k)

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
            # Hz^2/Hz (ngspice's noise spectra are densities per root hertz)
            s_f = k * k * r["sv_fm"] ** 2 + r["k_push"] ** 2 * r["sin_tail_df"] ** 2
            s_act = r["sin_tank"] ** 2 + K_TAIL_2F0 * r["sin_tail_2f0"] ** 2
            pn = phase_noise(r["f0"], OFFSET_HZ, r["q"], r["rp"], r["amp"] / 2,
                             max(s_act - 4 * 1.380649e-23 * temp_k / r["rp"], 0.0), s_f, temp_k)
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
