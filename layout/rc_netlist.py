#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rc_netlist.py: Magic's rc extraction of the core written as the core's subcircuit
# ----------------------------------------------------------------------------
"""Writes Magic's resistance-and-capacitance extraction of the core (layout/extract_rc.tcl) as the
netlist that the core's rc rows simulate:

- `.subckt hurvo_core` with the ports in the schematic's order (from the LVS reference's
  `.subckt hurvo_core` line); Magic lists them in its own order.
- A net's pieces renamed from Magic's NET.tN (a device terminal) and NET.nN (a node of the wiring)
  to NET__tN and NET__nN, so that a piece reads as NET__* in a deck (v(xcore.VDD__t12)); a net with
  no resistance network, which Magic names NAME#, becomes NAME_h.
- Each MOS gets pre_layout=0 and each rppd and rhigh postsim=1, as the sign-off writes its own
  extraction (the kit's models then add no estimate of the wiring that the extraction already holds).
- Each net's capacitance counted once. Magic's extresist gives the nodes of a net's resistor network
  shares (capacitors to the substrate marked "$ **FLOATING") that add up to the net's capacitance
  to every other net; for a net whose node Magic keeps (the ports), ext2spice also writes that
  net's capacitors to the other kept nets, so those are counted twice (the drawn core's rc
  netlist held 27.3 pF against 15.9 pF in the capacitance-only extraction of the same GDS; LOP's
  334 fF to other nets read as 328 fF of shares to ground plus 201 fF to LON, VDD and the pins).
  So a net's shares are scaled down by the capacitance that is still written between its node and
  another net's: every net then holds the total capacitance of the capacitance-only extraction,
  spread along its wiring as Magic spreads it, and a capacitor between two nets whose nodes Magic
  kept (LOP to LON) stays between them.
- A net that has no DC path to anything (a piece of metal that touches only capacitors and gates:
  the fill of the drawing) is tied to ground through 1e15 Ohm (Rfloat), as the sign-off ties its own,
  so that the operating point is defined; a tie carries no current.
Every device, resistor and capacitor that Magic wrote is kept, with its value; the counts are printed.

    python3 layout/rc_netlist.py MAGIC.spice REFERENCE.spice OUT.spice
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from hurvo.rcnet import RCNetError, value  # noqa: E402

PIECE = re.compile(r"^(\S+?)\.([tn]\d+)$")


class NetlistError(Exception):
    pass


def node_name(tok):
    """Magic's node name as the deck's: NET.tN -> NET__tN, NAME# -> NAME_h; others unchanged."""
    m = PIECE.match(tok)
    if m:
        name = f"{m.group(1)}__{m.group(2)}"
    elif tok.endswith("#"):
        name = tok[:-1] + "_h"
    else:
        name = tok
    if "." in name or "#" in name:
        raise NetlistError(f"node {tok!r}: a name that ngspice would not read as one node")
    return name


def joined_lines(text):
    """The netlist's lines with SPICE continuations (+) joined."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


SUBSTRATE = "VSS"


def farads(tok):
    """A capacitor's value in farads (Magic writes 0.00982f), read as hurvo.rcnet reads values."""
    try:
        return value(tok)
    except RCNetError:
        raise NetlistError(f"a capacitor value that this script does not read: {tok!r}")


def net_of(tok):
    """The net that a node of Magic's netlist belongs to: NET.tN / NET.nN -> NET, NAME# -> NAME."""
    m = PIECE.match(tok)
    if m:
        return m.group(1)
    return tok[:-1] if tok.endswith("#") else tok


def ground_once(lines):
    """{line index: new value} that counts each net's capacitance once (see the module's text): a
    net's FLOATING shares to the substrate, which add up to its capacitance to every other net, are
    scaled down by the capacitance still written between its node and another net's node.
    Returns (edits, nets whose shares were scaled)."""
    shares, written = {}, {}
    for i, ln in enumerate(lines):
        t = ln.split("$")[0].split()
        if len(t) != 4 or t[0][0].upper() != "C":
            continue
        a, b = t[1], t[2]
        if "**FLOATING" in ln and SUBSTRATE in (a, b):
            piece = b if a == SUBSTRATE else a
            shares.setdefault(net_of(piece), []).append((i, farads(t[3])))
        elif SUBSTRATE not in (a, b) and net_of(a) != net_of(b):
            for n in (net_of(a), net_of(b)):
                written[n] = written.get(n, 0.0) + farads(t[3])
    edits, scaled = {}, 0
    for net, sh in shares.items():
        total = sum(v for _, v in sh)
        both = written.get(net, 0.0)
        if total <= 0 or both <= 0:
            continue
        k = max(total - both, 0.0) / total
        scaled += 1
        for i, v in sh:
            edits[i] = v * k
    return edits, scaled


def reference_ports(path, cell="hurvo_core"):
    for line in joined_lines(open(path).read()):
        t = line.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == cell:
            return t[2:]
    raise NetlistError(f"{path}: no .subckt {cell}")


