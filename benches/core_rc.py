#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core_rc.py: the drawn core judged on its rc extraction (command benches core_rc and tank_rc)
# ----------------------------------------------------------------------------
"""The core's rc extraction ($SIGNOFF_NETLIST: build/extracted/hurvo_core.rc.spice, Magic in the
kit's high-resistance style) against its capacitance-only extraction, once a corner, in one ngspice
deck a bench: core_rc against the capacitance-only netlist that the macro's benches simulate
(build/extracted/hurvo_core_c.spice, under the name hurvo_core_c: each device's fingers on one line as
the finger repeated, m = N, which the kit's model reads as the fingers one by one), tank_rc against the rc netlist with its wiring
resistors divided by RS_FACTOR (build/extracted/hurvo_core_rs.spice, hurvo_core_rs: layout/rc_scaled.py),
the same devices finger by finger and the same capacitance, so that only the wiring's resistance
differs; the loss that the whole wiring adds is extrapolated from the two (python/hurvo/rcnet.py
wiring_loss: it is linear in the wiring's resistance while that is small against each branch's
reactance)
(the capacitance-only netlist is no like-for-like reference for the loss: it is Magic's default
style, whose wiring capacitance is about 9 % below the high-resistance style's, and its resistor
segments are joined):

  python3 benches/core_rc.py gm     benches/core_rc.sp: .op and .ac at core_gm's setting
  python3 benches/core_rc.py tank   benches/tank_rc.sp: .ac of the passive tanks

gm prints, as name = number:
- gm_ratio (row core_gm: the present row, now on rc), f0_mhz, g_on_ms, g_coil_ms, g_loads_us on rc,
  computed as benches/core_rc.sp says; gm_ratio_c and f0_c_mhz on c beside them. Where the
  rc core's Im Y has no rising zero in the span there is no f0, and the bench says so and prints no
  gm_ratio: the row then fails as not measured.
- the drops of the tail mirror's loop at the operating point, worst device terminal of each group
  (python/hurvo/rcnet.py): drop_vdd_mv (VDD pin to MT's lowest source), drop_tail_mv (MT's highest
  drain to the PMOS pair's lowest source), drop_vss_mv (the NMOS pair's highest source to the VSS
  pin) and drop_sum_mv (row drop_sum).
- i_core_rc_ma and i_core_c_ma, the core's supply current (VDD pin) on rc and on c, and
  i_core_dev_pct = 100 (I_rc / I_c - 1) (row core_current).
tank prints:
- the wiring's resistance of each path, from the rc netlist's resistor network: r_<tank>_<group>_ohm
  from the tank pin (the pad) to each group of device terminals joined (gain cell, each varactor
  slice's coupling MIM, each band unit's MIM, the trim MIMs, all of them at once), and
  r_<tank>_<group>_worst_ohm to the group's farthest terminal alone; r_vdd_mt (VDD pin to MT's
  sources), r_tail (MT's drains to the PMOS pair's sources), r_vss_pair (the NMOS pair's sources to
  the VSS pin). Figures, no rows: the same at every corner.
- the passive tank's parallel loss Re Y, with the gain cell off, at the reference tank's resonance
  f_loss_<vt>_mhz: g_loss_rc_<vt>_ms (rc), g_loss_rs_<vt>_ms (the wiring at 1 / RS_FACTOR),
  g_loss_0_<vt>_ms (no wiring resistance, extrapolated) and g_loss_dev_<vt>_pct = 100 dG / G0, what
  the wiring adds, at VTUNE 0.2 V (vt020) and 0.9 V (vt090), and g_loss_dev_pct once for each (row
  tank_loss, its worst); the rc tank's own resonance f_res_rc_<vt>_mhz. Both losses at one
  frequency, on one capacitance. The bench runs VTUNE 0.2 V alone (TANK_VTS says why).
  The setting: band 0, all three band units switched on, so that their MIMs' current runs through the
  band bits' wiring; the loss that a series R adds goes as R (omega C)^2. VTUNE at both ends: at
  0.2 V the varactors are largest and carry most current through the slices' wiring (the most loss
  added); at 0.9 V the capacitance-only tank's own loss is least (the largest ratio). On the first
  drawing at typical: +362 % at 0.2 V and +371 % at 0.9 V (11.7 and 11.2 mS added).
A run fails (exit 1, no figures of its deck) where ngspice reports no converged operating point
(gmin and source stepping both failed, so that a transient operating point stood in), a singular
matrix or an error, where a reference circuit (on c) has no resonance in the span, or where a file
is missing or garbled.
"""
import math
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from hurvo.rcnet import (RCNet, RCNetError, drops_mv, interpolate, rising_zero,  # noqa: E402
                         wiring_loss)
