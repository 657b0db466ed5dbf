#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sweep.py: the sweep bench: 4 bands x 5 tuning voltages
# ----------------------------------------------------------------------------
"""Sweep bench of Hurvo at one corner: 4 bands x 5 tuning voltages.

Run by the sign-off once for each corner and sample (command bench): it writes one ngspice deck a
point from $SIGNOFF_HEADER (corner, seed) and $SIGNOFF_NETLIST (the cells), runs them, and prints
its figures as "name = value" lines.

Each point, on the whole macro with its bench loads (LO stand-ins, tester loads, VTUNE network):
  1. transient of 46 ns from the settled operating point, started by a 1 ns kick current across
     the tank (KLU, trapezoidal rule): frequency and differential amplitude over 20 to 28 ns; at
     28 ns a step of 100 uA more into the tail node, and the frequency again over 36 to 46 ns:
     frequency pushing from the large-signal frequency, df0 / dI_tail; the detector reading over
     44 to 46 ns against the amplitude over 36 to 46 ns;
  2. .noise at the mid-swing (DC) operating point with the gain cell on, one vector a device:
     at the tank at f0 (the noise factor F, and the budget by block); at the tail node at 2 f0 and
     at the offset (tail and turbo noise); and at the offset on the Kvco-weighted sum of the
     varactor slices' tuning voltages (the FM budget: VTUNE source, taps, slice resistors);
  3. .ac of the active circuit at that operating point: the resonance moved by each varactor
     slice's tuning voltage alone (each slice's share of Kvco), and the tail node's admittance at
     2 f0 (the share of the tail's 2 f0 noise that enters the pair);
  4. .ac of the tank with the gain cell off (IREF 10 nA), complex: parallel loss Rp = 1 / Re Y and
     Q = Rp / (w0 Lp) at the transient's f0 (python/hurvo/tank.py tank_at_f0), not at the gain-off
     tank's own resonance, which lies elsewhere.
IREF is sunk by the bench's reference output (benches/loads.spice hurvo_bench_iref, a kit NMOS
mirror fed from an ideal 50 uA), whose noise the .noise runs count as the block "bench reference";
a copy of it alone, its output held at the IREF pin's voltage, gives its own output noise current
at the offset (.noise into a noiseless current-to-voltage probe).
The Leeson estimate (python/hurvo) combines them. Kvco at a point is the large-signal slope between
neighbouring tuning points of the same band; the slices' small-signal weights give only its shares.
Figures are from the netlists that the sign-off gives (schematic until the core is extracted).
"""
import sys
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann as K_B

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro  # noqa: E402

sys.path.insert(0, str(macro.ROOT / "python"))

from hurvo import (amplitude_vpp, det_err_pct, figure_line, flatness_db, kvco,  # noqa: E402
                   phase_noise, read_wrdata, tail_2f0_at_tank, worst, zero_cross_frequency)
from hurvo.budget import by_block, entering_fraction, read_device_noise, fm_bound  # noqa: E402
from hurvo.leeson import fm_dbc  # noqa: E402
from hurvo.tank import (coil_parallel_inductance, cover_margin_hz, peak_frequency,  # noqa: E402
                        tank_at_f0, tank_rp_q)

BANDS = (0, 1, 2, 3)
VTUNES = (0.2, 0.375, 0.55, 0.725, 0.9)
OFFSET_HZ = 1e6
# The kick brings the tank to its amplitude at once: from 10 ns on the swing stays within 0.3 % of
# its value at 50 ns, and from 20 ns the frequency within 0.01 MHz (before that it drifts down by up
# to 0.1 MHz, which in the first window would read the pushing up to 1 % high); 6 ns after the tail
# step the frequency is within 0.01 MHz of its new value (typical, bands 0 to 3). The detector,
# behind the tester's 10 pF, is the slowest: it is read last, against the amplitude of its window.
T_RUN = 46e-9           # transient length of a point
W1 = (20e-9, 28e-9)     # frequency and amplitude window
T_STEP = 28e-9          # tail current step
DI_PUSH = 100e-6        # its size (5 % of the tail)
W2 = (36e-9, 46e-9)     # frequency window after the step, and the amplitude the detector sees
W_DET = (44e-9, 46e-9)  # detector reading

