# ----------------------------------------------------------------------------
# ratings.py: every MOS device's terminal pair voltages against the kit's rating
# ----------------------------------------------------------------------------
"""The voltage across every terminal pair of every MOS device of a block, from a transient.

The kit rates its thin-oxide devices (sg13_lv) at |VGS| <= 1.65 V at 125 C, with a drain-source
breakdown of 2.0 V at least ("SG13G2 Process Specification", Rev. 1.2, sections 2.1 NMOS and 2.2
PMOS); the project holds each of |Vgs|, |Vgd| and |Vds| of every core device to 1.65 V.

    mos = mos_devices(netlist_text, "hurvo_core", port_nodes, "xdut.xcore")
    worst = worst_pairs(mos, nodes)          # nodes: {node name: samples}, "0" is ground

mos_devices reads a SPICE netlist (subcircuits, '+' continuations, '*' comments), flattens the
named subcircuit through the subcircuits that it instantiates and returns each MOS device's path
and its drain, gate, source and bulk as the simulator names them: a port of the top as the caller
maps it, a node inside an instance as PREFIX.INST.node (lower case, as ngspice names them).
worst_pairs gives, for each pair, the largest magnitude over all devices and samples, with its
device and sample index. Anything missing or garbled is an error, never a default.
"""
from dataclasses import dataclass

import numpy as np

# The kit's MOS models (thin oxide, the core's only kind); a kit subcircuit, not defined in the netlist.
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# The kit's other devices that a block may hold (no gate oxide to rate here). An instance of any
# other subcircuit that the netlist does not define is an error: a missing leaf never drops out.
KIT_OTHERS = ("cap_cmim", "rppd", "rhigh", "rsil")
PAIRS = ("vgs", "vgd", "vds")
GROUND = "0"
GROUND_NAMES = ("0", "gnd")


class RatingsError(ValueError):
    """A netlist or a waveform that cannot give the device voltages."""


@dataclass(frozen=True)
class Mos:
    path: str       # instance path, e.g. xdut.xcore.xbb0_xms_1
    model: str
    d: str
    g: str
    s: str
    b: str

    def nodes(self):
        return (self.d, self.g, self.s, self.b)


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    instances: tuple    # (instance name, nodes, model) of each X line


@dataclass(frozen=True)
class Worst:
    pair: str       # vgs, vgd or vds
    volts: float    # largest |V| of that pair
    device: str     # the device's path
    index: int      # the sample at which it occurs


def _logical_lines(text):
    """Lines with '+' continuations joined, comments and blank lines dropped, in lower case."""
    out = []
    for raw in text.splitlines():
        ln = raw.strip()
        if not ln or ln.startswith("*"):
            continue
        ln = ln.split(";", 1)[0].split(" $ ", 1)[0].strip()
        if ln.startswith("+"):
            if not out:
                raise RatingsError("netlist: a continuation line with no line before it")
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return [ln.lower() for ln in out]


def read_subckts(text):
    """All subcircuits of a netlist text: {name: Subckt}. Fails on a subcircuit that does not end,
    one defined twice, an .ends with no .subckt, or an X line with no nodes."""
    subs, cur = {}, None
    for ln in _logical_lines(text):
        f = ln.split()
        if f[0] == ".subckt":
            if cur is not None:
                raise RatingsError(f"netlist: .subckt {f[1] if len(f) > 1 else '?'} inside .subckt {cur[0]}")
            if len(f) < 2:
                raise RatingsError("netlist: .subckt with no name")
            cur = (f[1], tuple(t for t in f[2:] if "=" not in t), [])
        elif f[0] == ".ends":
            if cur is None:
                raise RatingsError("netlist: .ends with no .subckt")
            if cur[0] in subs:
                raise RatingsError(f"netlist: subcircuit {cur[0]} defined twice")
            subs[cur[0]] = Subckt(cur[0], cur[1], tuple(cur[2]))
            cur = None
        elif cur is not None and f[0].startswith("x"):
            words = [t for t in f[1:] if "=" not in t]
            if len(words) < 2:
                raise RatingsError(f"netlist: instance {f[0]} in {cur[0]} has no nodes")
            cur[2].append((f[0], tuple(words[:-1]), words[-1]))
    if cur is not None:
        raise RatingsError(f"netlist: .subckt {cur[0]} has no .ends")
    return subs


