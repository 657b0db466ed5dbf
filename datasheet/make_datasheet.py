#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_datasheet.py: the datasheet and its plots from a sign-off run
# ----------------------------------------------------------------------------
"""Write Hurvo's datasheet (datasheet/hurvo.md) and its plots from the last sign-off run.

Usage: python3 datasheet/make_datasheet.py [RUN_DIR] [OUT_DIR]
       (defaults: build/signoff/hurvo and datasheet; `make datasheet` calls it)

Everything printed comes from the run's folder: report.json (verdict, each row's worst figure) and
the benches' own outputs under RUN_DIR/spec/BENCH/CORNER/ (sweep and startup: command.log and the
start-up waveforms; whole and power: run.log; model and flow: command.log). Nothing is simulated
here. A bench output that is missing or cannot be read stops the script with an error: the
datasheet is never written from part of a run. The core's layout plot is drawn from the GDS by
layout/plot_gds.py.
"""
import datetime
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from hurvo.report import finite_number, parse_figure_line, report_text  # noqa: E402
CORNERS = ("typical", "slow", "fast")
CORNER_TEXT = {"typical": "tt, 1.2 V, 27 C", "slow": "ss, 1.08 V, -40 C, wcs",
               "fast": "ff, 1.32 V, 105 C, bcs"}
STYLE = {"typical": "-", "slow": "--", "fast": ":"}
POINT = re.compile(r"^\* band (\d) VTUNE ([0-9.]+) V: f0 ")


class RunError(Exception):
    """A bench output that the datasheet needs is missing or garbled."""


def read_text(path):
    return report_text(path, RunError, "missing bench output")


def number(text, where):
    return finite_number(text, where, RunError)


def figure(line, where):
    """(name, value) of a figure line, None for another line (python/hurvo/report.py)."""
    try:
        return parse_figure_line(line)
    except ValueError as e:
        raise RunError(f"{where}: {e}") from None


def figures(text, where):
    """The 'name = value' lines of a bench output, in order, as (name, value)."""
    return [f for f in (figure(line, where) for line in text.splitlines()) if f]


def last(figs, name, where):
    vals = [v for n, v in figs if n == name]
    if not vals:
        raise RunError(f"{where}: no figure '{name}'")
    return vals[-1]


def sweep_points(text, where):
    """The sweep's points: one dict a '* band B VTUNE V: f0 ...' header with the figures under it."""
    points, cur = [], None
    for line in text.splitlines():
        m = POINT.match(line)
        if m:
            cur = {"band": int(m.group(1)), "vtune": float(m.group(2))}
            points.append(cur)
            continue
        f = figure(line, where)
        if f and cur is not None and f[0] not in cur:
            cur[f[0]] = f[1]
    need = ("f0_mhz", "amp_vpp", "pn_dbc", "pn_fm_dbc", "noise_factor", "kvco_mhz_v", "push_mhz_ma")
    for p in points:
        for n in need:
            if n not in p:
                raise RunError(f"{where}: band {p['band']} VTUNE {p['vtune']}: no '{n}'")
    if len(points) != 20 or {(p["band"], p["vtune"]) for p in points} != {
            (b, v) for b in range(4) for v in (0.2, 0.375, 0.55, 0.725, 0.9)}:
        raise RunError(f"{where}: {len(points)} points, not the 4 bands x 5 tuning voltages")
    return points


def budget_block(text, where):
    """The sweep's comment lines of the noise budget at its worst point, as printed."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.startswith("* budget at the worst point"):
            block = [line]
            for rest in lines[i + 1:]:
                if not rest.startswith("*  "):
                    break
                block.append(rest)
            if len(block) < 5:
                raise RunError(f"{where}: budget block cut short")
            return block
    raise RunError(f"{where}: no noise budget block")


def fm_parts(block, where):
    """{part: dBc/Hz} of the budget's 'FM parts at 1 MHz' list."""
    out, inside = {}, False
    for line in block:
        if "FM parts at 1 MHz" in line:
            inside = True
            continue
        if inside:
            m = re.match(r"^\*\s+(.+?)\s+(-?[0-9.]+)\s*$", line)
            if not m:
                raise RunError(f"{where}: unreadable FM part line '{line}'")
            out[m.group(1)] = float(m.group(2))
    if not out:
        raise RunError(f"{where}: no FM parts in the budget")
    return out