# Nets of the core that the estimate reads (see the header of spice/hurvo_core.spice): the tail
# node, and the gates of each slice, LOP half and LON half (the control node of every slice is
# VTUNE); macro.core_net names them for the schematic or the extracted core.
CORE = "xdut.xcore"
REF = "xiref"           # the bench's reference output on IREF (benches/macro.py PINS)
IREF_DC = 50e-6         # the current it is fed, and should give
TAIL_NODE = f"{CORE}.tail"
SLICE_GATES = [(f"xvar.gp{h}", f"xvar.gn{h}") for h in (1, 2, 3)]

# Blocks of the budget at f0 (instance paths inside the bench).
BLOCKS_F0 = [("gain cell", [f"{CORE}.xgm"]),
             ("tail and turbo", [f"{CORE}.xtail", f"{CORE}.xturbo"]),
             ("varactors and bias", [f"{CORE}.xvar"]),
             ("band bank", [f"{CORE}.xbb"]),
             ("core: dummies, unplaced", [f"{CORE}."]),
             ("coil", ["xdut.xcoil"]),
             ("test buffer and divider", ["xdut.xbuf", "xdut.xdiv"]),
             ("detector", ["xdut.xdet"]),
             ("sequencer", ["xdut.xseq"]),
             ("LO stand-ins", ["xld.xlop", "xld.xlon"]),
             ("VTUNE source", ["xld.rvt"]),
             ("bench reference", [f"{REF}."])]
# Blocks of the FM budget at the offset, on the weighted sum of the slices' tuning voltages.
BLOCKS_FM = [("VTUNE source", ["xld.rvt"]),
             ("taps", [f"{CORE}.xvar.xrl", f"{CORE}.xvar.xrt"]),
             ("slice resistors", [f"{CORE}.xvar.xrp", f"{CORE}.xvar.xrn"]),
             ("tail and turbo", [f"{CORE}.xtail", f"{CORE}.xturbo"]),
             ("gain cell", [f"{CORE}.xgm"])]
# Blocks of the tail node's noise (2 f0 into F, the offset through pushing).
BLOCKS_TAIL = [("tail", [f"{CORE}.xtail"]), ("turbo", [f"{CORE}.xturbo"]),
               ("gain cell", [f"{CORE}.xgm"]), ("bench reference", [f"{REF}."])]

DECK = """* hurvo sweep point: band {band}, VTUNE {vt} V
{includes}.param vt={vt} b1={b1} b0={b0}
* supplies and bench pins: settled DC (the operating point is the start of the transient)
{pins}{macro}* start: a 1 ns kick across the tank from the settled operating point (the sweep measures the
* settled oscillation, not its start-up, which is the start-up bench's)
ikick LOP LON pulse(0 0.6m 0.2n 0.1n 0.1n 1n 1)
* small-signal probes (0 A DC): differential current across the tank; current into the tail node,
* which in the transient steps by {di} at {tstep} (pushing); currents into each slice's gates
iac LOP LON dc 0 ac 1
itp 0 {tail} dc 0 ac 1 pwl(0 0 {tstep} 0 {tstep2} {di})
{slice_probes}
* each varactor slice's tuning voltage, both halves summed: u_h = sum (V(gate) - V(VTUNE))
{slice_sums}
.control
set num_threads=1
save v(lop) v(lon) v(det) v(detref)
* the transient on KLU and the trapezoidal rule, the small-signal runs after it on Sparse (.noise
* refuses KLU). At a 5 ps step the trapezoidal rule puts f0 0.04 % and the pushing 0.2 % below a
* 1 ps run, where gear (with no noise source's breakpoints to shorten its steps) puts f0 0.18 %
* below, at the same count of points (typical, band 3, VTUNE 0.55 V)
option klu
option method=trap
tran 5p {trun} 0 5p
option method=gear
option sparse
let vd = v(lop) - v(lon)
let rdg = v(det) - v(detref)
* onto a uniform 5 ps grid (the solver's own points may repeat a time at a breakpoint)
linearize vd rdg
wrdata {out}.tran vd rdg
setplot tran1
meas tran ta when vd=0 rise=1 from={w1a}
meas tran tb when vd=0 rise=16 from={w1a}
let ff = 15/(tb-ta)
* analysis frequencies live in the const plot, which every later plot sees
setplot const
let f0 = tran1.ff
let f2 = 2*f0
let fa = 0.7*f0
let fb = 1.3*f0
let fc = 0.95*f0
let fd = 1.05*f0
echo "f0_hz = $&f0"
delete all
op
{slice_runs}
* the tail node's admittance at 2 f0 (only the tail probe drives)
alter iac acmag=0
ac lin 1 $&f2 $&f2
let yt = 1/v({tail})
let ytr = real(yt)
let yti = imag(yt)
echo "ytail_re = $&ytr"
echo "ytail_im = $&yti"
alter iac acmag=1
{noise_runs}
* the gain cell off: IREF 10 nA (0.4 uA of tail) leaves it next to no gain while every bias node
* keeps a defined DC state (at IREF = 0 the reference diode, the mirror gate and the sequencer rest on
* leakage, and the operating point at slow failed; at 1 nA one slow mismatch sample of startup_gm did).
* The bench reference is opened (rref) and the ideal iroff gives the 10 nA: fed 10 nA, the mirror
* would leak 75 nA at fast.
alter rref=1e15
alter iroff dc=10n
op
let iro = 1e-8 + i(viref)
echo "iref_off = $&iro"
* the tank's Z across LOP-LON, complex (iac alone drives: 1 A out of LOP and into LON)
alter itp acmag=0
ac lin 601 $&fa $&fb
let zd = v(lon)-v(lop)
let zr = real(zd)
let zi = imag(zd)
wrdata {out}.ac zr zi
.endc
.end
"""

