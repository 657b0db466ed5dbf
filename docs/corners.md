# Hurvo at the crossings of its ranges

Each block's shortest bench, run once, outside CI, at the crossings that the specification's ranges
allow and that the three corners of signoff/hurvo.toml (typical; slow: ss, 1.08 V, -40 C, res/cap
wcs; fast: ff, 1.32 V, 105 C, res/cap bcs) do not reach. The configuration is benches/crossings.toml
(kind models, no rows, not run by CI; the one crossing where a block failed is also a configuration
that CI runs, signoff/hurvo_crossing.toml, below); the figures are printed, and judged here by hand against the
specification.

| crossing | MOS | VDD | temp | res, cap, hbt |
|---|---|---|---|---|
| ss_cold_hi | ss | 1.32 V | -40 C | wcs |
| ff_hot_lo | ff | 1.08 V | 105 C | bcs |
| ss_pass_bcs | ss | 1.08 V | -40 C | bcs |
| ff_pass_wcs | ff | 1.32 V | 105 C | wcs |

## How the figures were made

`make corners` runs, for each bench and crossing,
`signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0` (nominal: no mismatch),
into build/corners.log, and keeps each run's own output as build/corners/BENCH.CROSSING.log.

| bench | what it simulates | netlists |
|---|---|---|
| startup_gm (benches/startup_gm.sp) | core and coil, 80 fF per tank node; .op and .ac, band 0 over VTUNE 0.20 to 0.90 V in 0.05 V steps and band 3 at 0.20 and 0.90 V; weakest negative conductance over tank loss | drawn core, extracted (capacitance only, fingers merged: build/extracted/hurvo_core.merged.spice) |
| testpath (benches/testpath.sp) | hurvo_buf, hurvo_div8 (3 x hurvo_tspc), the counter's clock inverter, hurvo_test in d_cosim; a 2.44 GHz, 0.7 V peak tank-node stand-in (300 Ohm, resonant at 2.44 GHz) | schematics; no core |
| det (benches/det.sp) | hurvo_det from a differential 2.45 GHz sine through 300 Ohm per side, 0.6 / 1.0 / 1.4 / 1.6 Vpp, 10 pF tester loads; then a 0 to 1.4 Vpp step | schematic; no core |
| startup (benches/startup.py) | the whole macro with its bench loads from a 20 ns VDD ramp, started by the tank's own noise; band 0 at VTUNE 0.20 to 0.50 V in 0.05 V steps and 0.90 V, band 3 at 0.20 and 0.90 V; and IREF arriving 1 us after VDD | drawn core, extracted; hurvo_seq, hurvo_buf, hurvo_tspc, hurvo_det as schematics |

