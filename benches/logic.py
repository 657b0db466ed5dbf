#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py: test counter (rtl/hurvo_test.sv) checked against the VCO model
# ----------------------------------------------------------------------------
"""A command bench with no corners (the counter is RTL; no process corner bears on it), run once by the
sign-off. Two parts, one after the other, each one process on one thread:

1. The self-checking bench in ngspice: the VCO model (model/hurvo.va, module hurvo_vco, compiled by
   OpenVAF into build/model/hurvo.osdi) drives DIV8 into the counter, which runs in Icarus through
   d_cosim (build/rtl/hurvo_test.vvp, as in benches/whole.sp). DIV8 enters the logic through an
   adc_bridge (threshold VDD/2, 10 ps delays); CLK50 (50 MHz, 0.5 ns edges) and RST_N (0.5 ns
   edges) come from the tester through 50 Ohm into the pins' 5 fF. RST_N is asserted at 1 ns and
   released at 20 ns: the window opens about 545 ns and closes about 945 ns. One transient of
   1.2 us (1.8 us where a second reset moves the window) a case, at 1.2 V. The expected code is
   the model's own frequency x 50 ns (saturating at 255): f0 = 8 x 64 / (time of 64 DIV8 periods),
   measured on DIV8 inside the window of the same run. Cases: two tuning points in each band
   (VTUNE 0.2 and 0.9 V behind the loop filter's last pole); the VCO stopped (the model's VDD held
   at 0.3 V: DONE by the time-out, CODE 0); a second reset in mid-window (DONE stays low where the
   first window would have ended, and the later code is right); the VCO started 280 ns after the
   reset's release; and two codes near saturation, the coil inductance L of the model scaled so
   that f0 is about 5.25 GHz (code 255: saturates, no wrap) and about 5.06 GHz (253). While each
   reset is held, every output must read 0 (a failure otherwise). d_cosim passes an output out of
   Icarus only when it changes, so a bit unknown from power-up reads 0 here (one that turns unknown
   later reads VDD/2 and fails the case): unknown bits are counted in part 2.
2. The reset test and code check in Icarus (benches/hurvo_test_reset_tb.sv, compiled into
   build/rtl/hurvo_test_reset.vvp by `make rtl`): RST_N asserted from time 0 and at odd times
   with DIV8 running, stopped or starting late; every output bit checked for X and Z from the
   first assertion on; codes of RTL clocks from 2.2 to 5.3 GHz.

Prints a comment line a case (expected and got) and two figures, once each:
  failures = N       cases whose DONE or CODE is wrong (ngspice cases and Icarus code cases)
  reset_unknown = N  output bits seen unknown (X or Z) after reset asserted (Icarus reset test)
Exits non-zero when a simulation fails or a reading can't be made (a check that can't run fails).
"""
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from hurvo.logic import (LogicError, bit_level, code_from_bits, code_ok, expected_code,  # noqa: E402
                         f0_from_div8, read_values)
from hurvo.report import figure_line  # noqa: E402

MODEL_VA = ROOT / "model" / "hurvo.va"
MODEL_OSDI = ROOT / "build" / "model" / "hurvo.osdi"
COUNTER_VVP = ROOT / "build" / "rtl" / "hurvo_test.vvp"
RESET_VVP = ROOT / "build" / "rtl" / "hurvo_test_reset.vvp"
SOURCES = {COUNTER_VVP: [ROOT / "rtl" / "hurvo_test.sv"],
           RESET_VVP: [ROOT / "rtl" / "hurvo_test.sv", ROOT / "benches" / "hurvo_test_reset_tb.sv"],
           MODEL_OSDI: [MODEL_VA]}

VDD = 1.2             # V: the typical supply; the logic's function does not depend on it
DIV8_CYCLES = 64      # DIV8 periods timed inside the window for the expected code
F_SAT = 5.25e9        # Hz: code 262.5 before saturation
F_BELOW = 5.06e9      # Hz: code 253, just below saturation

