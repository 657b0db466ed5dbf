#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rc_scaled.py: the core's rc netlist with its wiring's resistance divided down
# ----------------------------------------------------------------------------
"""Writes the core's rc netlist (layout/rc_netlist.py's output) with every wiring resistor (an R line
not named Rfloat*, which ties floating metal) divided by FACTOR, the nodes, devices and capacitors
as they are: the like-for-like reference against which the tank_rc bench reads what the wiring's
resistance adds to the tank's loss (benches/core_rc.py; make uses FACTOR 10). The same extraction,
finger by finger and with the same capacitance; the bench extrapolates linearly to no wiring
resistance. A reference with the wiring shorted (each net's pieces made one node) had no operating
point within 7 minutes at slow (gain cell off), and one at 1/1000 none within 2 minutes, where the
rc netlist finds its own in about a minute: 3,000 fingers in parallel on one node each solve slowly,
as in the capacitance-only extraction with its fingers as drawn (docs/design-notes.md). At 1/10 the
nodes stay apart and it solves as the rc netlist does (63 s against 68 s at slow).

    python3 layout/rc_scaled.py RC.spice OUT.spice NAME FACTOR
        NAME: the written subcircuit's name; FACTOR: divide the wiring resistors by it (> 1)
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from hurvo.rcnet import RCNetError, value  # noqa: E402


class ScaleError(Exception):
    pass


def scaled(text, name, factor):
    """(netlist text of .subckt NAME, counts) of an rc netlist with every wiring resistor (an R line
    not named Rfloat*) divided by factor; nodes, devices and capacitors as they are."""
    if not factor > 1:
        raise ScaleError(f"a factor of {factor} takes no resistance out")
    lines = text.splitlines()
    heads = [i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt")]
    ends = [i for i, ln in enumerate(lines) if ln.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise ScaleError("the netlist must hold exactly one .subckt ... .ends")
    ports = lines[heads[0]].split()[2:]
    if not ports:
        raise ScaleError("the subcircuit has no ports")
    out, counts = [], {"r": 0, "c": 0, "dev": 0}
    for ln in lines[heads[0] + 1:ends[0]]:
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        kind = t[0][0].upper()
        if kind == "R" and not t[0].startswith("Rfloat"):
            if len(t) != 4:
                raise ScaleError(f"a resistor line must have 2 nodes and a value: {ln}")
            try:
                r = value(t[3])
            except RCNetError:
                raise ScaleError(f"a resistor value that this script does not read: {ln}")
            counts["r"] += 1
            out.append(f"{t[0]} {t[1]} {t[2]} {r / factor:.6g}")
        elif kind in "RC":
            if len(t) != 4:
                raise ScaleError(f"an R or C line must have 2 nodes and a value: {ln}")
            counts["c"] += kind == "C"
            out.append(ln.strip())
        elif kind == "X":
            counts["dev"] += 1
            out.append(ln.strip())
        else:
            raise ScaleError(f"a line that this script does not know: {ln}")
    text = [f"* {name}: the core's rc netlist with its wiring resistors divided by {factor:g} "
            "(layout/rc_scaled.py)", f".subckt {name} " + " ".join(ports)] + out + [f".ends {name}", ""]
    return "\n".join(text), counts


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__)
    try:
        text, counts = scaled(open(argv[1]).read(), argv[3], float(argv[4]))
    except (OSError, ScaleError, ValueError) as e:
        sys.exit(f"rc_scaled.py: {e}")
    if counts["r"] == 0 or counts["dev"] == 0:
        sys.exit(f"rc_scaled.py: {argv[1]} holds no wiring resistor or no device: {counts}")
    with open(argv[2], "w") as f:
        f.write(text)
    print(f"{argv[2]}: {counts['r']} wiring resistors divided by {argv[4]}, {counts['dev']} devices, "
          f"{counts['c']} capacitors kept")


if __name__ == "__main__":
    main(sys.argv)