from hurvo.waveform import WaveformError, read_wrdata  # noqa: E402
from macro import environment  # noqa: E402

CNETLISTS = {"gm": ROOT / "build" / "extracted" / "hurvo_core_c.spice",
             "tank": ROOT / "build" / "extracted" / "hurvo_core_rs.spice"}
DECKS = {"gm": ROOT / "benches" / "core_rc.sp", "tank": ROOT / "benches" / "tank_rc.sp"}
VECTORS = {"gm": ["yr_r", "yi_r", "yr_c", "yi_c", "ycoil", "gloads"],
           "tank": ["yr_pr", "yi_pr", "yr_pc", "yi_pc"]}
VT_ENDS = ("0.2", "0.9")        # VTUNE's range, as the sweep's (benches/sweep.py VTUNES)
# tank_rc runs at the bottom of the range alone: there the varactors are largest and their current
# through the slices' wiring most, and the wiring added the larger share of the loss in every run of
# both ends (13.4 / 12.9 / 13.6 % against 11.3 / 11.4 / 11.3 % at typical / slow / fast on the first
# redraw against the capacitance-only netlist of then, its fingers as ng = N; 11.2 % against 9.9 % at
# slow like for like); one end halves the
# bench's time (189 s of ngspice for both at slow, machine loaded)
TANK_VTS = ("0.2",)
# .ac: 1.8 to 3.4 GHz in 40 MHz steps (41 points); a resonance is read by linear interpolation between
# its two samples (near a tank's resonance Im Y is close to linear over 40 MHz: about 0.1 MHz of error
# on f0, and the same interpolation on rc and on c).
FSTART, FSTOP, NPTS = 1.8e9, 3.4e9, 41
# tank_rc's reference: the rc netlist with its wiring resistors divided by RS_FACTOR (make's
# build/extracted/hurvo_core_rs.spice, layout/rc_scaled.py; the same factor there)
RS_FACTOR = 10
# A point that gmin and source stepping could not find goes on as ngspice's transient operating point:
# a failure here, as is a singular matrix (a floating node) or any error.
FAIL_MARKS = ("transient op", "transient operating point", "singular matrix", "timestep too small",
              "no such vector", "error")


def fail(msg):
    sys.exit(f"core_rc: {msg}")


def log_failure(log):
    """The first line of an ngspice log that tells of a failed operating point or run, else None."""
    for ln in log.splitlines():
        if any(m in ln.lower() for m in FAIL_MARKS):
            return ln.strip()
    return None


def probes(node_list):
    """ngspice print lines for the op voltages of the rc core's pieces, 40 a line."""
    return "\n".join("print " + " ".join(f"v(xcore_r.{n})" for n in node_list[i:i + 40])
                     for i in range(0, len(node_list), 40))