DECK = """* Hurvo logic bench, case {name}: the VCO model into the test counter (d_cosim)
.param vdd={vdd}
* the model's supply through the package's 0.2 Ohm: {supply_note}
vsup vsp 0 {supply}
rsup vsp VDD 0.2
* VTUNE behind the loop filter's last pole; band pins through 1 kOhm from the static supply
vts VTSRC 0 dc {vtune}
rts VTSRC VTUNE 2k
cts VTUNE 0 20p
vpin vpin 0 dc {{vdd}}
rb1 {b1node} BAND1 1k
rb0 {b0node} BAND0 1k
N1 VTUNE BAND1 BAND0 LOP LON DIV8 VDD 0 hurvo_vco_m
.model hurvo_vco_m hurvo_vco{params}
* the tank outputs into the LO buffers' input capacitance (an estimate)
clop LOP 0 50f
clon LON 0 50f
* tester: 50 MHz clock with 0.5 ns edges, RST_N ({rst_note}), each through 50 Ohm into the pin's 5 fF
vclk clks 0 pulse(0 {{vdd}} 5n 0.5n 0.5n 9.5n 20n)
rclk clks CLK50 50
cclk CLK50 0 5f
vrst rsts 0 pwl({rst_pwl})
rrst rsts RSTN 50
crst RSTN 0 5f
cdiv DIV8 0 5f
aadc [CLK50 RSTN DIV8] [clk50_d rstn_d div8_d] adc_thr
.model adc_thr adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p)
atest [clk50_d rstn_d div8_d] [c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d done_d] hurvo_test_cosim
.model hurvo_test_cosim d_cosim(simulation="ivlng" sim_args=["{vvp}"])
adac [c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d done_d] [c7 c6 c5 c4 c3 c2 c1 c0 done] dac_rail
.model dac_rail dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=20p t_fall=20p)
.control
pre_osdi {osdi}
set num_threads=1
save v(div8) v(done) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 10p {t_stop}
{measures}.endc
.end
"""


@dataclass
class Case:
    name: str
    about: str
    band: int = 2
    vtune: float = 0.55
    resets: list = field(default_factory=lambda: [(1e-9, 20e-9)])   # (assert, release), s
    vco: str = "on"           # on: the model's VDD ramps with the bench; late: 280 ns later; off: 0.3 V
    l_scale: float = 1.0      # the model's coil inductance over its default (near saturation)
    t_stop: float = 1.2e-6
    t_read: float = 1.19e-6   # CODE and DONE read here
    t_meas: float = 560e-9    # DIV8 timed from here (inside the last window)
    done_low_at: float = None  # DONE must still be low here (a window cut by a reset)
    need: str = None          # sat: f0 x 50 ns >= 256; below: 250 to 255


def cases():
    out = []
    for band in range(4):
        for vt in (0.2, 0.9):
            out.append(Case(f"band{band}_vt{int(vt * 100):03d}", f"band {band}, VTUNE {vt:.2f} V",
                            band=band, vtune=vt))
    out.append(Case("vco_stopped", "band 2, VTUNE 0.55 V, the model's VDD held at 0.3 V: DONE by its time-out, CODE 0",
                    vco="off"))
    out.append(Case("reset_mid_window", "band 2, VTUNE 0.55 V, RST_N again 700 to 720 ns: the count restarts",
                    resets=[(1e-9, 20e-9), (700e-9, 720e-9)], t_stop=1.8e-6, t_read=1.79e-6, t_meas=1260e-9,
                    done_low_at=1.2e-6))
    out.append(Case("vco_late", "band 1, VTUNE 0.55 V, the model's VDD ramps 280 to 300 ns, after RST_N's release",
                    band=1, vco="late"))
    out.append(Case("near_saturation", "band 3, VTUNE 0.9 V, L scaled for f0 about 5.25 GHz: code 255, no wrap",
                    band=3, vtune=0.9, need="sat"))
    out.append(Case("below_saturation", "band 3, VTUNE 0.9 V, L scaled for f0 about 5.06 GHz: code 253",
                    band=3, vtune=0.9, need="below"))
    return out


def default_l():
    """The model's default coil inductance, from its parameter declaration."""
    m = re.search(r"parameter\s+real\s+L\s*=\s*([-+0-9.eE]+)", MODEL_VA.read_text())
    if not m:
        raise LogicError(f"no parameter L in {MODEL_VA}")
    return float(m.group(1))


def pwl(points):
    return " ".join(f"{t * 1e9:.4g}n {v}" for t, v in points)


def rst_pwl(resets):
    pts = [(0.0, "{vdd}")]
    for a, r in resets:
        pts += [(a, "{vdd}"), (a + 0.5e-9, "0"), (r, "0"), (r + 0.5e-9, "{vdd}")]
    return pwl(pts)


