#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py: the extraction's fingers and resistor segments as one device
# ----------------------------------------------------------------------------
"""Magic's ext2spice writes every finger of a multi-finger MOS as a device of its own; the core's
extraction has about 3,000 of them. This writes the same circuit with the fingers of one device
together: MOS lines whose drain and source (in either order), gate, bulk, model, length and width
agree become one line of the single finger repeated, m = the number of fingers (ng = 1), with the
drain and source junction areas and perimeters of one finger (the fingers' mean, the drain side of
each finger taken on the same net). Every other line (MIM, resistors, the wiring capacitors) is
copied unchanged. Electrically it is the circuit the extraction describes: the kit's sg13_lv model
gives each instance its outer fringe capacitance (cfrw) divided by ng, so one instance with ng = N
would carry 1/N of the fringe that the N drawn fingers have (a gain-cell PMOS half at typical and
2.4 GHz: 99.3 fF of drain capacitance as one ng = 60 instance against 123.0 fF finger by finger),
while m = N with ng = 1 reads exactly as the fingers one by one (supply current and admittance).
The kit's threshold and mobility mismatch scale with m w l, so a device keeps that mismatch of its
whole area; its width and length mismatch (4 and 2 nm) are drawn once for the finger and so shared
by the N copies, where N drawn fingers would draw them apart (at 4 um a finger, 0.1 % of width).
A device whose drain and source are one net (the varactors, MOS capacitors) has its junctions split
evenly between ad and as: Magic gives the shared diffusion to ad and as = 0, and the kit's model
reads as = 0 as no junctions given and computes its own from w and ng. A layout dummy with all four
terminals on one net carries no current and no charge and is left out (KLU, which the transient
benches use, found the operating point of the sweep's deck at slow only after true gmin stepping
with eight such dummies on the tail node written m = 8, and then stalled in the transient).

Magic also cuts a bent resistor into one device a straight run, joined at unnamed nets. Segments of
one model, width and body in series, with nothing else on the net between them but wiring
capacitance, become one resistor of their summed length, as the schematic draws it; the capacitance
of each inner net moves to the nearer end of the chain (half of the chain's nets to each end), and
the sign-off's 1e15 Ohm ties on those nets (Rfloat) go with them. With 12 segments in series the
tail's gate-filter resistor made the operating point with the reference all but off (the loss run
of startup_gm and the sweep) fail gmin and source stepping in some slow mismatch samples, with
ngspice pointing at the inner nets; as one device it converges.

With the LVS reference (the schematic netlist of the core and its leaves) as a third argument, each
device is also named after the schematic device that it realises, as INSTANCE_DEVICE_N (xgm_xmn1_35,
xvar_xrt1_137): Magic numbers the devices of a flat extraction, and the noise budget of the benches
sorts devices into blocks by their names. A device is matched on its model, its length (MOS) and the
nets that the extraction names (the signoff's match gives them the schematic's names, x1/n as x1_n);
a device whose nets are all unnamed takes the block of the devices that share its unnamed nets (the
segments of a resistor, the switch of a band bit). One that neither step places (the layout's
dummies, every terminal on a rail) is named xlayout_N. Names change nothing electrical.

    python3 layout/merge_fingers.py IN.spice OUT.spice [REFERENCE.spice]
"""
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)
PARAM = re.compile(r"(\w+)=(\S+)")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not m:
        raise ValueError(f"unreadable value {text!r}")
    return float(m.group(1)) * UNITS[m.group(2)]


def merge(lines):
    out, groups = [], OrderedDict()
    for ln in lines:
        m = MOS.match(ln)
        if not m:
            out.append(("line", ln))
            continue
        name, d, g, s, b, model, rest = m.groups()
        if d == g == s == b:
            continue                # a dummy with every terminal on one net: no current, no charge
        p = {k: v for k, v in PARAM.findall(rest)}
        for k in ("w", "l", "ad", "as", "pd", "ps"):
            if k not in p:
                raise ValueError(f"{name}: no {k}=")
        swap = s < d
        key = (min(d, s), max(d, s), g, b, model.lower(), p["l"], p["w"])
        if key not in groups:
            groups[key] = dict(name=name, n=0, a1=0.0, a2=0.0, p1=0.0, p2=0.0, extra=p)
            out.append(("mos", key))
        grp = groups[key]
        ad, as_, pd, ps = (value(p[k]) for k in ("ad", "as", "pd", "ps"))
        if swap:
            ad, as_, pd, ps = as_, ad, ps, pd
        grp["n"] += 1
        grp["a1"] += ad
        grp["a2"] += as_
        grp["p1"] += pd
        grp["p2"] += ps
    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        d, s, g, b, model, l, w = item
        grp = groups[item]
        n = grp["n"]
        if d == s:
            # drain and source on one net: Magic gives the shared diffusion to ad and as = 0, which
            # the kit's model takes as "not given" and replaces by areas of its own from w and ng;
            # the same total, split between the two sides, keeps the drawn junctions
            grp["a1"] = grp["a2"] = (grp["a1"] + grp["a2"]) / 2
            grp["p1"] = grp["p2"] = (grp["p1"] + grp["p2"]) / 2
        others = " ".join(f"{k}={v}" for k, v in grp["extra"].items()
                          if k not in ("w", "l", "ad", "as", "pd", "ps", "ng", "m"))
        text.append(f"{grp['name']} {d} {g} {s} {b} {model} w={value(w):.6g} l={l} ng=1 m={n} "
                    f"ad={grp['a1'] / n:.6g} as={grp['a2'] / n:.6g} pd={grp['p1'] / n:.6g} "
                    f"ps={grp['p2'] / n:.6g} {others}".rstrip())
    return text