def run_deck(mode, env, work, fields, suffixes=("",)):
    """Fills and runs the mode's deck in the run folder; (log text, [(the .ac's scale, its vectors)
    for each of the deck's wrdata files, OUT + suffix])."""
    out = work / f"{mode}_rc.ac"
    deck = DECKS[mode].read_text()
    fields = {**fields, "@HEADER@": env["SIGNOFF_HEADER"], "@NETLIST@": env["SIGNOFF_NETLIST"],
              "@CNETLIST@": str(CNETLISTS[mode]), "@ROOT@": str(ROOT), "@NPTS@": str(NPTS),
              "@FSTART@": f"{FSTART:g}", "@FSTOP@": f"{FSTOP:g}", "@OUT@": str(out)}
    for k, v in fields.items():
        deck = deck.replace(k, v)
    left = re.findall(r"@[A-Z_]+@", deck)
    if left:
        fail(f"{DECKS[mode].name}: fields left unfilled: {sorted(set(left))}")
    (work / f"{mode}_rc.sp").write_text(deck)
    files = [Path(f"{out}{sfx}") for sfx in suffixes]
    for p in files:
        p.unlink(missing_ok=True)
    t0 = time.time()
    run = subprocess.run(["ngspice", "-b", f"{mode}_rc.sp"], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (work / f"{mode}_rc.log").write_text(log)
    print(f"ngspice_{mode}_s = {time.time() - t0:.1f}")
    bad = log_failure(log)
    if bad:
        fail(f"ngspice: {bad} (see {work / f'{mode}_rc.log'})")
    if run.returncode != 0:
        fail(f"ngspice exited {run.returncode} (see {work / f'{mode}_rc.log'})")
    data = []
    for p in files:
        try:
            f, cols = read_wrdata(p, single_scale=True, header=True, min_samples=NPTS)
        except WaveformError as e:
            fail(f"{p}: {e}")
        if cols.shape[0] != len(VECTORS[mode]):
            fail(f"{p}: {cols.shape[0]} vectors, not {len(VECTORS[mode])}")
        data.append((f, dict(zip(VECTORS[mode], cols))))
    return log, data


def show(fig):
    for k, v in fig.items():
        if not math.isfinite(v):
            fail(f"{k} is {v}")
        print(f"{k} = {v:.5g}")


def gm(env, work, net):
    vdd = float(env["SIGNOFF_VDD"])
    sup = net.supply_groups()
    pieces = sorted(set(sup["mt_source"] + sup["mt_drain"] + sup["pair_p_source"]
                        + sup["pair_n_source"]))
    log, [(f, y)] = run_deck("gm", env, work, {"@PROBES@": probes(pieces)})
    vals = {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)}
    try:
        i_rc, i_c = vals["icore_r"], vals["icore_c"]
        volts = {n: vals[f"v(xcore_r.{n.lower()})"] for n in pieces}
    except KeyError as e:
        fail(f"the operating point lacks {e} (see {work / 'gm_rc.log'})")
    if not (i_rc > 0 and i_c > 0):
        fail(f"core supply currents {i_rc} A (rc) and {i_c} A (c) are not both positive")
    # the core's VDD pin sits at the supply through the 0 V ammeter vmr; its VSS pin is ground
    try:
        d = drops_mv({**volts, "VDD": vdd, "VSS": 0.0}, sup)
        f0c = rising_zero(f, y["yi_c"], "the c core's Im Y")
        gon_c, gcoil_c = (interpolate(f, y[k], f0c) for k in ("yr_c", "ycoil"))
    except RCNetError as e:
        fail(str(e))
    if not gcoil_c > 0:
        fail(f"the coil's loss {gcoil_c} S is not positive")
    fig = {"drop_vdd_mv": d["vdd"], "drop_tail_mv": d["tail"], "drop_vss_mv": d["vss"],
           "drop_sum_mv": d["sum"], "i_core_rc_ma": i_rc * 1e3, "i_core_c_ma": i_c * 1e3,
           "i_core_dev_pct": 100 * (i_rc / i_c - 1),
           "gm_ratio_c": (gcoil_c - gon_c) / gcoil_c, "f0_c_mhz": f0c / 1e6}
    try:
        f0 = rising_zero(f, y["yi_r"], "the rc core's Im Y")
    except RCNetError as e:
        show(fig)
        print(f"core_rc: {e}: no f0 and no gm_ratio on rc (Im Y at {FSTOP / 1e6:.0f} MHz "
              f"{y['yi_r'][-1] * 1e3:.3f} mS, Re Y {y['yr_r'][-1] * 1e3:.3f} mS)")
        return
    gon, gcoil, gl = (interpolate(f, y[k], f0) for k in ("yr_r", "ycoil", "gloads"))
    fig.update({"gm_ratio": (gcoil - gon) / gcoil, "f0_mhz": f0 / 1e6, "g_on_ms": gon * 1e3,
                "g_coil_ms": gcoil * 1e3, "g_loads_us": gl * 1e6})
    show(fig)