class _Union:
    def __init__(self):
        self.p = {}

    def find(self, a):
        self.p.setdefault(a, a)
        while self.p[a] != a:
            self.p[a] = self.p[self.p[a]]
            a = self.p[a]
        return a

    def join(self, a, b):
        self.p[self.find(a)] = self.find(b)


def convert(magic_text, ports, cell="hurvo_core"):
    """(netlist text, counts) of Magic's ext2spice output as `.subckt CELL` with ports in order."""
    lines = joined_lines(magic_text)
    subckts = [i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt")]
    ends = [i for i, ln in enumerate(lines) if ln.lower().startswith(".ends")]
    if len(subckts) != 1 or len(ends) != 1 or ends[0] < subckts[0]:
        raise NetlistError("Magic's netlist must hold exactly one .subckt ... .ends")
    head = lines[subckts[0]].split()
    magic_ports = head[2:]
    if sorted(magic_ports) != sorted(ports):
        raise NetlistError(f"Magic's ports {magic_ports} are not the schematic's {ports}")
    body = []
    counts = {"mos": 0, "res_dev": 0, "mim": 0, "other_dev": 0, "r": 0, "c": 0, "rfloat": 0,
              "nets_scaled": 0}
    first = subckts[0] + 1
    edits, counts["nets_scaled"] = ground_once(lines[first:ends[0]])
    dc = _Union()
    anchored = set(ports)          # nodes with a DC path of their own (ports, MOS channel and bulk)
    every = set()
    for j, ln in enumerate(lines[first:ends[0]]):
        t = ln.split("$")[0].split()      # Magic's trailing "$ **FLOATING" notes dropped
        if not t or t[0].startswith("*"):
            continue
        kind = t[0][0].upper()
        if kind == "X":
            params = [x for x in t[1:] if "=" in x]
            plain = [x for x in t[1:] if "=" not in x]
            model, nodes = plain[-1], [node_name(x) for x in plain[:-1]]
            every.update(nodes)
            if model.startswith("sg13_lv_") and model.endswith("mos"):
                if len(nodes) != 4:
                    raise NetlistError(f"MOS with {len(nodes)} nodes: {ln}")
                counts["mos"] += 1
                params.append("pre_layout=0")
                # drain, source and bulk: a channel and junctions (gmin) join them at DC
                dc.join(nodes[0], nodes[2])
                dc.join(nodes[0], nodes[3])
                anchored.update([nodes[0], nodes[2], nodes[3]])
            elif model in ("rppd", "rhigh", "rsil"):
                counts["res_dev"] += 1
                params.append("postsim=1")
                dc.join(nodes[0], nodes[1])
                anchored.update(nodes)
            elif model.startswith("cap_"):
                counts["mim"] += 1
            else:
                counts["other_dev"] += 1
                anchored.update(nodes)
            body.append(" ".join([t[0]] + nodes + [model] + params))
        elif kind in "RC":
            if len(t) != 4:
                raise NetlistError(f"an R or C line must have 2 nodes and a value: {ln}")
            a, b = node_name(t[1]), node_name(t[2])
            every.update([a, b])
            value = t[3]
            if kind == "R":
                counts["r"] += 1
                dc.join(a, b)
            else:
                farads(value)
                if j in edits:
                    value = f"{edits[j]:.6g}"
                counts["c"] += 1
            body.append(f"{t[0]} {a} {b} {value}")
        else:
            raise NetlistError(f"a line that this script does not know: {ln}")
    live = {dc.find(n) for n in anchored}
    ties = sorted({dc.find(n) for n in every if dc.find(n) not in live})
    for i, n in enumerate(ties):
        body.append(f"Rfloat{i} {n} 0 1e15")
    counts["rfloat"] = len(ties)
    text = [f"* {cell}: Magic's rc extraction of the drawn core, kit style ngspice(hrhc)",
            "* written by layout/rc_netlist.py from layout/extract_rc.tcl's output; do not edit",
            f".subckt {cell} " + " ".join(ports)] + body + [f".ends {cell}", ""]
    return "\n".join(text), counts


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    try:
        text, counts = convert(open(argv[1]).read(), reference_ports(argv[2]))
    except (OSError, NetlistError) as e:
        sys.exit(f"rc_netlist.py: {e}")
    if counts["mos"] == 0 or counts["r"] == 0 or counts["c"] == 0:
        sys.exit(f"rc_netlist.py: {argv[1]} holds no MOS, resistor or capacitor: {counts}")
    with open(argv[3], "w") as f:
        f.write(text)
    print(f"{argv[3]}: {counts['mos']} MOS, {counts['res_dev']} rppd/rhigh, {counts['mim']} MIM, "
          f"{counts['r']} wiring resistors, {counts['c']} capacitors, {counts['rfloat']} ties of "
          f"floating metal; {counts['nets_scaled']} nets' shares scaled for the capacitance written "
          f"between nets")


if __name__ == "__main__":
    main(sys.argv)