# A copy of the bench's reference alone (benches/loads.spice hurvo_bench_iref), for its own output
# noise: fed from its own ideal 50 uA (ac 1 only as the .noise input; it reaches nothing else), its
# output held by vrfo at the IREF pin's DC voltage (set after the operating point), its current
# turned into a voltage by the noiseless probe hrfo (1 V/A).
REF_COPY = """* copy of the bench reference for its own output noise
irfc 0 rfcin dc 50u ac 1
xirefc rfcin rfco 0 hurvo_bench_iref
vrfo rfco 0 dc 0.7
hrfo rfcn 0 vrfo 1
"""
# After the operating point: the reference's DC output and the IREF pin's voltage, which the copy's
# output then takes.
REF_OP = """* the bench reference at the operating point: its current and the IREF pin's voltage
let irdc = i(viref)
let vir = v(iref)
echo "iref_dc = $&irdc"
echo "viref = $&vir"
alter vrfo dc=$&vir"""

NOISE_RUN = """* noise run {name}
noise {out} {src} lin 1 {f} {f} 1
echo "noise_run = {name}"
print all
echo "noise_end = {name}"
destroy"""


def run_point(band, vt, workdir, env):
    b1, b0 = macro.band_bits(band)
    name = f"b{band}_v{int(round(vt * 1000)):03d}"
    out = workdir / name
    probes, sums, slice_runs = [], [], []
    for h, (gp, gn) in enumerate(SLICE_GATES, 1):
        gp, gn = macro.core_net(env, gp), macro.core_net(env, gn)
        probes.append(f"ipa{h} 0 {gp} dc 0\nipb{h} 0 {gn} dc 0")
        sums.append(f"bu{h} u{h} 0 v = (v({gp})-v(vtune)) + (v({gn})-v(vtune))")
        runs_h = []
        for sign, tag in (("", "p"), ("-", "m")):
            runs_h.append(f"""alter ipa{h} dc={sign}50n
alter ipb{h} dc={sign}50n
op
let t = v(u{h})
echo "u{h}_{tag} = $&t"
* f0 +/-5 % in 201 points; the peak of |Z| is refined by a parabola in log |Z| (a Q of 8 is smooth there)
ac lin 201 $&fc $&fd
let z = mag(v(lop)-v(lon))
wrdata {out}.k{h}{tag} z""")
        slice_runs.append("\n".join(runs_h) + f"\nalter ipa{h} dc=0\nalter ipb{h} dc=0")
    n = len(SLICE_GATES)
    runs = [("tank_f0", "v(lop,lon)", "iac", "$&f0"),
            ("tail_2f0", f"v({TAIL_NODE})", "itp", "$&f2"),
            ("tail_df", f"v({TAIL_NODE})", "itp", f"{OFFSET_HZ:.4g}")]
    runs += [(f"u{h}", f"v(u{h})", "iac", f"{OFFSET_HZ:.4g}") for h in range(1, n + 1)]
    runs += [("ref_out", "v(rfcn)", "irfc", f"{OFFSET_HZ:.4g}")]
    noise_runs = "\n".join(NOISE_RUN.format(name=a, out=o, src=s, f=f) for a, o, s, f in runs)
    deck = DECK.format(band=band, vt=vt, b1=b1, b0=b0, includes=macro.includes(env),
                       pins=macro.PINS + REF_COPY,
                       macro=macro.MACRO, tail=TAIL_NODE, di=f"{DI_PUSH:.4g}",
                       tstep=f"{T_STEP:.4g}", tstep2=f"{T_STEP + 0.2e-9:.4g}",
                       slice_probes="\n".join(probes), slice_sums="\n".join(sums),
                       noise_runs=noise_runs, slice_runs="\n".join([REF_OP] + slice_runs),
                       trun=f"{T_RUN:.4g}", w1a=f"{W1[0]:.4g}", out=out)
    keys = ["f0_hz", "ytail_re", "ytail_im", "iref_dc", "viref", "iref_off"]
    keys += [f"u{h}_{w}" for h in range(1, n + 1) for w in ("p", "m")]
    vals, text = macro.run_deck(workdir, name, deck, keys, with_text=True)
    noise = {}
    for a, *_ in runs:
        try:
            block = text.split(f"noise_run = {a}\n", 1)[1].split(f"noise_end = {a}", 1)[0]
        except IndexError:
            raise RuntimeError(f"{name}: noise run {a} printed nothing (see {name}.log)") from None
        noise[a] = read_device_noise(block.splitlines())
    return name, out, vals, noise