# The sweep's figures on the bench reference (the kit NMOS mirror that sinks IREF in the sweep):
# its own output noise at 1 MHz, which the phase-noise figures assume, and the estimate's
# sensitivity to it at the worst point
REFERENCE_FIGURES = ("iref_noise_pa_rthz", "pn_iref_db_per_doubling")


def reference_figures(text, where):
    """{figure: value} of the sweep's reference figures; a missing one stops the script."""
    figs = figures(text, where)
    return {n: last(figs, n, where) for n in REFERENCE_FIGURES}


def startup_wave(path):
    """(t_ns, vdd, vdiff) from a start-up bench's wrdata file (t, V(VDD), t, V(LOP) - V(LON))."""
    t, vdd, vd = [], [], []
    for n, line in enumerate(read_text(path).splitlines()):
        cols = line.split()
        if not cols:
            continue
        if len(cols) != 4:
            raise RunError(f"{path}:{n + 1}: {len(cols)} columns, not 4")
        t.append(number(cols[0], path) * 1e9)
        vdd.append(number(cols[1], path))
        vd.append(number(cols[3], path))
    if len(t) < 100:
        raise RunError(f"{path}: {len(t)} samples")
    return t, vdd, vd


def spec_items(report):
    """{row: text} of the spec check in report.json."""
    check = report.get("checks", {}).get("spec") if isinstance(report.get("checks"), dict) else None
    if not check or not check.get("items"):
        raise RunError("report.json has no spec check with items")
    return {it["name"]: it["text"] for it in check["items"]}


def run_name(run_dir, report):
    """Which run the figures come from: the report's time and the commit of the tree that made it
    (the git tree holding RUN_DIR, i.e. RUN_DIR/../../.., not the tree of this script)."""
    stamp = datetime.datetime.fromtimestamp(
        os.path.getmtime(run_dir / "report.json"), datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        tree_dir = Path(run_dir).resolve().parents[2]
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tree_dir, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=tree_dir,
                               capture_output=True, text=True, check=True).stdout.strip()
        tree = f"commit {head}" + (" with local changes" if dirty else "")
    except (OSError, IndexError, subprocess.CalledProcessError):
        tree = "a tree outside git"
    return f"`signoff run signoff/hurvo.toml` ({report.get('verdict', '?')}), report of {stamp}, {tree}"


def collect(run_dir):
    run_dir = Path(run_dir)
    report = json.loads(read_text(run_dir / "report.json"))
    spec = run_dir / "spec"
    data = {"report": report, "items": spec_items(report), "run": run_name(run_dir, report),
            "sweep": {}, "budget": {}, "whole": {}, "power": {}, "startup": {}, "wave": {}}
    for c in CORNERS:
        where = f"sweep at {c}"
        text = read_text(spec / "sweep" / c / "command.log")
        data["sweep"][c] = sweep_points(text, where)
        data.setdefault("cover", {})[c] = last(figures(text, where), "cover_margin_mhz", where)
        data["budget"][c] = budget_block(text, where)
        data.setdefault("reference", {})[c] = reference_figures(text, where)
        w = figures(read_text(spec / "whole" / c / "run.log"), f"whole at {c}")
        data["whole"][c] = {n: last(w, n, f"whole at {c}") for n in
                            ("code", "f0_mhz", "code_err_counts", "swing_vpp")}
        s = figures(read_text(spec / "startup" / c / "command.log"), f"startup at {c}")
        data["startup"][c] = {"t90": [v for n, v in s if n == "t90_ns"],
                              "late": last(s, "t90_late_ns", f"startup at {c}")}
        if not data["startup"][c]["t90"]:
            raise RunError(f"startup at {c}: no t90_ns")
        data["wave"][c] = startup_wave(spec / "startup" / c / "su_b0_v200.txt")
    p = figures(read_text(spec / "power" / "typical" / "run.log"), "power at typical")
    data["power"] = {n: last(p, n, "power at typical") for n in ("p_mw", "idd_ma")}
    data["model"], data["model_card"] = {}, {}
    for c in CORNERS:
        text = read_text(spec / "model" / c / "command.log")
        figs = dict(figures(text, f"model at {c}"))
        for n in ("freq_err_pct", "cover_margin_mhz", "pn_model_dbc", "kvco_model_mhz_v"):
            if n not in figs:
                raise RunError(f"model at {c}: no figure '{n}'")
        data["model"][c] = figs
        data["model_card"][c] = model_card(text, f"model at {c}")
    flow = dict(figures(read_text(spec / "flow" / "typical" / "command.log"), "flow"))
    for n in FLOW_FIGURES:
        if n not in flow:
            raise RunError(f"flow: no figure '{n}'")
    data["flow"] = flow
    return data