def deck(case, l_model):
    if case.vco == "off":
        supply, note = "pwl(0 0 20n 0.3)", "held at 0.3 V (below half its value: the model is stopped)"
    elif case.vco == "late":
        supply, note = "pwl(0 0 280n 0 300n {vdd})", "0 until 280 ns, VDD at 300 ns"
    else:
        supply, note = "pwl(0 0 20n {vdd})", "ramps 0 to VDD in 20 ns"
    b1, b0 = (case.band >> 1) & 1, case.band & 1
    params = f" L={l_model * case.l_scale:.6g}" if case.l_scale != 1.0 else ""
    m = []
    for i, (a, r) in enumerate(case.resets):
        t_hold = r - 5e-9
        for b in range(8):
            m.append(f"meas tran h{i}_{b} find v(c{b}) at={t_hold * 1e9:.4g}n")
        m.append(f"meas tran h{i}_done find v(done) at={t_hold * 1e9:.4g}n")
    for b in range(8):
        m.append(f"meas tran b{b} find v(c{b}) at={case.t_read * 1e9:.4g}n")
    m.append(f"meas tran done_end find v(done) at={case.t_read * 1e9:.4g}n")
    if case.done_low_at is not None:
        m.append(f"meas tran done_mid find v(done) at={case.done_low_at * 1e9:.4g}n")
    if case.vco == "off":
        # meas max prints its time beside the value: echo the value alone
        m.append(f"meas tran div8_peak max v(div8) from=0 to={case.t_read * 1e9:.4g}n")
        m.append('echo "div8_max = $&div8_peak"')
    else:
        m.append(f"meas tran t_a when v(div8)={VDD / 2} rise=1 td={case.t_meas * 1e9:.4g}n")
        m.append(f"meas tran t_b when v(div8)={VDD / 2} rise={DIV8_CYCLES + 1} td={case.t_meas * 1e9:.4g}n")
    rst_note = ", ".join(f"low {a * 1e9:g} to {r * 1e9:g} ns" for a, r in case.resets)
    return DECK.format(name=case.name, vdd=VDD, supply=supply, supply_note=note, vtune=case.vtune,
                       b1node="vpin" if b1 else "0", b0node="vpin" if b0 else "0", params=params,
                       rst_note=rst_note, rst_pwl=rst_pwl(case.resets), vvp=COUNTER_VVP, osdi=MODEL_OSDI,
                       t_stop=f"{case.t_stop * 1e9:.4g}n", measures="".join(s + "\n" for s in m))


def run_ngspice(workdir, name, text):
    (workdir / f"{name}.sp").write_text(text)
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(out)
    if proc.returncode != 0 or re.search(r"^\s*Error", out, re.M) or "Transient op started" in out:
        raise RuntimeError(f"ngspice failed on {name} (see {workdir / name}.log)")
    return proc.stdout


def judge(case, vals):
    """(failed, comment) of one ngspice case."""
    why = []
    # while each reset is held every output reads 0 (d_cosim passes an output only when it changes in
    # Icarus, so a bit unknown from power-up reads 0 here: the Icarus reset test counts unknown bits)
    for i in range(len(case.resets)):
        for key in [f"h{i}_{b}" for b in range(8)] + [f"h{i}_done"]:
            try:
                level = bit_level(vals[key], VDD)
            except LogicError:
                level = "unknown"
            if level != 0:
                why.append(f"{key} {level} while RST_N is held")
    if case.vco == "off":
        if vals["div8_max"] > 0.25 * VDD:
            why.append(f"DIV8 ran (max {vals['div8_max']:.3g} V): not a stopped VCO")
        f0, expected, src = 0.0, 0.0, "VCO stopped"
    else:
        f0 = f0_from_div8(vals["t_a"], vals["t_b"], DIV8_CYCLES)
        expected = expected_code(f0)
        src = f"f0 {f0 / 1e6:.2f} MHz from {DIV8_CYCLES} DIV8 periods in the window"
        raw = f0 * 50e-9
        if case.need == "sat" and raw < 256:
            why.append(f"f0 x 50 ns is {raw:.2f}: not past saturation")
        if case.need == "below" and not 250 <= raw < 255:
            why.append(f"f0 x 50 ns is {raw:.2f}: not just below saturation")
    try:
        code = code_from_bits([vals[f"b{b}"] for b in range(7, -1, -1)], VDD)
        got_code = str(code)
        if not code_ok(code, expected):
            why.append("code off by more than 1")
    except LogicError as e:
        got_code = "unknown"
        why.append(str(e))
    try:
        done = bit_level(vals["done_end"], VDD)
    except LogicError:
        done = "unknown"
    if done != 1:
        why.append("DONE not high")
    if case.done_low_at is not None:
        try:
            mid = bit_level(vals["done_mid"], VDD)
        except LogicError:
            mid = "unknown"
        if mid != 0:
            why.append(f"DONE {mid} at {case.done_low_at * 1e9:g} ns: the first window was not cut")
    comment = (f"# model case {case.name} ({case.about}): expected CODE {expected:.2f} ({src}), DONE 1; "
               f"got CODE {got_code}, DONE {done}; outputs under reset {'0' if not any('held' in w for w in why) else 'not 0'}"
               + (f"; FAIL: {'; '.join(why)}" if why else ""))
    return bool(why), comment


