# ----------------------------------------------------------------------------
# rcnet.py: the drawn core's wiring, read from its rc extraction
# ----------------------------------------------------------------------------
"""The core's rc netlist (Magic's resistance-and-capacitance extraction, layout/rc_netlist.py) read
as nets of resistor networks, the tank's and the supplies' device terminals sorted into groups by
what the devices connect, and the wiring's effective resistance and operating-point drop from a pin
to each group.

A net's pieces are the nodes that the wiring resistors (R lines) join; a piece is named NET__tN (a
device terminal) or NET__nN (a node of the wiring), and the port's own node bears the port's name.
Kit resistors (rppd, rhigh) are devices, not wiring, and the 1e15 Ohm ties of floating metal
(Rfloat, to ground) are left out of the networks.

Groups, by the devices' connections (sg13_lv MOS nodes are drain, gate, source, bulk; a MIM's are
its two plates), with TANK the LOP or LON net:
- gain cell: a MOS with drain or source on TANK and its gate on the other tank net; its terminal on
  TANK. The PMOS pair's other terminals lie on the net TAIL, the NMOS pair's on VSS.
- mirror MT: a PMOS (gate on neither tank net) between TAIL and VDD; its sources on VDD, its drains
  on TAIL.
- varactor slice: a MIM from TANK to a net that holds the gate of an NMOS whose drain and source
  both lie on VTUNE; one group for each such net.
- band unit: a MIM from TANK to a net that holds a MOS switch's drain or source (the unit's
  capacitors' inner node); one group for each such net, named after the band pin that its bias
  resistor (rppd) reaches.
- trim: a MIM between the two tank nets.
- all: every device terminal on TANK (the strap that all branches share, read as one group).

The effective resistance between a pin and a group is that of the network with the group's
terminals joined: the resistance that a current spread over the group sees. The worst terminal's is
that of the farthest one alone (the others open).
"""
import math
import re
from collections import defaultdict

import numpy as np
import scipy.sparse as sp
import scipy.sparse.linalg as spla

PIECE = re.compile(r"^(.+?)__[tn]\d+$")
NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
TIE_OHM = 1e12           # a resistor this large (or to ground) is a tie, not wiring
TANK = ("LOP", "LON")


class RCNetError(ValueError):
    """A netlist that is missing, garbled, or does not hold the core's groups."""


def value(tok):
    """A SPICE number with its scale suffix (10k, 0.3f, 1e15) as a float; RCNetError if garbled."""
    m = NUM.match(tok.strip())
    if not m:
        raise RCNetError(f"not a number: {tok!r}")
    suf = m.group(2).lower()
    for s in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suf.startswith(s):
            return float(m.group(1)) * SUFFIX[s]
    if suf == "":
        return float(m.group(1))
    raise RCNetError(f"not a number: {tok!r}")


class Device:
    def __init__(self, name, model, nodes, params):
        self.name, self.model, self.nodes, self.params = name, model, nodes, params

    @property
    def is_mos(self):
        return self.model in ("sg13_lv_nmos", "sg13_lv_pmos")

    @property
    def is_mim(self):
        return self.model.startswith("cap_")