def _ac(path):
    f, z = read_wrdata(path)
    return f, z[0]


def point_figures(name, out, vals, noise):
    """Frequency, amplitude, pushing, detector reading, tank Rp and Q, slice weights and the noise
    densities of a point (all before Kvco, which needs the neighbouring points)."""
    t, y = read_wrdata(f"{out}.tran")
    vd, rdg = y[0], y[1]
    f0 = zero_cross_frequency(t, vd, t_start=W1[0], t_stop=W1[1])
    f_step = zero_cross_frequency(t, vd, t_start=W2[0], t_stop=W2[1])
    amp = amplitude_vpp(t, vd, t_start=W1[0], t_stop=W1[1])
    amp_det = amplitude_vpp(t, vd, t_start=W2[0], t_stop=W2[1])
    rdg_end = float(np.mean(rdg[(t >= W_DET[0]) & (t <= W_DET[1])]))
    # Rp and Q at f0 from the gain-off tank's complex Z; its own resonance (peak of |Z|) beside them
    fa, za = read_wrdata(f"{out}.ac")
    rp, q = tank_at_f0(fa, za[0], za[1], f0, coil_parallel_inductance(f0))
    fres, rp_res, q_res = tank_rp_q(fa, np.hypot(za[0], za[1]))
    k_push = (f_step - f0) / DI_PUSH
    # each slice's small-signal weight: Hz per volt of its u_h, from the resonance of the active
    # circuit moved by that slice alone (+/-50 nA into both its gates, about +/-30 mV on its filtered
    # tap: a central difference)
    n = len(SLICE_GATES)
    k_ss = np.array([(peak_frequency(*_ac(f"{out}.k{h}p")) - peak_frequency(*_ac(f"{out}.k{h}m")))
                     / (vals[f"u{h}_p"] - vals[f"u{h}_m"]) for h in range(1, n + 1)])
    return dict(f0=f0, amp=amp, rdg=rdg_end, amp_det=amp_det, rp=rp, q=q, fres=fres, rp_res=rp_res,
                q_res=q_res, k_push=k_push, k_ss=k_ss, noise=noise, **vals)


def fm_parts(r, k_tran, ref_scale=1.0):
    """FM densities (Hz^2/Hz) by block at the offset: the varactor slices' tuning voltages through
    Kvco (the largest over the slices' unknown shares, hurvo.budget.fm_bound), and the tail node's
    noise through pushing (the bench reference's part scaled by ref_scale, a power ratio). Also the
    slices' small-signal Kvco, -2 sum(k_ss), printed beside the transient Kvco:
    the .ac at the DC point sees no C-V slope where the bias lies outside a slice's transition
    (VTUNE 0.9 V gave 0.4 against 88 MHz/V), so the small-signal shares do not weight the noise."""
    n = len(SLICE_GATES)
    k_ss_total = -2.0 * float(np.sum(r["k_ss"]))
    fm_dev, _ = fm_bound(k_tran, [r["noise"][f"u{h}"].devices for h in range(1, n + 1)])
    parts = by_block(fm_dev, BLOCKS_FM)
    tail_df = r["noise"]["tail_df"]
    pushed = by_block(tail_df.devices, BLOCKS_TAIL, scale=(r["k_push"] / tail_df.gain) ** 2)
    pushed["bench reference"] *= ref_scale
    for name in ("tail", "turbo", "gain cell", "bench reference", "other"):
        parts[f"pushing: {name}"] = pushed[name]
    return parts, k_ss_total