def mos_devices(text, top, port_nodes, prefix):
    """Every MOS device inside subcircuit `top` of netlist `text`, flattened: a list of Mos.

    port_nodes maps each port of `top` (any case) to the simulator's node for it; prefix is the
    instance path of `top` (its inner node n is PREFIX.n). Fails where `top` is not defined, a port
    is not mapped, a MOS line has other than four nodes, an instance's subcircuit is neither
    defined nor one of the kit's devices, or no MOS device is found."""
    subs = read_subckts(text)
    top = top.lower()
    if top not in subs:
        raise RatingsError(f"netlist: no .subckt {top}")
    pmap = {k.lower(): v for k, v in port_nodes.items()}
    missing = [p for p in subs[top].ports if p not in pmap]
    if missing:
        raise RatingsError(f"{top}: ports not mapped to nodes: {', '.join(missing)}")
    out = []

    def walk(sub, nodemap, path, depth):
        if depth > 20:
            raise RatingsError(f"netlist: instances nested too deep at {path}")
        for inst, nodes, model in sub.instances:
            full = [GROUND if n in GROUND_NAMES else nodemap.get(n, f"{path}.{n}") for n in nodes]
            if model in MOS_MODELS:
                if len(full) != 4:
                    raise RatingsError(f"{path}.{inst}: a MOS device with {len(full)} nodes, not 4")
                out.append(Mos(f"{path}.{inst}", model, *full))
            elif model in subs:
                child = subs[model]
                if len(child.ports) != len(full):
                    raise RatingsError(f"{path}.{inst}: {len(full)} nodes for {model}'s {len(child.ports)} ports")
                walk(child, dict(zip(child.ports, full)), f"{path}.{inst}", depth + 1)
            elif model not in KIT_OTHERS:
                raise RatingsError(f"{path}.{inst}: subcircuit {model} is not in the netlist")

    walk(subs[top], {p: pmap[p] for p in subs[top].ports}, prefix.lower(), 0)
    if not out:
        raise RatingsError(f"{top}: no MOS device ({', '.join(MOS_MODELS)}) in the netlist")
    return out


def device_nodes(devices):
    """The nodes that the devices' voltages need, in first-use order, ground left out."""
    seen = []
    for m in devices:
        for n in m.nodes():
            if n != GROUND and n not in seen:
                seen.append(n)
    return seen


def _waveforms(devices, nodes):
    """The devices' node waveforms as arrays of one length, ground as zeros (see worst_pairs)."""
    if not devices:
        raise RatingsError("no devices")
    arrs, n = {}, None
    for name in device_nodes(devices):
        if name not in nodes:
            raise RatingsError(f"no waveform for node {name}")
        a = np.asarray(nodes[name], dtype=float)
        if a.ndim != 1 or a.size == 0:
            raise RatingsError(f"node {name}: not a waveform")
        if not np.all(np.isfinite(a)):
            raise RatingsError(f"node {name}: non-finite samples")
        if n is None:
            n = a.size
        elif a.size != n:
            raise RatingsError(f"node {name}: {a.size} samples against {n}")
        arrs[name] = a
    arrs[GROUND] = np.zeros(n)
    return arrs


def device_pairs(devices, nodes):
    """Each device's largest |Vgs|, |Vgd| and |Vds|: a list, in the devices' order, of
    (device, {pair: Worst}). Fails as worst_pairs does."""
    arrs = _waveforms(devices, nodes)
    out = []
    for m in devices:
        d, g, s = arrs[m.d], arrs[m.g], arrs[m.s]
        here = {}
        for pair, diff in (("vgs", g - s), ("vgd", g - d), ("vds", d - s)):
            mag = np.abs(diff)
            i = int(np.argmax(mag))
            here[pair] = Worst(pair, float(mag[i]), m.path, i)
        out.append((m, here))
    return out


def worst_pairs(devices, nodes):
    """The largest |Vgs|, |Vgd| and |Vds| over all devices and samples: {pair: Worst}.

    nodes maps each node name to its samples (all of one length, on one time grid); ground may be
    left out. A device's node that is missing, samples of unequal length, an empty or non-finite
    waveform, or no device fails."""
    best = {}
    for _, here in device_pairs(devices, nodes):
        for pair, w in here.items():
            if pair not in best or w.volts > best[pair].volts:
                best[pair] = w
    return best


def highest_devices(devices, nodes, count):
    """The `count` devices with the largest pair voltage, highest first: (device, Worst) each, its
    Worst the largest of its three pairs."""
    each = [(m, max(here.values(), key=lambda w: w.volts)) for m, here in device_pairs(devices, nodes)]
    return sorted(each, key=lambda e: -e[1].volts)[:count]
