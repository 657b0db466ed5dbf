#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ratings.py: the core's device voltages at the largest swing, against the kit's rating
# ----------------------------------------------------------------------------
"""Ratings bench of Hurvo: the largest voltage across any terminal pair of any MOS device of the core.

The kit rates its thin-oxide devices (sg13_lv) at |VGS| <= 1.65 V at 125 C, with a drain-source
breakdown of 2.0 V at least ("SG13G2 Process Specification", Rev. 1.2, sections 2.1 NMOS and 2.2
PMOS); the project holds |Vgs|, |Vgd| and |Vds| of every core device to 1.65 V. The stress is
largest at the fast corner, on the highest rails (1.32 V), at the setting of the largest swing
there, BAND and VTUNE below, taken from the sweep at fast (its amp_vpp). Slow has the larger swing
(1.79 Vpp) on 1.08 V rails: 1.146 V there against 1.340 V at fast (run once each).

Run by the sign-off once for each corner that its row names (command bench): one deck from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, the whole macro with its bench loads as the sweep has them
(benches/macro.py), from the settled operating point, started by the sweep's 1 ns kick across the
tank; a transient of T_RUN on KLU and the trapezoidal rule, every node of every core MOS device
saved. Over the window W (the swing settled: the sweep's kick reaches it by about 10 ns), every MOS
of the core's netlist (python/hurvo/ratings.py, read from the netlist that the sign-off gives:
the extracted core, or the schematic) gives its |Vgs|, |Vgd| and |Vds|; the worst of each is
printed with its device, and the worst of the three as pair_max_v. The swing must be settled: its
peak-to-peak over the window's two halves within SETTLED of each other, or the bench fails.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro  # noqa: E402

sys.path.insert(0, str(macro.ROOT / "python"))

from hurvo import amplitude_vpp, figure_line, read_wrdata  # noqa: E402
from hurvo.ratings import (GROUND, RatingsError, device_nodes, highest_devices, mos_devices,  # noqa: E402
                           read_subckts, worst_pairs)

# The setting of the largest swing at fast: the sweep at fast gave its largest amp_vpp there, 1.635 Vpp
# with the band unit's off nodes at VDD and 1.633 Vpp with them at VDD/2 (every unit off, the turbo on).
BAND = 3
VTUNE = 0.2
T_RUN = 20e-9           # transient length
W = (12e-9, 20e-9)      # the window judged: about 20 cycles of the settled swing
SETTLED = 0.01          # largest relative change of the swing between the window's halves
TOP = 8                 # devices listed with their largest pair voltage

CORE = "hurvo_core"
CORE_INST = "xcore"     # the core's instance in spice/hurvo.spice
DUT = "xdut"            # the macro's instance in the bench (benches/macro.py MACRO)

DECK = """* hurvo ratings: band {band}, VTUNE {vt} V, the core's device voltages at the settled swing
{includes}.param vt={vt} b1={b1} b0={b0}
* supplies and bench pins: settled DC (the operating point is the start of the transient)
{pins}{macro}* start: the sweep's 1 ns kick across the tank from the settled operating point
ikick LOP LON pulse(0 0.6m 0.2n 0.1n 0.1n 1n 1)
.control
set num_threads=1
save {saves}
option klu
option method=trap
tran 5p {trun} 0 5p
* onto a uniform 5 ps grid (the solver's own points may repeat a time at a breakpoint)
linearize {vecs}
set wr_singlescale
set wr_vecnames
wrdata {out}.tran {vecs}
echo "ratings_done = 1"
.endc
.end
"""


def dut_ports():
    """The bench's node for each port of the macro: from the MACRO's instance line."""
    first = macro.MACRO.splitlines()[0].split()
    if first[0].lower() != DUT or first[-1].lower() != "hurvo":
        raise RatingsError(f"benches/macro.py: the bench's first line is not the {DUT} instance of hurvo")
    return first[1:-1]


def core_ports(netlist_text):
    """The simulator's node for each port of the core: the core's instance in spice/hurvo.spice,
    its nodes carried through the macro's ports to the bench's nodes."""
    subs = read_subckts((macro.ROOT / "spice" / "hurvo.spice").read_text())
    if "hurvo" not in subs:
        raise RatingsError("spice/hurvo.spice: no .subckt hurvo")
    top = subs["hurvo"]
    bench = dut_ports()
    if len(bench) != len(top.ports):
        raise RatingsError(f"the bench gives {len(bench)} nodes for hurvo's {len(top.ports)} ports")
    outer = {p: (GROUND if n == "0" else n.lower()) for p, n in zip(top.ports, bench)}
    inst = [i for i in top.instances if i[0] == CORE_INST]
    if len(inst) != 1 or inst[0][2] != CORE:
        raise RatingsError(f"spice/hurvo.spice: no instance {CORE_INST} of {CORE}")
    nodes = [outer.get(n, f"{DUT}.{n}") for n in inst[0][1]]
    core = read_subckts(netlist_text).get(CORE)
    if core is None:
        raise RatingsError(f"the sign-off's netlist has no .subckt {CORE}")
    if len(core.ports) != len(nodes):
        raise RatingsError(f"{CORE_INST}: {len(nodes)} nodes for {CORE}'s {len(core.ports)} ports")
    return dict(zip(core.ports, nodes))


def main():
    env, workdir = macro.environment()
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    mos = mos_devices(text, CORE, core_ports(text), f"{DUT}.{CORE_INST}")
    nodes = device_nodes(mos)
    b1, b0 = macro.band_bits(BAND)
    name = f"ratings_b{BAND}_v{int(round(VTUNE * 1000)):03d}"
    out = workdir / name
    vecs = ["v(lop)", "v(lon)"] + [f"v({n})" for n in nodes if n not in ("lop", "lon")]
    deck = DECK.format(band=BAND, vt=VTUNE, b1=b1, b0=b0, includes=macro.includes(env),
                       pins=macro.PINS, macro=macro.MACRO, saves=" ".join(vecs), vecs=" ".join(vecs),
                       trun=f"{T_RUN:.4g}", out=out)
    macro.run_deck(workdir, name, deck, ["ratings_done"])
    header = (out.parent / f"{name}.tran").read_text().splitlines()[0].split()
    if [h.lower() for h in header[1:]] != vecs:
        raise SystemExit(f"{name}.tran: its columns {header[1:6]}... are not the vectors asked for")
    t, y = read_wrdata(f"{out}.tran", single_scale=True, header=True)
    wave = {v[2:-1]: row for v, row in zip(vecs, y)}
    keep = (t >= W[0]) & (t <= W[1])
    vd = wave["lop"] - wave["lon"]
    mid = 0.5 * (W[0] + W[1])
    a1 = amplitude_vpp(t, vd, t_start=W[0], t_stop=mid)
    a2 = amplitude_vpp(t, vd, t_start=mid, t_stop=W[1])
    if abs(a2 / a1 - 1) > SETTLED:
        raise SystemExit(f"ratings: the swing is not settled over the window ({a1:.4f} then {a2:.4f} Vpp)")
    inside = {n: wave[n][keep] for n in nodes}
    worst = worst_pairs(mos, inside)
    tw = t[keep]
    by_path = {m.path: m for m in mos}
    lines = [f"* ratings at band {BAND}, VTUNE {VTUNE:.3f} V ({'extracted core' if macro.core_is_flat(env) else 'schematic core'}): "
             f"{len(mos)} MOS devices of the core, {tw[0] * 1e9:.0f} to {tw[-1] * 1e9:.0f} ns, "
             f"swing {a1:.3f} then {a2:.3f} Vpp differential"]
    for pair in ("vgs", "vgd", "vds"):
        w = worst[pair]
        m = by_path[w.device]
        at = ", ".join(f"{k} {m_n} {0.0 if m_n == GROUND else wave[m_n][keep][w.index]:.3f} V"
                       for k, m_n in zip("dgsb", m.nodes()))
        lines.append(f"* worst |{pair}| {w.volts:.3f} V: {w.device} ({m.model}) at {tw[w.index] * 1e9:.3f} ns: {at}")
        lines.append(figure_line(f"{pair}_max_v", w.volts))
    lines.append(f"* the {TOP} devices with the largest pair voltage:")
    for m, w in highest_devices(mos, inside, TOP):
        lines.append(f"*   {w.volts:.3f} V |{w.pair}| {m.path} ({m.model})")
    lines.append(figure_line("pair_max_v", max(w.volts for w in worst.values())))
    lines.append(figure_line("amp_vpp", amplitude_vpp(t, vd, t_start=W[0], t_stop=W[1])))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