def main():
    env, workdir = macro.environment()
    temp_k = float(env["SIGNOFF_TEMP"]) + 273.15
    points = [(b, v) for b in BANDS for v in VTUNES]
    res = {job: point_figures(*out) for job, out in
           macro.run_all(points, lambda b, v: run_point(b, v, workdir, env)).items()}
    print(report(res, temp_k))


def estimate(r, k_tran, temp_k, ref_scale=1.0):
    """The phase-noise estimate of a point: (PhaseNoise, noise at f0 into the tank by block (A^2/Hz),
    the noise at 2 f0 into the tank by block (A^2/Hz), FM parts (Hz^2/Hz), slices' Kvco). ref_scale
    scales the bench reference's noise power in every run (4: its noise current doubled)."""
    kt = 4 * K_B * temp_k
    tank = r["noise"]["tank_f0"]
    # A^2/Hz into the tank at f0, by block (output noise over the tank's transimpedance)
    f0_blocks = by_block(tank.devices, BLOCKS_F0, scale=1 / tank.gain ** 2)
    f0_blocks["bench reference"] *= ref_scale
    tail2 = r["noise"]["tail_2f0"]
    share = entering_fraction(r["ytail_re"], r["ytail_im"])
    # A^2/Hz entering the pair at 2 f0, by block
    t2 = by_block(tail2.devices, BLOCKS_TAIL, scale=(share / tail2.gain) ** 2)
    t2["bench reference"] *= ref_scale
    # at 2 f0 the tail's, the turbo's and the reference's noise counts (the pair's own is in f0's);
    # devices that no block claims (an extracted core's) count too, which can only over-read
    at_2f0 = {"tail and turbo": tail_2f0_at_tank(t2["tail"] + t2["turbo"] + t2["other"]),
              "bench reference": tail_2f0_at_tank(t2["bench reference"])}
    s_tank = sum(f0_blocks.values())
    s_act = max(s_tank + sum(at_2f0.values()) - kt / r["rp"], 0.0)
    parts, k_ss_total = fm_parts(r, k_tran, ref_scale)
    pn = phase_noise(r["f0"], OFFSET_HZ, r["q"], r["rp"], r["amp"] / 2, s_act, sum(parts.values()),
                     temp_k)
    return pn, f0_blocks, at_2f0, parts, k_ss_total