FLOW_FIGURES = {"route_violations": "routing and antenna violations",
                "setup_slack_slow_ns": "worst setup slack, slow Liberty, 5 % derate (ns)",
                "hold_slack_slow_ns": "worst hold slack, slow Liberty, 5 % derate (ns)",
                "setup_slack_fast_ns": "worst setup slack, fast Liberty, 5 % derate (ns)",
                "hold_slack_fast_ns": "worst hold slack, fast Liberty, 5 % derate (ns)",
                "cell_area_um2": "cell area (um2)",
                "die_area_um2": "die area (um2)",
                "power_typ_uw": "power at the typical Liberty, default activity (uW)"}
CARD_UNIT = {"L": "H", "C0": "F", "CB0": "F", "CB1": "F", "CV": "F", "VC": "V", "VW": "V", "A0": "V",
             "A1": "V/V", "VCM": "V", "Q": "1", "RP": "Ohm", "F": "1", "KPUSH": "Hz/A", "ITN": "A/rtHz",
             "SVT": "V/rtHz", "OFFSET": "Hz"}
CARD = re.compile(r"^\*\s+([A-Z][A-Z0-9]*) = (\S+)\s*$")


def model_card(text, where):
    """{name: value} of the model bench's fitted parameters ('*   NAME = value' comment lines)."""
    card = {m.group(1): number(m.group(2), f"{where}: {m.group(1)}")
            for m in map(CARD.match, text.splitlines()) if m}
    for n in ("L", "C0", "CB0", "CB1", "CV", "VC", "VW", "Q", "RP", "F"):
        if n not in card:
            raise RunError(f"{where}: no fitted parameter '{n}'")
    return card


# ---------------------------------------------------------------- plots