Runs. The first `make corners` ran on 2026-12-24 from 06:21 to 08:30 UTC, begun on commit daa9a24
with uncommitted work in the tree (benches/layout_rules.py, signoff/hurvo_core.toml and the Makefile's
`corners` target); commits landed while it ran, and the extracted core was rebuilt at 07:27 (devices
named after their schematic devices, resistor segments joined). It failed: testpath at ss_pass_bcs
(below) and startup at ss_cold_hi (a 600 s limit a point, since removed from the bench). After the
buffer was mended, the benches whose inputs had changed since were run again, one at a time, with
the same command, on the sources of commit 724a9ee (2026-12-24, 08:46 to 10:45 UTC; uncommitted in
the tree then, committed since: benches/crossings.toml's start-up bound, the design note and this page):

- testpath at all four crossings and, through a scratch copy of benches/crossings.toml holding the
  three main corners, at typical, slow and fast (hurvo_buf's M3 at 3 um);
- startup_gm at all four crossings (the bench's IREF-off reference current went from 1 to 10 nA, and
  the extraction was rebuilt, after the first run);
- startup at ss_cold_hi (not run to its end the first time) and at ff_hot_lo (first run on the
  extraction before 07:27).

det was not run again: hurvo_det, its bench and its models have not changed since the first run.
startup at ss_pass_bcs and ff_pass_wcs was not run again: those runs used the current extraction; the
test path is off in that bench, and the LO stand-ins' hurvo_buf differs only in its third stage
(M3), which the tank does not see (the input stage is unchanged).

## Figures

Limits are the specification's: start-up margin >= 2 (its row is 40 mismatch samples at slow; here
nominal, at each crossing), t90 <= 500 ns at every corner (and the project's own row on the late
IREF, t90_late_ns <= 500 ns), test code within 1 count of f0 x 50 ns at every corner, detector
reading within 15 % of the amplitude (stretch). The tail headroom (>= 0.13 V at 1.08 V, -40 C) is
the architecture's budget for the stack's headroom at slow, not a row of the specification. A range
a..b is the least and largest value the bench printed over its steps.

### startup_gm (extracted core)

Run: `signoff sim benches/crossings.toml startup_gm --corner CROSSING --samples 0` (second run,
commit 724a9ee's sources). Limit: gm_ratio >= 2.

| crossing | gm_ratio | weakest at | V(TAIL) | tail Vsd (headroom budget >= 0.13 V) | turbo tail Vsd | judged |
|---|---|---|---|---|---|---|
| ss_cold_hi | 3.680 | band 0, 0.55 V | 1.123 V | 0.197 V | 0.379 V | pass |
| ff_hot_lo | 2.999 | band 0, 0.50 V | 0.784 V | 0.296 V | 0.410 V | pass |
| ss_pass_bcs | 2.625 | band 0, 0.20 V | 1.045 V | **0.035 V** | 0.417 V | pass; tail headroom under budget |
| ff_pass_wcs | 2.954 | band 0, 0.60 V | 0.803 V | 0.517 V | 0.555 V | pass |

The first run (old extraction, IREF-off reference 1 nA) gave 3.682, 3.000, 2.625 and 2.955 at the same
settings. At ss_pass_bcs the gain cell needs 1.045 V of the 1.08 V supply at the 2.2 mA tail (band 0,
VTUNE 0.2 V, turbo full on), so the tail mirror is left 35 mV, as at slow (0.05 to 0.06 V over 40
samples; design review, the stack's headroom at slow): the mirror is out of saturation there and
its current is set by the cell's stack, not by IREF. Start-up still holds (2.6 against 2). The cause lies in the core (the
complementary stack's Vgs_n + Vsg_p at -40 C), not in the crossing's passives: at slow (res/cap wcs;
`signoff sim /tmp/run_crossings/main_corners.toml startup_gm --corner slow --samples 0`) the same
setting gives V(TAIL) 1.0455 V, tail Vsd 0.035 V and gm_ratio 2.391.

### testpath (schematic)

Run: `signoff sim benches/crossings.toml testpath --corner CROSSING --samples 0`, and at the main
corners `signoff sim /tmp/run_crossings/main_corners.toml testpath --corner CORNER --samples 0` (a
scratch copy of benches/crossings.toml with the three corners of signoff/hurvo.toml), hurvo_buf's M3
at 3 um. The input is 2.44 GHz, so f0 x 50 ns = 122.0. Limit: |code_err_counts| <= 1.

| corner | done_flag | code | f_mhz | code_err_counts | ibuf_ma | idiv_ma | judged |
|---|---|---|---|---|---|---|---|
| ss_cold_hi | 1 | 122 | 2440 | -0.00002 | 0.747 | 0.049 | pass |
| ff_hot_lo | 1 | 122 | 2440 | +0.00002 | 0.680 | 0.041 | pass |
| ss_pass_bcs | 1 | 122 | 2440 | +0.00002 | 0.587 | 0.039 | pass (failed before the mend) |
| ff_pass_wcs | 1 | 122 | 2440 | +0.00002 | 0.784 | 0.052 | pass |
| typical | 1 | 122 | 2440 | -0.00002 | 0.713 | 0.045 | pass |
| slow | 1 | 122 | 2440 | +0.00002 | 0.531 | 0.039 | pass |
| fast | 1 | 122 | 2440 | -0.00002 | 0.897 | 0.052 | pass |

First run (M3 at 2 um): code 122, error +0.00002 counts at ss_cold_hi (ibuf 0.735 mA), ff_hot_lo
(0.665 mA) and ff_pass_wcs (0.770 mA); at **ss_pass_bcs the divider never toggled** ("the measure
t_a, t_b found nothing"): the buffer's third stage pulled X3 only to 0.19 V against its rppd load,
which res bcs makes 10 % lower, so its inverter lifted Y to 0.74 V of 0.985 V and OUT stayed between
0.76 and 1.06 V. Mended: M3 2 to 3 um (docs/design-notes.md, "At the crossings"). A scratch deck of
the buffer, divider and clock inverter (schematic) then showed OUT's duty at 0.37 to 0.57 over the
three corners and four crossings at 2.44 GHz, 0.7 V peak, and at ss_pass_bcs, slow, fast and
ff_pass_wcs at 2.2 and 2.75 GHz with 0.2 and 0.8 V peak; the divider divided at every one of them.
That sweep is a scratch run, not a bench: testpath itself runs 2.44 GHz, 0.7 V peak only.

The failed case is kept as rows that CI runs: signoff/hurvo_crossing.toml runs testpath at
ss_pass_bcs alone (rows testpath_code_crossing, |code_err_counts| <= 1, and testpath_done_crossing,
DONE high). Its first `signoff run signoff/hurvo_crossing.toml` (2026-12-24, 221 s of spec) read
code 122, f_mhz 2440.0, code_err_counts +0.00002, ibuf_ma 0.587, idiv_ma 0.039: SIGNOFF PASS.

### det (schematic)

Run: `signoff sim benches/crossings.toml det --corner CROSSING --samples 0` (first run; hurvo_det and
benches/det.sp unchanged since). Reading converted by the fixed Vpp = 6.55 x (V(DET) - V(DETREF) +
0.037 V). Limit (stretch): det_err_pct <= 15. Ranges over 0.6, 1.0, 1.4 and 1.6 Vpp.

| crossing | det_vpp_in (V) | det_reading_v (V) | det_vpp_est (V) | det_err_pct | det_idd_ua | det_settle_ns | judged |
|---|---|---|---|---|---|---|---|
| ss_cold_hi | 0.595..1.588 | 0.0631..0.2250 | 0.656..1.716 | 7.8..10.2 | 91.9..95.4 | 22.4 | pass (stretch) |
| ff_hot_lo | 0.595..1.586 | 0.0473..0.1873 | 0.552..1.469 | 7.2..8.5 | 113.5..115.5 | 37.6 | pass (stretch) |
| ss_pass_bcs | 0.595..1.586 | 0.0605..0.2126 | 0.638..1.635 | 3.1..7.3 | 75.6..77.3 | 42.0 | pass (stretch) |
| ff_pass_wcs | 0.596..1.588 | 0.0508..0.2006 | 0.575..1.556 | 2.0..4.0 | 126.6..129.7 | 24.0 | pass (stretch) |

The detector reads high at ss_cold_hi (estimate 1.716 V for 1.588 Vpp) and low at ff_hot_lo (1.469 V
for 1.586 Vpp): the fixed conversion's spread over the crossings is 10 % at most, inside the 15 %
stretch. The bench's source is a sine from an ideal source through 300 Ohm, not the tank: the
stretch row's own figure (against the extracted amplitude in the macro) is the sweep's, which does not
run at the crossings. The settle time (22 to 42 ns) has no row.

### startup (extracted core, schematic periphery)

Run: `signoff sim benches/crossings.toml startup --corner CROSSING --samples 0`. Limits: t90_ns <= 500
(every setting), t90_late_ns <= 500 (the project's row startup_iref_late).

| crossing | run | t90_ns (10 settings) | worst at | t90_late_ns | judged |
|---|---|---|---|---|---|
| ss_cold_hi | second | 92.4..103.0 | band 0, 0.90 V | 119.0 | pass |
| ff_hot_lo | second | 89.0..97.0 | band 0, 0.90 V | 125.0 | pass |
| ss_pass_bcs | first (07:36 on, current extraction) | 105.0..112.8 | band 0, 0.90 V | 138.8 | pass |
| ff_pass_wcs | first (current extraction) | 85.1..93.4 | band 0, 0.90 V | 122.7 | pass |

ss_cold_hi, setting by setting (band 0 at VTUNE 0.20 to 0.50 V, 0.90 V; band 3 at 0.20, 0.90 V):
94.8, 95.4, 96.7, 98.0, 98.7, 99.5, 100.9, 103.0; 92.4, 100.6 ns. In the first `make corners` this
bench **did not run to its end** at ss_cold_hi: its first point (band 0, 0.20 V) passed the bench's
600 s limit a point then in force (that point takes about 670 s of one core at this crossing, the
slowest of all: a scratch run of its deck took 11 min 13 s and gave t90 94.8 ns, as the second run
did). The bench has no wall-clock limit a point now; benches/crossings.toml bounds the whole bench at
150 minutes. The first run at ff_hot_lo (older extraction) gave 88.9..96.9 ns, late 125.9 ns. The
start-up bench's own printed label says "schematic"; the core in it is the extracted one.

### ratings (extracted core, schematic periphery)

benches/ratings.py: the whole macro at band 3 (every band unit off), VTUNE 0.2 V, 20 ns from the
settled operating point and a kick; the largest |Vgs|, |Vgd| or |Vds| of any of the core's 83 MOS
devices over 12 to 20 ns, against the kit's 1.65 V for thin oxide. Run on 2026-12-25 with
`signoff sim benches/crossings.toml ratings --corner CROSSING --samples 0`, one crossing at a time
(not through `make corners`), on the band unit's off nodes biased at VDD/2; the two 1.32 V crossings
were also run before that change (off nodes at VDD), through a scratch copy of benches/crossings.toml
that held only this bench.

| crossing | swing | pair_max_v, off nodes at VDD/2 | worst device | off nodes at VDD | judged |
|---|---|---|---|---|---|
| ss_cold_hi | 1.90 Vpp | 1.370 V | a varactor slice (gate 1.57 V, VTUNE 0.2 V) | **1.690 V** (band switch, Vgd) | pass (failed before the change) |
| ff_hot_lo | 1.54 Vpp | 1.103 V | band bit inverter (rails) | not run | pass |
| ss_pass_bcs | 1.82 Vpp | 1.142 V | a varactor slice | not run | pass |
| ff_pass_wcs | 1.61 Vpp | 1.341 V | band bit inverter (rails) | **1.656 V** (band switch, Vgd) | pass (failed before the change) |

## Band coverage at the crossings of supply and temperature

Each MOS corner (tt, ss, ff, with the passives of that corner: typ, wcs, bcs) at the four crossings
of 1.08 / 1.32 V and -40 / 105 C that the main corners do not reach (ss_cold_hi and ff_hot_lo are the
same crossings as above; ss_cold_lo is slow, ff_hot_hi fast). Bench benches/coverage.py (the whole
macro, each band at VTUNE 0.2 and 0.9 V, 28 ns from a kick, frequency over 20 to 28 ns), run with
`signoff sim benches/crossings.toml coverage --corner CROSSING --samples 0` one crossing at a time
on 2026-12-26, on the extracted core with its fingers as drawn (m = N) and CF1, CF2 at 10.2 um (the
work tree of commit ede4657, with this page uncommitted); `make corners` runs the same. The column
"before" is the same measure on the extraction with its fingers as drawn and CF1, CF2 at 11.72 um,
from a scratch copy of the deck (the dummies still in the netlist), 2026-12-26.

| crossing | MOS | VDD | temp | passives | band 0 at 0.2 V | band 3 at 0.9 V | cover margin | before: band 3 at 0.9 V, margin | judged |
|---|---|---|---|---|---|---|---|---|---|
| tt_cold_lo | tt | 1.08 V | -40 C | typ | 2243.0 MHz | 2564.0 MHz | 20.6 MHz | 2487.9 MHz, -9.1 MHz | pass |
| tt_hot_lo | tt | 1.08 V | 105 C | typ | 2233.0 | 2552.4 | 18.6 | 2475.8, -21.2 | pass |
| tt_cold_hi | tt | 1.32 V | -40 C | typ | 2217.6 | 2530.5 | 21.6 | 2457.8, -39.2 | pass |
| tt_hot_hi | tt | 1.32 V | 105 C | typ | 2215.0 | 2525.2 | 17.2 | 2451.2, -45.8 | pass |
| ss_hot_lo | ss | 1.08 V | 105 C | wcs | 2213.3 | 2550.8 | **11.2** (least) | 2467.2, -29.8 | pass |
| ss_cold_hi | ss | 1.32 V | -40 C | wcs | 2201.9 | 2536.0 | 15.1 | 2455.8, -41.2 | pass |
| ss_hot_hi | ss | 1.32 V | 105 C | wcs | 2195.6 | 2526.4 | 11.5 | 2445.4, -51.6 (worst) | pass; a row of signoff/hurvo_crossing.toml |
| ff_cold_lo | ff | 1.08 V | -40 C | bcs | 2257.5 | 2558.5 | 28.2 | 2490.2, -6.8 | pass |
| ff_hot_lo | ff | 1.08 V | 105 C | bcs | 2252.9 | 2553.7 | 25.5 | 2484.2, -12.8 | pass |
| ff_cold_hi | ff | 1.32 V | -40 C | bcs | 2230.3 | 2520.2 | 23.2 | 2455.2, -41.8 | pass |

Before, every crossing missed; after, the least margin is set by the overlap of two bands, which is
smallest with ss MOS (the varactors' span is least), not by the top of band 3.

The sweep at ff_cold_hi (MOS ff, 1.32 V, -40 C, bcs), the crossing where the phase-noise estimate
was worst in the review of the CI cut: `signoff sim benches/crossings.toml sweep --corner ff_cold_hi
--samples 0`, 2026-12-26, the same tree: cover margin 23.2 MHz (f0 2230.3 to 2520.2 MHz), swing 1.618
to 1.763 Vpp, flatness 0.26 dB, phase noise -113.5 to **-110.36 dBc/Hz** (estimate; worst at band 3,
VTUNE 0.9 V: F 6.94, Leeson's part -120.6, FM part -110.8 dBc/Hz, pushing -79.4 MHz/mA, Kvco 135
MHz/V): within the -110 limit by 0.36 dB, the least margin of any run here (the three corners in
CI's run, README). A first run of the same bench on the same drawing, with the layout's dummies
(every terminal on one net) still in the netlist, read -110.35 dBc/Hz. Not run at this crossing:
the sweep with the bands still low.

## Verdict

- **Pass at every crossing:** startup_gm (2.63 least, ss_pass_bcs), testpath (code 122, within
  0.00002 counts, after the mend), det (10.2 % worst, stretch), startup (t90 112.8 ns worst,
  ss_pass_bcs; late IREF 138.8 ns); ratings (1.370 V worst, ss_cold_hi, after the band unit's
  off bias went to VDD/2: 1.690 V before).
- **Failed and mended:** testpath at ss_pass_bcs (MOS ss, -40 C, 1.08 V, res/cap bcs): the divider
  never toggled with hurvo_buf's M3 at 2 um; M3 is now 3 um and the test path reads 122 there and at
  every other crossing and main corner. The crossings are not corners of signoff/hurvo.toml, so CI
  does not run this case again; it stands in signoff/pending.
- **Did not run, then passed:** startup at ss_cold_hi stopped at the bench's former 600 s limit a
  point in the first run; run again with no limit a point, it passes (103.0 ns worst).
- **Budget not met (no row):** the tail mirror keeps 35 mV at ss_pass_bcs (and at slow) against the
  0.13 V of the headroom budget; start-up margin still holds (2.63). A property of the core, left as it is.
- **Band coverage failed at every crossing of supply and temperature and was mended:** with the
  extracted core's fingers read as drawn the bands sat 3 to 4 % low (-6.8 to -51.6 MHz); CF1 and CF2
  at 10.2 um give 11.2 MHz or more at every crossing. ss_hot_hi, the worst before, is a row that CI
  runs (signoff/hurvo_crossing.toml).
- Not run here: the sweep (amplitude, phase noise, the detector's stretch against the extracted
  amplitude) but at ff_cold_hi (below), and the whole-circuit bench, which are not among the blocks'
  shortest benches;
  tt with cap bcs and cap wcs, which the architecture's list of crossings also names.