def tank(env, work, net):
    sup = net.supply_groups()
    paths = {}
    for t in ("LOP", "LON"):
        for g, nodes in net.tank_groups(t).items():
            paths[f"r_{t.lower()}_{g}"] = net.resistance([t], nodes)
    paths["r_vdd_mt"] = net.resistance(["VDD"], sup["mt_source"])
    paths["r_tail"] = net.resistance(sup["mt_drain"], sup["pair_p_source"])
    paths["r_vss_pair"] = net.resistance(["VSS"], sup["pair_n_source"])
    fig = {}
    for k, (r, rw) in paths.items():
        fig[f"{k}_ohm"], fig[f"{k}_worst_ohm"] = r, rw
    show(fig)
    _, data = run_deck("tank", env, work, {"@VT_LO@": TANK_VTS[0], "@VTS@": " ".join(TANK_VTS)},
                       [f".{vt}" for vt in TANK_VTS])
    # each VTUNE setting's figures under its own names, and g_loss_dev_pct once for each (the row's worst)
    for vt, (f, y) in zip(TANK_VTS, data):
        tag = f"vt{float(vt) * 100:03.0f}"
        try:
            floss = rising_zero(f, y["yi_pc"], f"the reference tank's Im Y at VTUNE {vt} V")
            gp_r, gp_s = (interpolate(f, y[k], floss) for k in ("yr_pr", "yr_pc"))
            g0, dev = wiring_loss(gp_r, gp_s, RS_FACTOR)
        except RCNetError as e:
            fail(str(e))
        fig = {f"f_loss_{tag}_mhz": floss / 1e6, f"g_loss_rc_{tag}_ms": gp_r * 1e3,
               f"g_loss_rs_{tag}_ms": gp_s * 1e3, f"g_loss_0_{tag}_ms": g0 * 1e3,
               f"g_loss_dev_{tag}_pct": dev, "g_loss_dev_pct": dev}
        try:
            fig[f"f_res_rc_{tag}_mhz"] = rising_zero(f, y["yi_pr"]) / 1e6
        except RCNetError:
            print(f"core_rc: at VTUNE {vt} V the rc passive tank has no resonance in "
                  f"{FSTART / 1e6:.0f} to {FSTOP / 1e6:.0f} MHz")
        show(fig)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in DECKS:
        fail("usage: python3 benches/core_rc.py gm|tank")
    env, work = environment()
    try:
        float(env.get("SIGNOFF_VDD", ""))
    except ValueError:
        fail("$SIGNOFF_VDD is not set or not a number")
    cnet = CNETLISTS.get(sys.argv[1]) if len(sys.argv) == 2 else None
    if cnet is not None and not cnet.is_file():
        fail(f"{cnet} is missing (make {cnet.relative_to(ROOT)})")
    try:
        net = RCNet(Path(env["SIGNOFF_NETLIST"]).read_text())
        {"gm": gm, "tank": tank}[sys.argv[1]](env, work, net)
    except (OSError, RCNetError) as e:
        fail(f"the rc netlist: {e}")


if __name__ == "__main__":
    main()
