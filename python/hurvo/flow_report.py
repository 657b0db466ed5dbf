# ----------------------------------------------------------------------------
# flow_report.py: the counter's OpenROAD flow figures, read from its reports
# ----------------------------------------------------------------------------
"""Run by flow/run.sh.

Inputs: the detailed router's log (5_2_route.log) and its violation report (5_route_drc.rpt), and the
report of flow/sta.tcl at each Liberty corner (sections that start with a line "== name"). A report or
section that is missing, or a line that does not parse, raises FlowReportError: no figure is printed
for it, and the command exits non-zero.

Usage: python3 -m hurvo.flow_report ROUTE_LOG DRC_RPT slow=STA_RPT fast=STA_RPT [typ=STA_RPT]
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

from .report import figure_line, finite_number, report_text

CORNERS = ("slow", "fast")


class FlowReportError(ValueError):
    """A flow report that is missing, incomplete or garbled."""


def read_text(path):
    return report_text(path, FlowReportError, "no such report")


def section(text, name):
    """Lines between '== name' and the next '== ' line; the header must be there exactly once."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip() == f"== {name}"]
    if len(starts) != 1:
        raise FlowReportError(f"section '== {name}' found {len(starts)} times")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("== "):
            break
        body.append(line)
    return "\n".join(body)


def _number(text, what):
    return finite_number(text, f"{what} (no constrained path?)", FlowReportError)


def _one(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowReportError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def sta_corner(text):
    """The corner named in the report's first section header."""
    m = re.search(r"^== hurvo_sta corner (\S+)\s*$", text, flags=re.MULTILINE)
    if not m:
        raise FlowReportError("no '== hurvo_sta corner' header")
    return m.group(1)


def worst_slacks(text):
    """(setup, hold) worst slack in ns over all paths, from OpenSTA's report_worst_slack."""
    body = section(text, "worst_slack")
    setup = _one(r"^worst slack max (\S+)\s*$", body, "worst setup slack")
    hold = _one(r"^worst slack min (\S+)\s*$", body, "worst hold slack")
    return _number(setup, "worst setup slack"), _number(hold, "worst hold slack")


def antenna_violations(text):
    """(nets, pins) that break the antenna rule, from check_antennas."""
    body = section(text, "antennas")
    nets = _one(r"Found (\d+) net violations", body, "antenna net violations")
    pins = _one(r"Found (\d+) pin violations", body, "antenna pin violations")
    return int(nets), int(pins)


def drc_violations(route_log, drc_rpt):
    """Violations left by the detailed router: the last count in its log, checked against its report."""
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowReportError("route log: no 'Number of violations' line (detailed routing did not finish)")
    n = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_rpt, flags=re.MULTILINE))
    if listed != n:
        raise FlowReportError(f"route log says {n} violations, its DRC report lists {listed}")
    return n


def area(text):
    """(cell area um2, utilisation %, die width um, die height um)."""
    body = section(text, "area")
    cells, util = _one(r"^Design area (\S+) um\^2 (\S+)% utilization\.\s*$", body, "design area")
    w, h = _one(r"^die (\S+) x (\S+) um\s*$", body, "die size")
    return (_number(cells, "design area"), _number(util, "utilisation"),
            _number(w, "die width"), _number(h, "die height"))


def total_power_w(text):
    """Total power in W, the 'Total' row of report_power (internal, switching, leakage, total)."""
    body = section(text, "power")
    row = _one(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", body, "power total")
    internal, switching, leakage, total = (_number(x, "power") for x in row)
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowReportError(f"power total {total} is not the sum of its parts")
    return total


def setup_warnings(text):
    """Lines that check_setup printed (unconstrained endpoints, unclocked registers, loops)."""
    return len([line for line in section(text, "check_setup").splitlines() if line.strip()])


def electrical_violations(text):
    """Pins over Liberty's slew, capacitance or fanout limit (report_check_types -violators)."""
    return section(text, "electrical").count("(VIOLATED)")


def figures(route_log, drc_rpt, sta):
    """[(name, value)] of the flow from the report texts; sta maps corner name to its report text."""
    for corner in CORNERS:
        if corner not in sta:
            raise FlowReportError(f"no timing report at the {corner} corner")
    for corner, text in sta.items():
        if sta_corner(text) != corner:
            raise FlowReportError(f"report given as {corner} is of corner {sta_corner(text)}")
    drc = drc_violations(route_log, drc_rpt)
    ant_nets, ant_pins = antenna_violations(sta["slow"])
    out = [("route_violations", drc + ant_nets),
           ("route_drc_violations", drc),
           ("antenna_net_violations", ant_nets),
           ("antenna_pin_violations", ant_pins)]
    for corner in sta:
        setup, hold = worst_slacks(sta[corner])
        out += [(f"setup_slack_{corner}_ns", setup), (f"hold_slack_{corner}_ns", hold),
                (f"check_setup_lines_{corner}", setup_warnings(sta[corner])),
                (f"electrical_violations_{corner}", electrical_violations(sta[corner]))]
    cells, util, w, h = area(sta["slow"])
    out += [("cell_area_um2", cells), ("utilization_pct", util), ("die_area_um2", w * h)]
    if "typ" in sta:
        out.append(("power_typ_uw", total_power_w(sta["typ"]) * 1e6))
    return out


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        route_log, drc_rpt = read_text(argv[0]), read_text(argv[1])
        sta = {}
        for arg in argv[2:]:
            corner, sep, path = arg.partition("=")
            if not sep:
                raise FlowReportError(f"argument {arg!r} is not CORNER=REPORT")
            sta[corner] = read_text(path)
        lines = [figure_line(name, value) for name, value in figures(route_log, drc_rpt, sta)]
    except FlowReportError as e:
        print(f"flow report: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