class RCNet:
    """The core's rc netlist: ports, devices, wiring resistors and the net of every piece."""

    def __init__(self, text, cell="hurvo_core"):
        lines = []
        for raw in text.splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        self.ports, self.devices, self.resistors, self.n_caps = None, [], [], 0
        inside = False
        for ln in lines:
            t = ln.split("$")[0].split()
            if not t or t[0].startswith("*"):
                continue
            low = t[0].lower()
            if low == ".subckt":
                if len(t) > 1 and t[1] == cell:
                    if self.ports is not None:
                        raise RCNetError(f"two .subckt {cell}")
                    self.ports, inside = t[2:], True
                continue
            if low.startswith(".ends"):
                inside = False
                continue
            if not inside:
                continue
            kind = low[0]
            if kind == "r":
                if len(t) != 4:
                    raise RCNetError(f"garbled resistor line: {ln!r}")
                ohm = value(t[3])
                if not ohm > 0:
                    raise RCNetError(f"resistor of {ohm} Ohm: {ln!r}")
                if t[1] != "0" and t[2] != "0" and ohm < TIE_OHM:
                    self.resistors.append((t[1], t[2], ohm))
            elif kind == "c":
                if len(t) != 4:
                    raise RCNetError(f"garbled capacitor line: {ln!r}")
                value(t[3])
                self.n_caps += 1
            elif kind == "x":
                params = dict(p.split("=", 1) for p in t[1:] if "=" in p)
                plain = [p for p in t[1:] if "=" not in p]
                if len(plain) < 3:
                    raise RCNetError(f"garbled device line: {ln!r}")
                self.devices.append(Device(t[0], plain[-1], plain[:-1], params))
            else:
                raise RCNetError(f"a line this reader does not know: {ln!r}")
        if self.ports is None:
            raise RCNetError(f"no .subckt {cell}")
        missing = [p for p in ("LOP", "LON", "VDD", "VSS", "VTUNE") if p not in self.ports]
        if missing:
            raise RCNetError(f".subckt {cell} lacks the ports {missing}")
        if not self.resistors:
            raise RCNetError("no wiring resistors: not an rc extraction")
        for d in self.devices:
            if d.is_mos and len(d.nodes) != 4:
                raise RCNetError(f"MOS {d.name} with {len(d.nodes)} nodes")
        self._nets()

    def _nets(self):
        parent = {}

        def find(a):
            parent.setdefault(a, a)
            while parent[a] != a:
                parent[a] = parent[parent[a]]
                a = parent[a]
            return a

        for a, b, _ in self.resistors:
            parent[find(a)] = find(b)
        for d in self.devices:
            for n in d.nodes:
                find(n)
        for p in self.ports:
            find(p)
        # a net is named after a port in it, else after its pieces' common stem
        name = {}
        for p in self.ports:
            r = find(p)
            if r in name:
                raise RCNetError(f"ports {name[r]} and {p} are one net (short)")
            name[r] = p
        self.net = {}
        for n in list(parent):
            r = find(n)
            if r not in name:
                m = PIECE.match(r)
                name[r] = m.group(1) if m else r
            self.net[n] = name[r]
        self.pieces = defaultdict(list)
        for n, nm in self.net.items():
            self.pieces[nm].append(n)

    def net_of(self, node):
        return self.net[node]

    # ---- groups --------------------------------------------------------------------------------
    def _mos(self, kind):
        return [d for d in self.devices if d.model == f"sg13_lv_{kind}mos"]

    def gain_cell(self, tank):
        """{'nmos'|'pmos': [(device, tank terminal, other channel terminal)]} of the pair on tank."""
        other = TANK[1 - TANK.index(tank)]
        out = {"nmos": [], "pmos": []}
        for kind in out:
            for d in self._mos(kind[0]):
                dn, gn, sn = (self.net[d.nodes[i]] for i in (0, 1, 2))
                if gn != other:
                    continue
                if dn == tank:
                    out[kind].append((d, d.nodes[0], d.nodes[2]))
                elif sn == tank:
                    out[kind].append((d, d.nodes[2], d.nodes[0]))
        return out

    def tail_net(self):
        nets = {self.net[o] for t in TANK for _, _, o in self.gain_cell(t)["pmos"]}
        if len(nets) != 1:
            raise RCNetError(f"the PMOS pair's sources lie on {sorted(nets) or 'no net'}, not one TAIL")
        return nets.pop()

    def supply_groups(self):
        """Terminal pieces of the tail mirror's loop: MT's sources (VDD) and drains (TAIL), the PMOS
        pair's sources (TAIL) and the NMOS pair's sources (VSS)."""
        tail = self.tail_net()
        mt_s, mt_d = [], []
        for d in self._mos("p"):
            dn, gn, sn = (self.net[d.nodes[i]] for i in (0, 1, 2))
            if gn in TANK:
                continue
            if dn == tail and sn == "VDD":
                mt_d.append(d.nodes[0]), mt_s.append(d.nodes[2])
            elif sn == tail and dn == "VDD":
                mt_d.append(d.nodes[2]), mt_s.append(d.nodes[0])
        pair_p = [o for t in TANK for _, _, o in self.gain_cell(t)["pmos"]]
        pair_n = [o for t in TANK for _, _, o in self.gain_cell(t)["nmos"]]
        if not mt_s:
            raise RCNetError(f"no PMOS between {tail} and VDD: no tail mirror MT")
        if not pair_n or any(self.net[n] != "VSS" for n in pair_n):
            raise RCNetError("the NMOS pair's sources are not all on VSS")
        return {"tail": tail, "mt_source": mt_s, "mt_drain": mt_d, "pair_p_source": pair_p,
                "pair_n_source": pair_n}

    def tank_groups(self, tank):
        """{group name: [terminal pieces on tank]}: gain cell, each varactor slice, each band unit,
        trim, all."""
        other = TANK[1 - TANK.index(tank)]
        groups = {}
        gc = self.gain_cell(tank)
        groups["gain_cell"] = [t for k in gc for _, t, _ in gc[k]]
        # nets that hold a varactor gate (NMOS with drain and source on VTUNE)
        var_gate = {self.net[d.nodes[1]] for d in self._mos("n")
                    if self.net[d.nodes[0]] == "VTUNE" and self.net[d.nodes[2]] == "VTUNE"}
        # nets that hold a switch's channel terminal (a MOS with drain or source there, gate elsewhere)
        sw = set()
        for d in self.devices:
            if d.is_mos:
                for i in (0, 2):
                    sw.add(self.net[d.nodes[i]])
        # a band unit's bias resistor, cut by the extraction into straight segments, leads to its pin
        res_links = defaultdict(set)
        for d in self.devices:
            if d.model in ("rppd", "rhigh"):
                a, b = self.net[d.nodes[0]], self.net[d.nodes[1]]
                res_links[a].add(b)
                res_links[b].add(a)

        def band_pin(start):
            seen, todo = {start}, [start]
            while todo:
                n = todo.pop()
                for m in res_links[n]:
                    if m.startswith("BAND"):
                        return m
                    if m not in seen and m not in self.ports:
                        seen.add(m)
                        todo.append(m)
            return "band"
        slices, units, trim = defaultdict(list), defaultdict(list), []
        area = {}
        for d in self.devices:
            if not d.is_mim:
                continue
            nets = [self.net[n] for n in d.nodes[:2]]
            if tank not in nets:
                continue
            i = nets.index(tank)
            inner = nets[1 - i]
            term = d.nodes[i]
            if inner == other:
                trim.append(term)
            elif inner in var_gate:
                slices[inner].append(term)
                area[inner] = value(d.params.get("w", "0")) * value(d.params.get("l", "0"))
            elif inner in sw:
                units[inner].append(term)
        for k, inner in enumerate(sorted(slices, key=lambda n: (-area[n], n)), 1):
            groups[f"slice{k}_{math.sqrt(area[inner]) * 1e6:.0f}um"] = slices[inner]
        count = defaultdict(int)
        for inner in sorted(units):
            pin = band_pin(inner).lower()
            count[pin] += 1
            groups[f"{pin}_unit{count[pin]}"] = units[inner]
        groups["trim"] = trim
        allt = set()
        for d in self.devices:
            for n in d.nodes:
                if self.net.get(n) == tank:
                    allt.add(n)
        groups["all"] = sorted(allt)
        empty = [g for g in ("gain_cell", "all") if not groups[g]]
        if empty or not slices or not units:
            raise RCNetError(f"{tank}: no {'gain cell' if empty else 'slices or band units'} found")
        return groups

    # ---- resistance ----------------------------------------------------------------------------
    def resistance(self, a_nodes, b_nodes):
        """(effective resistance between the node sets a and b, each joined, in Ohm; the worst b
        node's alone, with a joined). Both sets on one net."""
        a_nodes, b_nodes = list(dict.fromkeys(a_nodes)), list(dict.fromkeys(b_nodes))
        if not a_nodes or not b_nodes:
            raise RCNetError("an empty group")
        nets = {self.net[n] for n in a_nodes + b_nodes}
        if len(nets) != 1:
            raise RCNetError(f"the groups lie on several nets: {sorted(nets)}")
        if set(a_nodes) & set(b_nodes):
            return 0.0, 0.0
        net = nets.pop()
        pieces = self.pieces[net]
        a_set = set(a_nodes)
        # a's nodes become index 0 (grounded); the rest numbered from 1
        idx = {n: 0 for n in a_set}
        for n in pieces:
            if n not in idx:
                idx[n] = len(idx) - len(a_set) + 1
        size = len(idx) - len(a_set) + 1
        rows, cols, vals = [], [], []
        for x, y, ohm in self.resistors:
            if self.net[x] != net:
                continue
            i, j, g = idx[x], idx[y], 1.0 / ohm
            if i == j:
                continue
            rows += [i, j, i, j]
            cols += [i, j, j, i]
            vals += [g, g, -g, -g]
        lap = sp.csc_matrix((vals, (rows, cols)), shape=(size, size))[1:, 1:].tocsc()
        try:
            lu = spla.splu(lap)
        except RuntimeError as e:
            raise RCNetError(f"{net}: a piece with no resistive path to the group ({e})")
        bi = sorted({idx[n] for n in b_nodes})
        # all of b joined, fed 1 A: the voltage that makes b's nodes one node is found by
        # superposition, v = Z_bb^-1 1 over 1' Z_bb^-1 1, with Z_bb the b block of lap^-1
        rhs = np.zeros((size - 1, len(bi)))
        rhs[[k - 1 for k in bi], range(len(bi))] = 1.0
        zcols = lu.solve(rhs)
        zbb = zcols[[k - 1 for k in bi], :]
        if not np.all(np.isfinite(zbb)):
            raise RCNetError(f"{net}: a piece with no resistive path to the group")
        w = np.linalg.solve(zbb, np.ones(len(bi)))
        r_group = 1.0 / float(np.sum(w))
        r_worst = float(np.max(np.diag(zbb)))
        return r_group, r_worst