RES = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(rppd|rhigh|rsil)\s+(.*)$", re.I)
CAP = re.compile(r"^(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
TIE = re.compile(r"^(Rfloat\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def merge_series(lines):
    """Join resistor segments in series through unnamed inner nets (see the docstring)."""
    res = {}
    for i, ln in enumerate(lines):
        m = RES.match(ln)
        if m:
            name, a, b, body, model, rest = m.groups()
            p = dict(PARAM.findall(rest))
            res[i] = dict(a=a, b=b, body=body, model=model.lower(), l=value(p["l"].rstrip("u") + "u")
                          if p["l"].endswith("u") else value(p["l"]), w=p["w"], name=name)
    use = {}
    for ln in lines:
        words = ln.split()
        if not words or words[0].startswith(("*", ".")) or CAP.match(ln) or TIE.match(ln):
            continue
        m = RES.match(ln)
        nets = [m.group(2), m.group(3), m.group(4)] if m else words[1:5]
        for n in nets:
            use[n] = use.get(n, 0) + 1
    ends = {}
    for i, r in res.items():
        for n in (r["a"], r["b"]):
            ends.setdefault(n, []).append(i)
    inner = {n for n, idx in ends.items() if n.startswith("net_") and len(idx) == 2 and use.get(n) == 2
             and len({(res[j]["model"], res[j]["w"], res[j]["body"]) for j in idx}) == 1}
    seen, chains = set(), []
    for i in res:
        if i in seen:
            continue
        # walk to one end of the chain, then along it
        start, came = i, None
        while True:
            r = res[start]
            nxt = [n for n in (r["a"], r["b"]) if n in inner and n != came]
            if not nxt:
                break
            other = [j for j in ends[nxt[0]] if j != start][0]
            if other == i:
                break
            came, start = nxt[0], other
        chain, nets, cur, came = [start], [], start, None
        outer = [n for n in (res[start]["a"], res[start]["b"]) if n not in inner or n == came]
        while True:
            r = res[cur]
            nxt = [n for n in (r["a"], r["b"]) if n in inner and n not in nets]
            if not nxt:
                break
            nets.append(nxt[0])
            cur = [j for j in ends[nxt[0]] if j != cur][0]
            chain.append(cur)
        seen.update(chain)
        if len(chain) > 1:
            a = [n for n in (res[chain[0]]["a"], res[chain[0]]["b"]) if n not in inner][0]
            b = [n for n in (res[chain[-1]]["a"], res[chain[-1]]["b"]) if n not in inner][0]
            chains.append((chain, nets, a, b))
    drop, moved, out = set(), {}, list(lines)
    for chain, nets, a, b in chains:
        first = res[chain[0]]
        total = sum(res[j]["l"] for j in chain)
        out[chain[0]] = f"{first['name']} {a} {b} {first['body']} {first['model']} l={total * 1e6:.6g}u w={first['w']}"
        drop.update(chain[1:])
        for k, n in enumerate(nets):
            moved[n] = a if k < len(nets) / 2 else b
    result = []
    for i, ln in enumerate(out):
        if i in drop:
            continue
        m = TIE.match(ln)
        if m and (m.group(2) in moved or m.group(3) in moved):
            continue
        m = CAP.match(ln)
        if m and (m.group(2) in moved or m.group(3) in moved):
            n1, n2 = moved.get(m.group(2), m.group(2)), moved.get(m.group(3), m.group(3))
            if n1 == n2:
                continue
            ln = f"{m.group(1)} {n1} {n2} {m.group(4)}"
        result.append(ln)
    return result, len(chains), sum(len(c[0]) for c in chains)


DEVICE = re.compile(r"^(X\S+)\s+(.*)$", re.I)
KINDS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "rsil", "cap_cmim")


def parse_device(line):
    """(name, nets, model, params) of a kit device line of a netlist, or None."""
    m = DEVICE.match(line)
    if not m:
        return None
    words = m.group(2).split()
    for i, w in enumerate(words):
        if w.lower() in KINDS:
            return m.group(1), [n.lower() for n in words[:i]], w.lower(), dict(PARAM.findall(" ".join(words[i + 1:])))
    return None


def reference_devices(path, top="hurvo_core"):
    """The core's schematic devices, flat: [(instance, device, nets, model, l, w)]; a leaf's own net n
    of instance x is x_n, a net of the core's own level keeps its name."""
    subckts, cur = {}, None
    for line in open(path).read().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            cur = words[1].lower()
            subckts[cur] = ([w.lower() for w in words[2:]], [])
        elif words[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            subckts[cur][1].append(line)
    if top not in subckts:
        raise ValueError(f"{path}: no .subckt {top}")
    out = []
    for line in subckts[top][1]:
        words = line.split()
        inst, cell = words[0].lower(), words[-1].lower()
        if cell not in subckts:
            continue
        ports, body = subckts[cell]
        conn = dict(zip(ports, [w.lower() for w in words[1:-1]]))
        for dline in body:
            dev = parse_device(dline)
            if dev is None:
                continue
            name, nets, model, p = dev
            flat = [conn.get(n, f"{inst}_{n}") for n in nets]
            out.append((inst, name.lower(), flat, model, p.get("l"), p.get("w")))
    return out


def block(inst):
    """The three band-bit instances are one block."""
    return "xbb" if inst.startswith("xbb") else inst


def same(a, b):
    try:
        return a is not None and b is not None and abs(value(a) - value(b)) <= 0.01 * abs(value(b))
    except ValueError:
        return a == b


def total_width(p):
    """A device's whole width as text: w times its copies m (the schematic gives w of all fingers);
    an unreadable w or m raises (ValueError), never falls back to one finger's width."""
    return f"{value(p['w']) * int(p.get('m', '1')):.6g}" if "w" in p else None


def name_devices(lines, ref):
    """Rename each kit device line after the schematic device that it realises (see the docstring)."""
    devs = []
    for i, line in enumerate(lines):
        d = parse_device(line)
        if d is not None:
            devs.append((i, d))
    named = lambda n: not n.startswith("net_")  # noqa: E731
    place = {}
    for i, (name, nets, model, p) in devs:
        want = {n for n in nets if named(n)}
        cands = [r for r in ref if r[3] == model and want <= set(r[2])
                 and (not model.startswith("sg13") or same(p.get("l"), r[4]))]
        if not cands or not any(not named(n) for n in nets) and want <= {"vdd", "vss"}:
            continue
        if len({block(r[0]) for r in cands}) > 1:
            fit = [r for r in cands if same(total_width(p), r[5])]
            cands = fit if fit and len({block(r[0]) for r in fit}) == 1 else []
        if cands:
            place[i] = cands[0]
    # devices on unnamed nets only: the block of the placed devices on those nets
    for _ in range(20):
        grown = False
        for i, (name, nets, model, p) in devs:
            if i in place:
                continue
            near = [place[j] for j, (_, n2, _, _) in devs if j in place
                    and any(not named(n) and n in n2 for n in nets)]
            blocks = {block(r[0]) for r in near}
            if len(blocks) == 1:
                same_kind = [r for r in near if r[3] == model] or near
                place[i] = same_kind[0]
                grown = True
        if not grown:
            break
    out = list(lines)
    for i, (name, nets, model, p) in devs:
        base = f"{place[i][0]}_{place[i][1]}" if i in place else "xlayout"
        num = re.sub(r"\D", "", name) or str(i)
        out[i] = re.sub(r"^X\S+", f"{base}_{num}", lines[i], count=1)
    return out, sum(1 for i, _ in devs if i not in place)


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    with open(sys.argv[1]) as f:
        lines = f.read().splitlines()
    merged, nchains, nseg = merge_series(merge(lines))
    print(f"{sys.argv[2]}: {nseg} resistor segments -> {nchains} resistors")
    if len(sys.argv) == 4:
        merged, left = name_devices(merged, reference_devices(sys.argv[3]))
        print(f"{sys.argv[2]}: devices named after the schematic; {left} left as xlayout_N")
    with open(sys.argv[2], "w") as f:
        f.write("\n".join(merged) + "\n")
    print(f"{sys.argv[2]}: {sum(1 for x in lines if MOS.match(x))} MOS fingers -> "
          f"{sum(1 for x in merged if MOS.match(x))} devices")


if __name__ == "__main__":
    main()