def report(res, temp_k):
    lines = ["* sweep figures (from the netlists the sign-off gives: schematic, or the extracted core;",
             "* phase noise is an ESTIMATE from Leeson's formula plus FM terms, not a simulation)"]
    in_band, ranges, pn_all, worst_pt, ref_err = [], [], [], None, []
    for b in BANDS:
        f = [res[(b, v)]["f0"] for v in VTUNES]
        ranges.append((min(f), max(f)))
        kv = kvco(VTUNES, f)
        for v, k in zip(VTUNES, kv):
            r = res[(b, v)]
            pn, f0_blocks, at_2f0, parts, k_ss_total = estimate(r, k, temp_k)
            pn_all.append(pn.total_dbc)
            ref_err.append(abs(r["iref_dc"] / IREF_DC - 1) * 100)
            if worst_pt is None or pn.total_dbc > worst_pt[0]:
                worst_pt = (pn.total_dbc, b, v, r, pn, f0_blocks, at_2f0, parts, k, k_ss_total)
            lines.append(f"* band {b} VTUNE {v:.3f} V: f0 {r['f0'] / 1e9:.4f} GHz, "
                         f"{r['amp']:.3f} Vpp, Rp {r['rp']:.0f} Ohm, Q {r['q']:.2f}, F {pn.noise_factor:.2f}, "
                         f"Kvco {k / 1e6:.0f} MHz/V (slices' small-signal sum {k_ss_total / 1e6:.0f}), "
                         f"pushing {r['k_push'] / 1e9:.2f} MHz/mA (transient), Leeson {pn.leeson_dbc:.1f}, "
                         f"FM {pn.fm_dbc:.1f}, total {pn.total_dbc:.1f} dBc/Hz (estimate)")
            lines.append(f"*   Rp and Q at f0; the gain-off tank resonates at {r['fres'] / 1e9:.4f} GHz "
                         f"(|Z| {r['rp_res']:.0f} Ohm, Q {r['q_res']:.2f} there); bench reference "
                         f"{r['iref_dc'] * 1e6:.3f} uA at V(IREF) {r['viref']:.3f} V, gain-off IREF "
                         f"{r['iref_off'] * 1e9:.2f} nA")
            lines.append(figure_line("amp_vpp", r["amp"]))
            lines.append(figure_line("pn_dbc", pn.total_dbc))
            lines.append(figure_line("pn_fm_dbc", pn.fm_dbc))
            lines.append(figure_line("noise_factor", pn.noise_factor))
            lines.append(figure_line("kvco_mhz_v", k / 1e6))
            lines.append(figure_line("kvco_slices_mhz_v", k_ss_total / 1e6))
            lines.append(figure_line("push_mhz_ma", r["k_push"] / 1e9))
            lines.append(figure_line("f0_mhz", r["f0"] / 1e6))
            lines.append(figure_line("det_err_pct", abs(det_err_pct(r["rdg"], r["amp_det"]))))
            if 2.400e9 <= r["f0"] <= 2.497e9:
                in_band.append(r["amp"])
    lines += budget_lines(worst_pt, temp_k)
    lines.append(figure_line("iref_dc_err_pct", worst(ref_err, "max")))
    lines.append(figure_line("cover_margin_mhz", cover_margin_hz(ranges, 2.400e9, 2.497e9) / 1e6))
    if len(in_band) < 2:
        raise SystemExit("sweep: fewer than two settings land in 2.400-2.497 GHz: flatness undefined")
    lines.append(figure_line("flat_db", flatness_db(in_band)))
    lines.append(figure_line("pn_worst_dbc", worst(pn_all, "max")))
    return "\n".join(lines)


def reference_noise(r):
    """The bench reference's own output noise current density at the offset (A/rtHz): the copy's
    .noise into its 1 V/A probe."""
    return r["noise"]["ref_out"].onoise


def budget_lines(wp, temp_k):
    """The noise budget at the worst phase-noise point, as comment lines, and the bench reference's
    noise and the estimate's sensitivity to it there, as figure lines."""
    total, b, v, r, pn, f0_blocks, at_2f0, parts, k, k_ss_total = wp
    kt = 4 * K_B * temp_k
    i_ref = reference_noise(r)
    # dB per doubling of the reference's noise current: its power x 4 in every run
    sens = estimate(r, k, temp_k, ref_scale=4.0)[0].total_dbc - total
    out = [f"* budget at the worst point, band {b} VTUNE {v:.3f} V (estimate): F {pn.noise_factor:.2f}, "
           f"Leeson {pn.leeson_dbc:.1f} dBc/Hz, FM {pn.fm_dbc:.1f} dBc/Hz, total {total:.1f} dBc/Hz;",
           f"*   pushing {r['k_push'] / 1e9:.2f} MHz/mA from the transient step, Kvco {k / 1e6:.0f} MHz/V",
           f"*   bench reference on IREF: {i_ref * 1e12:.2f} pA/rtHz at 1 MHz (its own output); "
           f"{sens:+.3f} dB per doubling of it",
           f"*   noise at f0 into the tank, by block, as a share of 4kT/Rp = {kt / r['rp']:.3g} A^2/Hz:"]
    for name, s in f0_blocks.items():
        out.append(f"*     {name:26s} {s / (kt / r['rp']):8.3f}")
    for name, s in at_2f0.items():
        out.append(f"*     {name + ' at 2 f0':26s} {s / (kt / r['rp']):8.3f}")
    out.append("*   FM parts at 1 MHz, dBc/Hz:")
    for name, s in parts.items():
        out.append(f"*     {name:26s} {fm_dbc(s, OFFSET_HZ):8.1f}")
    out.append(figure_line("iref_noise_pa_rthz", i_ref * 1e12))
    out.append(figure_line("pn_iref_db_per_doubling", sens))
    return out


if __name__ == "__main__":
    main()
