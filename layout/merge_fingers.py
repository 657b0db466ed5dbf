#!/usr/bin/env python3
"""Merge the parallel fingers of Magic's flat extraction of the core into one device each.

Magic's ext2spice writes every finger of a multi-finger MOS as a device of its own; the core's
extraction has about 3,000 of them. This writes the same circuit with the fingers of one device
together: MOS lines whose drain and source (in either order), gate, bulk, model and length agree
become one line with the widths added, ng = the number of fingers, and the drain and source
junction areas and perimeters added side by side. Every other line (MIM, resistors, the wiring
capacitors) is copied unchanged. Electrically it is the circuit the extraction describes.

    python3 layout/merge_fingers.py IN.spice OUT.spice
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
        others = " ".join(f"{k}={v}" for k, v in grp["extra"].items()
                          if k not in ("w", "l", "ad", "as", "pd", "ps", "ng", "m"))
        text.append(f"{grp['name']} {d} {g} {s} {b} {model} w={value(w) * n:.6g} l={l} ng={n} "
                    f"ad={grp['a1']:.6g} as={grp['a2']:.6g} pd={grp['p1']:.6g} ps={grp['p2']:.6g} {others}".rstrip())
    return text


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    with open(sys.argv[1]) as f:
        lines = f.read().splitlines()
    merged = merge(lines)
    with open(sys.argv[2], "w") as f:
        f.write("\n".join(merged) + "\n")
    print(f"{sys.argv[2]}: {sum(1 for x in lines if MOS.match(x))} MOS fingers -> "
          f"{sum(1 for x in merged if MOS.match(x))} devices")


if __name__ == "__main__":
    main()