def drops_mv(volts, groups, vdd_pin="VDD", vss_pin="VSS"):
    """The tail mirror's loop drops in mV from the pieces' operating-point voltages (a dict, V):
    VDD from its pin to MT's lowest source, TAIL from MT's highest drain to the PMOS pair's lowest
    source, VSS from the NMOS pair's highest source to its pin; and their sum."""
    def v(n):
        if n not in volts or not math.isfinite(volts[n]):
            raise RCNetError(f"no operating-point voltage for {n}")
        return volts[n]
    vdd = v(vdd_pin) - min(v(n) for n in groups["mt_source"])
    tail = max(v(n) for n in groups["mt_drain"]) - min(v(n) for n in groups["pair_p_source"])
    vss = max(v(n) for n in groups["pair_n_source"]) - v(vss_pin)
    d = {"vdd": vdd * 1e3, "tail": tail * 1e3, "vss": vss * 1e3}
    d["sum"] = d["vdd"] + d["tail"] + d["vss"]
    return d


def _samples(freq_hz, y):
    f = np.asarray(freq_hz, dtype=float)
    y = np.asarray(y, dtype=float)
    if f.ndim != 1 or f.shape != y.shape or f.size < 2:
        raise RCNetError("frequency and values must be 1-D arrays of one length, two samples or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise RCNetError("a sample that is not a finite number")
    if not np.all(np.diff(f) > 0):
        raise RCNetError("frequencies that do not increase")
    return f, y


def rising_zero(freq_hz, y_im, what="Im Y"):
    """The first frequency (Hz) where y_im rises through zero (from < 0 to >= 0), interpolated
    linearly between its two samples: a parallel tank's resonance. RCNetError where there is none."""
    f, y = _samples(freq_hz, y_im)
    for j in range(1, f.size):
        if y[j - 1] < 0 <= y[j]:
            u = -y[j - 1] / (y[j] - y[j - 1])
            return float(f[j - 1] + u * (f[j] - f[j - 1]))
    raise RCNetError(f"{what}: no rising zero in {f[0] / 1e6:.0f} to {f[-1] / 1e6:.0f} MHz")


def interpolate(freq_hz, y, f0_hz):
    """y at f0_hz, linear between the two samples about it; RCNetError outside the span."""
    f, y = _samples(freq_hz, y)
    if not (math.isfinite(f0_hz) and f[0] <= f0_hz <= f[-1]):
        raise RCNetError(f"{f0_hz!r} Hz lies outside {f[0]:.6g} to {f[-1]:.6g} Hz")
    return float(np.interp(f0_hz, f, y))


def wiring_loss(g_full, g_scaled, factor):
    """What the wiring's resistance adds to a tank's parallel loss, from the loss with the wiring as
    extracted (g_full) and with every wiring resistor divided by factor (g_scaled), both at one
    frequency. While each branch's wiring is small against its reactance, the loss it adds is R / X^2
    summed over the branches: linear in the wiring's resistance, so G(R) = G0 + dG and
    G(R / factor) = G0 + dG / factor, which give dG and G0 (the tank's loss with no wiring
    resistance). Returns (G0, 100 dG / G0 in %)."""
    for name, v in (("g_full", g_full), ("g_scaled", g_scaled), ("factor", factor)):
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise RCNetError(f"wiring_loss: {name} is {v!r}")
    if not factor > 1:
        raise RCNetError(f"wiring_loss: a factor of {factor} takes no resistance out")
    dg = (g_full - g_scaled) * factor / (factor - 1)
    g0 = g_scaled - dg / factor
    if not (g0 > 0 and g_scaled > 0 and g_full > 0):
        raise RCNetError(f"wiring_loss: losses {g_full}, {g_scaled} S give no positive tank loss")
    return g0, 100 * dg / g0