def check_built():
    for built, srcs in SOURCES.items():
        if not built.is_file():
            raise LogicError(f"{built.relative_to(ROOT)} is missing (make rtl; the model: make model)")
        for s in srcs:
            if not s.is_file():
                raise LogicError(f"{s.relative_to(ROOT)} is missing")
            if s.stat().st_mtime > built.stat().st_mtime:
                raise LogicError(f"{built.relative_to(ROOT)} is older than {s.relative_to(ROOT)}")


def model_bench(workdir, lines):
    failures = 0
    l_model = default_l()
    f_ref = None
    for case in cases():
        if case.need:
            if f_ref is None:
                raise LogicError("no reference frequency for the saturation cases")
            case.l_scale = (f_ref / (F_SAT if case.need == "sat" else F_BELOW)) ** 2
        out = run_ngspice(workdir, case.name, deck(case, l_model))
        required = [f"h{i}_{b}" for i in range(len(case.resets)) for b in list(range(8)) + ["done"]]
        required += [f"b{b}" for b in range(8)] + ["done_end"]
        required += ["done_mid"] if case.done_low_at is not None else []
        required += ["div8_max"] if case.vco == "off" else ["t_a", "t_b"]
        vals = read_values(out, required)
        if case.name == "band3_vt090":
            f_ref = f0_from_div8(vals["t_a"], vals["t_b"], DIV8_CYCLES)
        failed, comment = judge(case, vals)
        failures += failed
        lines.append(comment)
        print(comment, flush=True)
    return failures


def parse_reset(text):
    """(code failures, unknown bits, case lines) from the Icarus reset test's output; LogicError when
    a figure is missing or garbled, or the case lines do not match the case count."""
    if "$finish called" not in text:
        raise LogicError("the Icarus reset test did not run to its end")
    vals = read_values(text, ["reset_cases", "reset_unknown", "code_failures"])
    n = vals["reset_cases"]
    case_lines = [ln for ln in text.splitlines() if ln.startswith("# reset/code case ")]
    if n < 1 or n != int(n) or len(case_lines) != n:
        raise LogicError(f"{len(case_lines)} case lines for {n:g} Icarus cases")
    fails = sum(ln.endswith("; FAIL") for ln in case_lines)
    if fails != vals["code_failures"]:
        raise LogicError(f"{fails} failing case lines against code_failures = {vals['code_failures']:g}")
    return int(vals["code_failures"]), int(vals["reset_unknown"]), case_lines


def reset_bench(workdir, lines):
    proc = subprocess.run(["vvp", "-n", str(RESET_VVP)], cwd=workdir, capture_output=True, text=True)
    (workdir / "reset_tb.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise RuntimeError(f"vvp failed on the Icarus reset test (see {workdir}/reset_tb.log)")
    fails, unknown, case_lines = parse_reset(proc.stdout + proc.stderr)
    for ln in case_lines:
        lines.append(ln)
        print(ln, flush=True)
    return fails, unknown


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or "")
    if not os.environ.get("SIGNOFF_DIR") or not workdir.is_dir():
        sys.exit("logic.py: $SIGNOFF_DIR is not set (the sign-off runs this bench)")
    lines = []
    try:
        check_built()
        print("# logic bench: model cases (ngspice, the VCO model with the counter in d_cosim, 1.2 V)", flush=True)
        f_model = model_bench(workdir, lines)
        print("# logic bench: reset test and code cases (Icarus, RTL clocks)", flush=True)
        f_rtl, u_rtl = reset_bench(workdir, lines)
    except (LogicError, RuntimeError, OSError, KeyError) as e:
        sys.exit(f"logic.py: {e}")
    print(f"# failures: {f_model} of the model cases, {f_rtl} of the Icarus code cases")
    print(figure_line("failures", f_model + f_rtl))
    print(figure_line("reset_unknown", u_rtl))


if __name__ == "__main__":
    main()