def plot_frequency(data, out):
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    colours = ("C0", "C1", "C2", "C3")
    for c in CORNERS:
        for b in range(4):
            pts = sorted((p["vtune"], p["f0_mhz"]) for p in data["sweep"][c] if p["band"] == b)
            ax.plot([v for v, _ in pts], [f for _, f in pts], STYLE[c], color=colours[b], marker=".",
                    label=f"band {b}" if c == "typical" else None)
    ax.axhspan(2400, 2497, color="0.9", zorder=0)
    ax.set_xlabel("VTUNE (V)")
    ax.set_ylabel("f0 (MHz)")
    ax.set_title("Frequency against VTUNE (extracted core; solid typical, dashed slow, dotted fast)",
                 fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(dpi=80, fname=out / "frequency.png")
    plt.close(fig)


def plot_amplitude_noise(data, out):
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    for c in CORNERS:
        pts = sorted(data["sweep"][c], key=lambda p: p["f0_mhz"])
        f = [p["f0_mhz"] for p in pts]
        a1.plot(f, [p["amp_vpp"] for p in pts], STYLE[c], marker=".", label=c)
        a2.plot(f, [p["pn_dbc"] for p in pts], STYLE[c], marker=".", label=c)
    a1.axhline(0.8, color="r", lw=0.8)
    a1.set_ylabel("swing (Vpp diff.)")
    a1.set_title("Amplitude and phase-noise ESTIMATE at 1 MHz against f0 (extracted core)", fontsize=8)
    a2.axhline(-110, color="r", lw=0.8)
    a2.axhline(-115, color="r", lw=0.8, ls="--")
    a2.set_ylabel("L(1 MHz), estimate (dBc/Hz)")
    a2.set_xlabel("f0 (MHz)")
    for a in (a1, a2):
        a.grid(alpha=0.3)
        a.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(dpi=80, fname=out / "amplitude_noise.png")
    plt.close(fig)


def plot_budget(data, corner, out):
    parts = fm_parts(data["budget"][corner], f"sweep at {corner}")
    names = list(parts)
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    ax.barh(names, [p + 180 for p in parts.values()], left=-180)
    ax.invert_yaxis()
    ax.axvline(-110, color="r", lw=0.8)
    ax.set_xlim(-180, -100)
    ax.set_xlabel("dBc/Hz at 1 MHz (estimate)")
    ax.set_title(f"FM parts at the worst phase-noise point, {corner} (extracted core, estimate)",
                 fontsize=8)
    ax.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(dpi=80, fname=out / "noise_budget.png")
    plt.close(fig)


def envelope(t, v, step_ns=1.0):
    """Peak |v| in each step_ns bin of time: the oscillation's envelope, (bin start, peak)."""
    bins = {}
    for ti, vi in zip(t, v):
        k = int(ti // step_ns)
        bins[k] = max(bins.get(k, 0.0), abs(vi))
    ks = sorted(bins)
    return [k * step_ns for k in ks], [bins[k] for k in ks]


def plot_startup(data, out):
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for i, c in enumerate(CORNERS):
        t, vdd, vd = data["wave"][c]
        te, pk = envelope(t, vd)
        ax.plot(te, pk, STYLE[c], color=f"C{i}", label=f"peak of V(LOP) - V(LON), {c}")
        ax.plot(t, vdd, STYLE[c], color="k", lw=0.6, label=f"VDD, {c}")
    ax.set_xlabel("time from the start of the VDD ramp (ns)")
    ax.set_ylabel("V")
    ax.set_title("Start-up from a VDD ramp, band 0, VTUNE 0.2 V (extracted core): envelope, 1 ns bins",
                 fontsize=8)
    ax.legend(fontsize=6, ncol=2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(dpi=80, fname=out / "startup.png")
    plt.close(fig)


# ---------------------------------------------------------------- text

def rng(values, fmt="{:.1f}"):
    lo, hi = min(values), max(values)
    return fmt.format(lo) if fmt.format(lo) == fmt.format(hi) else f"{fmt.format(lo)} to {fmt.format(hi)}"


def by_corner(data, fn, fmt="{:.1f}"):
    return " | ".join(rng(fn(c), fmt) for c in CORNERS)


def write_markdown(data, out, layout_png):
    sw = data["sweep"]
    worst_c = max(CORNERS, key=lambda c: max(p["pn_dbc"] for p in sw[c]))
    model = data["model"]
    flow = data["flow"]
    L = []
    L += ["# Hurvo: 2.4 GHz LC VCO hard macro, IHP SG13G2 — datasheet", "",
          "Generated by datasheet/make_datasheet.py (`make datasheet`) from the run named below; do "
          "not edit by hand.", "",
          f"Run: {data['run']}. Core figures are from the drawn core's capacitance-only extraction "
          "(\"extracted\"); the sequencer, test buffer, divider and detector are schematics; the model "
          "rows are the Verilog-A model. Phase noise is an **estimate** (Leeson's formula with F from "
          ".noise at the mid-swing operating point, Rp and Q at f0, the tail's noise at 2 f0 and the FM "
          "terms at 1 MHz), not a phase-noise simulation. IREF is sunk in the sweep by a reference "
          "output of the kit's devices (a cascoded NMOS mirror fed from an ideal 50 uA), whose noise "
          "the estimate includes; a reference with more noise moves the estimate by the sensitivity "
          "given below, per doubling of its noise current.", "",
          "Corners: " + "; ".join(f"{c}: {CORNER_TEXT[c]}" for c in CORNERS) + ".", "",
          "## Pins", "",
          "| pin | kind | function |", "|---|---|---|",
          "| VDD, VSS | supply | 1.2 V +/- 10 %, -40 to 105 C |",
          "| IREF | analog in | 50 uA reference current into the tail mirror; for the start-up time below, "
          "IREF is at its full value before VDD rises, or VDD rises within 20 ns (with IREF rising together "
          "with a slower VDD ramp the start-up time is not met: see the start-up row) |",
          "| VTUNE | analog in | tuning voltage, 0.2 to 0.9 V |",
          "| BAND1, BAND0 | static CMOS in | band code 0 to 3 (0 lowest frequency) |",
          "| LOP, LON | analog out | tank nodes to the LO buffers; the coil attaches here |",
          "| DET, DETREF | analog out | amplitude detector and its reference (test pin) |",
          "| TEST_EN | static CMOS in | powers the test buffer and divider |",
          "| DIV8 | CMOS out | f0 / 8 to the test counter |",
          "| CLK50, RST_N | CMOS in | test counter: 50 MHz bench clock, asynchronous reset (low) |",
          "| CODE[7:0], DONE | CMOS out | test counter: f0 x 50 ns, and its ready flag |", "",
          "## Electrical characteristics", "",
          "Over the 4 bands x 5 tuning voltages of the sweep bench unless named; min to max at each "
          "corner.", "",
          "| parameter | limit | typical | slow | fast | source |", "|---|---|---|---|---|---|"]
    for b in range(4):
        L.append(f"| f0, band {b}, VTUNE 0.2 to 0.9 V (MHz) | | " + by_corner(
            data, lambda c, b=b: [p["f0_mhz"] for p in sw[c] if p["band"] == b], "{:.0f}")
            + " | sweep, extracted |")
    L += ["| band coverage margin over 2.400 to 2.497 GHz (MHz) | >= 0 | " + by_corner(
              data, lambda c: [data["cover"][c]]) + " | sweep, extracted |",
          "| Kvco, large signal (MHz/V) | | " + by_corner(data, lambda c: [p["kvco_mhz_v"] for p in sw[c]],
                                                           "{:.0f}") + " | sweep, extracted |",
          "| pushing, tail current step (MHz/mA) | | " + by_corner(
              data, lambda c: [p["push_mhz_ma"] for p in sw[c]]) + " | sweep, extracted |",
          "| differential swing (Vpp) | >= 0.8 | " + by_corner(
              data, lambda c: [p["amp_vpp"] for p in sw[c]], "{:.2f}") + " | sweep, extracted |",
          "| phase noise at 1 MHz, estimate (dBc/Hz) | <= -110 | " + by_corner(
              data, lambda c: [p["pn_dbc"] for p in sw[c]]) + " | sweep, extracted |",
          "| noise factor F at mid-swing | | " + by_corner(
              data, lambda c: [p["noise_factor"] for p in sw[c]], "{:.2f}") + " | sweep, extracted |",
          "| reference noise on IREF at 1 MHz that the phase-noise figures assume (pA/rtHz) | | " + by_corner(
              data, lambda c: [data["reference"][c]["iref_noise_pa_rthz"]], "{:.2f}")
          + " | sweep, bench reference (kit NMOS mirror) |",
          "| phase noise's sensitivity to that reference noise, worst point (dB per doubling) | | "
          + by_corner(data, lambda c: [data["reference"][c]["pn_iref_db_per_doubling"]], "{:+.3f}")
          + " | sweep, extracted |",
          "| start-up t90 from VDD at 90 % (ns): VDD ramped from 0 in 20 ns with IREF at 50 uA from the "
          "start; it holds for a slower VDD ramp only with IREF at its full value before VDD rises. With "
          "IREF rising together with a slow VDD ramp, the 500 ns are not met: the power-on phases end "
          "before VDD is up, and the tail's gate filter then holds the tail current low for tens of "
          "microseconds | <= 500 | " + by_corner(
              data, lambda c: data["startup"][c]["t90"], "{:.0f}") + " | startup, extracted |",
          "| start-up t90 from a late IREF (ns): IREF stepped to 50 uA 1 us after the VDD ramp | <= 500 | "
          + by_corner(
              data, lambda c: [data["startup"][c]["late"]], "{:.0f}") + " | startup, extracted |",
          "| test code - f0 x 50 ns, centre setting (counts) | +/- 1 | " + by_corner(
              data, lambda c: [data["whole"][c]["code_err_counts"]], "{:+.2f}") + " | whole, extracted |",
          "| swing in the whole circuit (Vpp) | >= 0.8 | " + by_corner(
              data, lambda c: [data["whole"][c]["swing_vpp"]], "{:.2f}") + " | whole, extracted |",
          f"| supply power, band 0, VTUNE 0.2 V, test path on (mW) | <= 8 | {data['power']['p_mw']:.2f} "
          f"({data['power']['idd_ma']:.2f} mA) | | | power, extracted |",
          "| model frequency against the transistors (%) | <= 1 | " + " | ".join(
              f"{model[c]['freq_err_pct']:.2f}" for c in CORNERS) + " | model bench, model |"]
    for row in ("startup_gm", "flatness"):
        if row in data["items"]:
            L.append(f"| {row} (report) | | {data['items'][row]} | | | report.json |")
    L += ["", "![frequency](frequency.png)", "", "![amplitude and noise](amplitude_noise.png)", "",
          f"## Noise budget at the worst point ({worst_c}, estimate)", "", "```"]
    L += [line.lstrip("* ").rstrip() if line.startswith("* budget") else line[1:].rstrip()
          for line in data["budget"][worst_c]]
    L += ["```", "", "![noise budget](noise_budget.png)", "",
          "## Start-up", "", "![start-up](startup.png)", "",
          "## Test mode timing", "",
          "| event | time | note |", "|---|---|---|",
          "| RST_N low | any | both clock domains reset asynchronously; CODE = 0, DONE = 0 |",
          "| RST_N rises | t = 0 | each domain releases through two flip-flops of its own clock |",
          "| window opens | 26 CLK50 cycles (520 ns) | after the 500 ns start-up limit |",
          "| window | 20 CLK50 cycles (400 ns) | enable synchronised into the DIV8 domain (2 flip-flops) |",
          "| DONE rises | 3 CLK50 cycles (60 ns) after the window closes | done flag back through 2 flip-flops; "
          "8 cycles by time-out when DIV8 is stopped (CODE 0) |",
          "| CODE[7:0] | held while DONE is high | round(f0 x 50 ns) within 1 count, saturating at 255 |",
          "", "## Verilog-A model (model/hurvo.va)", "",
          "Fitted by the model bench at each corner to six transistor points of the macro with the "
          "extracted core, and compared at two held-out points; the model's figures below are the "
          "model's, its phase noise an estimate.", "",
          "| figure | limit | " + " | ".join(CORNERS) + " |", "|---|---|---|---|---|",
          "| frequency error at held-out points (%) | <= 1 | " + " | ".join(
              f"{model[c]['freq_err_pct']:.3f}" for c in CORNERS) + " |",
          "| model's band coverage margin (MHz) | >= 0 | " + " | ".join(
              f"{model[c]['cover_margin_mhz']:.1f}" for c in CORNERS) + " |",
          "| model's phase noise at 1 MHz, band 1, VTUNE 0.55 V (dBc/Hz, estimate) | | " + " | ".join(
              f"{model[c]['pn_model_dbc']:.1f}" for c in CORNERS) + " |"]
    names = list(data["model_card"]["typical"])
    L += [f"| {n} ({CARD_UNIT.get(n, '')}) | | " + " | ".join(f"{data['model_card'][c].get(n, float('nan')):.4g}" for c in CORNERS)
          + " |" for n in names]
    L += ["", "## Test counter (OpenROAD, sg13g2_stdcell)", "",
          "Routed by the kit's stock flow (flow/run.sh) in the same run (bench flow).", "",
          "| figure | value |", "|---|---|"]
    L += [f"| {text} | {flow[n]:g} |" for n, text in FLOW_FIGURES.items()]
    L += ["", "## Core layout", "", f"![core layout]({layout_png})", ""]
    (out / "hurvo.md").write_text("\n".join(L) + "\n")


def main(argv):
    run_dir = Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/hurvo"
    out = Path(argv[2]) if len(argv) > 2 else ROOT / "datasheet"
    try:
        data = collect(run_dir)
    except (RunError, json.JSONDecodeError) as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    worst_c = max(CORNERS, key=lambda c: max(p["pn_dbc"] for p in data["sweep"][c]))
    plot_frequency(data, out)
    plot_amplitude_noise(data, out)
    plot_budget(data, worst_c, out)
    plot_startup(data, out)
    write_markdown(data, out, "core_layout.png")
    print(f"datasheet: {out / 'hurvo.md'} from {run_dir}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
