#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rc_shorted.py: the core's rc netlist with its wiring's resistance taken out
# ----------------------------------------------------------------------------
"""Writes the core's rc netlist (layout/rc_netlist.py's output) with its wiring's resistance taken
out, the like-for-like reference against which the tank_rc bench reads what the wiring's
resistance adds to the tank's loss (benches/core_rc.py): the same extraction, finger by finger and
with the same capacitance.

Two forms. `shorted`: the pieces that the wiring joins become one node, named after the piece that
is a port where there is one; the resistors go, and so do the capacitors that end up with both ends
on one node. `scaled` (what the bench uses): every wiring resistor divided by FACTOR, the nodes
kept. The shorted form had no operating point within 7 minutes at slow (gain cell off), where the
rc netlist finds its own in under two: 3,000 fingers in parallel on one node each, as in the
capacitance-only extraction with its fingers as drawn, which fails its operating point at slow too
(docs/design-notes.md). The scaled form at 1/10 keeps the rc netlist's nodes and solves as it
does (63 s against 68 s at slow, gain cell off, both VTUNE ends); at 1/1000 it had no operating
point within 2 minutes either. The bench extrapolates from the two: the loss that the wiring adds
is linear in its resistance while it is small against each branch's reactance.

    python3 layout/rc_shorted.py RC.spice OUT.spice NAME [FACTOR]
        NAME: the written subcircuit's name; FACTOR: divide the wiring resistors by it (else short them)
"""
import sys


class ShortError(Exception):
    pass


def shorted(text, name):
    """(netlist text of .subckt NAME, counts) of an rc netlist with its wiring resistors shorted.
    A wiring resistor is an R line whose name does not start with Rfloat (a tie of floating metal)."""
    lines = text.splitlines()
    heads = [i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt")]
    ends = [i for i, ln in enumerate(lines) if ln.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise ShortError("the netlist must hold exactly one .subckt ... .ends")
    ports = lines[heads[0]].split()[2:]
    if not ports:
        raise ShortError("the subcircuit has no ports")
    parent = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    body = lines[heads[0] + 1:ends[0]]
    for ln in body:
        t = ln.split()
        if t and t[0][0].upper() == "R" and not t[0].startswith("Rfloat"):
            if len(t) != 4:
                raise ShortError(f"a resistor line must have 2 nodes and a value: {ln}")
            a, b = find(t[1]), find(t[2])
            if a != b:
                # a port names its group
                if b in ports and a not in ports:
                    a, b = b, a
                if a in ports and b in ports:
                    raise ShortError(f"the wiring joins two ports, {a} and {b}")
                parent[b] = a
    out, counts = [], {"r": 0, "c": 0, "c_dropped": 0, "dev": 0}
    for ln in body:
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        kind = t[0][0].upper()
        if kind == "R" and not t[0].startswith("Rfloat"):
            counts["r"] += 1
            continue
        if kind in "RC":
            if len(t) != 4:
                raise ShortError(f"an R or C line must have 2 nodes and a value: {ln}")
            a, b = find(t[1]), find(t[2])
            if kind == "C" and a == b:
                counts["c_dropped"] += 1
                continue
            counts["c"] += kind == "C"
            out.append(f"{t[0]} {a} {b} {t[3]}")
        elif kind == "X":
            nodes = [x for x in t[1:] if "=" not in x][:-1]
            rest = t[1 + len(nodes):]
            counts["dev"] += 1
            out.append(" ".join([t[0]] + [find(n) for n in nodes] + rest))
        else:
            raise ShortError(f"a line that this script does not know: {ln}")
    text = [f"* {name}: the core's rc netlist with its wiring resistors shorted (layout/rc_shorted.py)",
            f".subckt {name} " + " ".join(ports)] + out + [f".ends {name}", ""]
    return "\n".join(text), counts


def scaled(text, name, factor):
    """(netlist text of .subckt NAME, counts) of an rc netlist with every wiring resistor (an R line
    not named Rfloat*) divided by factor; nodes, devices and capacitors as they are."""
    if not factor > 1:
        raise ShortError(f"a factor of {factor} takes no resistance out")
    lines = text.splitlines()
    heads = [i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt")]
    ends = [i for i, ln in enumerate(lines) if ln.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise ShortError("the netlist must hold exactly one .subckt ... .ends")
    ports = lines[heads[0]].split()[2:]
    if not ports:
        raise ShortError("the subcircuit has no ports")
    out, counts = [], {"r": 0, "c": 0, "c_dropped": 0, "dev": 0}
    for ln in lines[heads[0] + 1:ends[0]]:
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        kind = t[0][0].upper()
        if kind == "R" and not t[0].startswith("Rfloat"):
            if len(t) != 4:
                raise ShortError(f"a resistor line must have 2 nodes and a value: {ln}")
            try:
                r = float(t[3])
            except ValueError:
                raise ShortError(f"a resistor value that this script does not read: {ln}")
            counts["r"] += 1
            out.append(f"{t[0]} {t[1]} {t[2]} {r / factor:.6g}")
        elif kind in "RC":
            if len(t) != 4:
                raise ShortError(f"an R or C line must have 2 nodes and a value: {ln}")
            counts["c"] += kind == "C"
            out.append(ln.strip())
        elif kind == "X":
            counts["dev"] += 1
            out.append(ln.strip())
        else:
            raise ShortError(f"a line that this script does not know: {ln}")
    text = [f"* {name}: the core's rc netlist with its wiring resistors divided by {factor:g} "
            "(layout/rc_shorted.py)", f".subckt {name} " + " ".join(ports)] + out + [f".ends {name}", ""]
    return "\n".join(text), counts


def main(argv):
    if len(argv) not in (4, 5):
        sys.exit(__doc__)
    try:
        if len(argv) == 5:
            text, counts = scaled(open(argv[1]).read(), argv[3], float(argv[4]))
        else:
            text, counts = shorted(open(argv[1]).read(), argv[3])
    except (OSError, ShortError, ValueError) as e:
        sys.exit(f"rc_shorted.py: {e}")
    if counts["r"] == 0 or counts["dev"] == 0:
        sys.exit(f"rc_shorted.py: {argv[1]} holds no wiring resistor or no device: {counts}")
    with open(argv[2], "w") as f:
        f.write(text)
    print(f"{argv[2]}: {counts['r']} wiring resistors {'scaled' if len(argv) == 5 else 'shorted'}, {counts['dev']} devices, "
          f"{counts['c']} capacitors kept, {counts['c_dropped']} left with both ends on one node")


if __name__ == "__main__":
    main(sys.argv)
