# Hurvo

Hurvo is a 2.4 GHz LC VCO hard macro on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to
105 C) for the radio of an industrial wireless sensor-node chip. It covers 2400 to 2497 MHz with
four bands of a 2-bit MIM bank and MOS varactors, on a complementary cross-coupled NMOS/PMOS gain
cell fed by a PMOS tail mirror, plus a turbo current source that adds tail current as VTUNE falls,
so that amplitude and phase noise stay flat where the tank capacitance is largest. A production
test mode reads it: a source-coupled amplitude detector drives an analog test pin, and a TSPC
divide-by-8 feeds a SystemVerilog test counter whose code is the frequency times 50 ns.

## Block diagram

```
            VDD
   IREF ─┬──────────────────────────────────────────────────────────────┐
   50 uA │ hurvo_seq (outside the core): PON1, PON2 power-on phases ──┐ │
         │                                                            ▼ ▼
         │        core (hurvo_core, drawn: layout/hurvo_core.tcl) ┌──────────────────────────────┐
         │ hurvo_tail: PMOS mirror x40, RC gate filter, replica   │ hurvo_gm  PMOS cross pair    │
         │   settle (PON1) and filter bypass (PON2) ── TAIL ────► │           NMOS cross pair    │
         │ hurvo_turbo (PMOS pair vs VREF_T) +Iturbo into RB      │ hurvo_var MOS varactors,     │◄─ VTUNE
         │                                                        │   filtered taps (PON2 bypass)│
         │                                                        │ hurvo_bandbit x1, x2 (MIM)   │◄─ BAND[1:0]
         │                                                        └──────┬───────────────┬──────┘
         │                                                          LOP  │   coil model  │ LON (outside core)
         │                                                               ├──┤ 2.5 nH ├───┤
         │                           ┌───────────────────────────────────┼───────────────┼────┐
         │                           │ hurvo_det (source-coupled) ─► DET, DETREF              │
         │                           │ hurvo_buf (AC-coupled, TEST_EN) ─► hurvo_div8          │
         │                           │   = 3 x hurvo_tspc ─► DIV8 ─► hurvo_test (SV)          │─► CODE[7:0], DONE
         └───────────────────────────└────────────────────────────────────────────────────────┘   (CLK50, RST_N)
```

The core (gain cell, varactors and their taps, band bits, tail, turbo) is drawn in Magic from the
kit's devices; every bench of the macro simulates its capacitance-only extraction, and the core's own
configuration judges it on its resistance-and-capacitance (rc) extraction. The sequencer, test buffer,
divider, detector and the test counter are schematics (the counter is RTL in d_cosim).

![Hurvo core layout](datasheet/core_layout.png)

The core's layout (`make layout`, layout/hurvo_core.tcl; plotted by layout/plot_gds.py from the GDS of
the CI run of 5a4ca89): 564.4 x 909.0 um, 0.513 mm2 (the sign-off's area figure 5.131e5 um2). It is
drawn about one vertical tank axis: the coil's pads (TopMetal2, LOP left, LON right) at the top edge;
LOP and LON on mirrored TopMetal2 straps down over every tank part; the gain cell (ABBA with dummies)
right below the pads; the tail mirror below it (MT's 40 units in four rows, MR and MRB common-centroid
at the centre) on VDD and TAIL straps, with CT at the PMOS pair's sources; the varactor halves back to
back with VTUNE and the taps on the axis; the trim capacitors and the three band units straddling the
axis; via arrays at every level. The low-frequency blocks (the rest of the tail, the bias ladder, the
turbo) sit beside and below the tank column. The area is no smaller than the first drawing's (0.49
mm2): those blocks are not packed yet (signoff/pending, core_compact). DRC clean with the kit's
KLayout deck, LVS match with netgen, the two own rule measurements (LU.b, wide-line spacing) at 0.
LOP and LON hold 456.3 and 452.5 fF in the capacitance-only extraction, 137.5 fF of it between
them (0.82 % apart; a scratch read of Magic's netlist of the drawing of 5a4ca89, the wiring's
capacitors summed net by net).

Judged with its wires' resistance (signoff/hurvo_core.toml; the project's own Magic extraction in the
kit's high-resistance style ngspice(hrhc): Metal2 to Metal5 103 mOhm/sq, Via1 to Via4 20 Ohm a cut,
TopVia1 4 Ohm, TopVia2 2.2 Ohm; layout/extract_rc.tcl, layout/rc_netlist.py, `make rc`; CI run of
5a4ca89, typical / slow / fast):

| row (own, at three corners) | limit | typical | slow | fast |
|---|---|---|---|---|
| core_gm on the rc extraction (band 0, VTUNE 0.55 V, the real loads) | >= 2 | 3.30 (f0 2221 MHz) | 2.38 (2213 MHz) | 3.09 (2244 MHz) |
| core_gm on the capacitance-only extraction, same deck (figure) | | 3.72 (2292 MHz) | 2.71 (2278 MHz) | 3.49 (2313 MHz) |
| drop_sum: VDD pin to MT's sources + MT's drains to the PMOS pair's sources + the NMOS pair's sources to the VSS pin, worst terminal of each (.op) | <= 5 mV | 3.29 mV (0.30 + 1.20 + 1.79) | 1.72 mV (0.17 + 0.61 + 0.94) | 3.65 mV (0.33 + 1.33 + 1.99) |
| core_current: supply current on rc against capacitance-only | +/-3 % | -0.15 % (2.149 mA) | -0.71 % (1.172 mA) | -0.23 % (2.385 mA) |
| tank_loss: what the wiring adds to the passive tank's loss (gain cell off, band 0, VTUNE 0.2 V) | +/-5 % | +10.5 % (3.690 against 3.341 mS) | +10.2 % | +10.6 % |

tank_loss is **not met**: it stands in signoff/pending with this figure after three recorded attempts
(docs/design-notes.md). It is read like for like: the rc netlist against the same netlist with its
wiring resistors divided by 10, both at one frequency, extrapolated linearly to no wiring resistance
(benches/core_rc.py, python/hurvo/rcnet.py wiring_loss). core_gm's f0 on rc lies about 3 % below the
capacitance-only one: both hold the devices' fingers as drawn, but the hrhc style's wiring
capacitance is about 9 % higher than that of Magic's default style.

Each tank path's wiring resistance (tank_rc bench, CI run of 5a4ca89, the same at every corner: from
the pad to the group's terminals joined; LON within 0.01 Ohm of LOP):

| path (LOP side) | resistance |
|---|---|
| pad to all the tank's terminals at once (the pad strap) | 0.130 Ohm |
| pad to the gain cell's terminals | 0.755 Ohm |
| pad to the varactor slices' coupling MIMs (30, 27, 27 um) | 0.164, 0.228, 0.305 Ohm |
| pad to the band units' MIMs (bit 1 unit 1, bit 0, bit 1 unit 2) | 0.312, 0.251, 0.374 Ohm |
| pad to the trim MIMs | 0.301 Ohm |
| VDD pin to the tail mirror's sources | 0.120 Ohm |
| the mirror's drains to the PMOS pair's sources (TAIL) | 0.515 Ohm |
| the NMOS pair's sources to the VSS pin | 0.865 Ohm |

Inside the branches (a scratch read of the drawing of 491c919, before the trim capacitors went from
13.56 um to 11.72 and then 10.2 um, by the same resistor-network solve):
the gain cell's gates 3.9 Ohm a side from the port, a varactor slice's MIM bottom plate to its gates
2.7 Ohm, a band unit's bottom plate to its switch 1.7 Ohm a side, a trim capacitor's bottom plate
1.4 Ohm: these set the tank's added loss (design notes). The planted rc fault (the gain cell's NMOS
sources' VSS track joined by one Via3 and one Via4, tests/faults/gm_vss_single_via.patch) reads
drop_sum 37.7 to 95.5 mV in the CI run of 5a4ca89 and is caught; the planted LVS fault (a missing Via1 under MR's gate) is
caught by LVS.

The off band switch (W3 of the review): with a bit off, its unit's inner nodes are biased at VDD/2 by
a divider (hurvo_bandbit RU, RD), so no core device sees more than the kit's rating for thin oxide,
1.65 V ("SG13G2 Process Specification", Rev. 1.2, sections 2.1 NMOS and 2.2 PMOS: VGS <= 1.65 V at
125 C). The ratings bench prints the worst |Vgs|, |Vgd|, |Vds| over every MOS of the core at the
largest swing (band 3, VTUNE 0.2 V): 1.330 V at fast (row core_device_voltage, signoff/hurvo.toml)
and 1.360 V at MOS ss, 1.32 V, -40 C, wcs (row core_device_voltage_crossing,
signoff/hurvo_crossing.toml), both CI run of 5a4ca89; on the old bias (inner nodes at VDD) it read 1.647 V and 1.690 V
(`signoff sim`, ratings bench on the first drawing, 2026-12-25; docs/design-notes.md).

## Results

The datasheet, made from the CI run below: [datasheet/hurvo.md](datasheet/hurvo.md) (pins, electrical
characteristics over corners, curves, noise budget, start-up, test-mode timing, model, counter).

Figures come from the CI run of commit 5a4ca89 (`.ci/run` on a clean clone, empty HOME,
2026-12-26 from 04:41 UTC), on the drawn core's capacitance-only extraction with each device's fingers
as drawn (m = N), unless the last column
names another run; the model's rows are the Verilog-A model fitted to that extraction, the logic's
rows RTL in Icarus, the flow's rows the routed counter.
The blocks outside the core (sequencer, buffer, divider, detector) are schematics. Typical is tt,
1.2 V, 27 C; slow ss, 1.08 V, -40 C, wcs; fast ff, 1.32 V, 105 C, bcs. The phase noise is an
**estimate** (Leeson's formula with F from .noise at the mid-swing operating point, Rp and Q of the
tank at f0, the tail's noise at 2 f0, plus the FM terms at 1 MHz), not a simulation of phase noise;
in the sweep IREF is sunk by a reference of the kit's devices (a cascoded NMOS mirror fed from an
ideal 50 uA, benches/loads.spice), whose noise, 2.86 to 2.91 pA/rtHz at 1 MHz, the estimate holds.

| row | limit | typical | slow | fast | bench, run |
|---|---|---|---|---|---|
| function_typical: code - f0 x 50 ns | +/-1 count | +0.18 (code 122, f0 2436.4 MHz) | | | whole, CI run |
| function: differential swing | >= 0.8 Vpp | 1.63 Vpp | 1.63 Vpp | 1.54 Vpp | whole, CI run |
| test_code | +/-1 count | +0.18 | -0.02 (code 123, 2460.3 MHz) | -0.69 (code 120, 2413.8 MHz) | whole, CI run |
| band_coverage: margin | >= 0 MHz | 20.5 MHz (2228 to 2546 MHz) | 12.3 MHz (2225 to 2564 MHz) | 22.4 MHz (2234 to 2523 MHz) | sweep, CI run |
| startup_gm: negative conductance / loss, with the real loads on the tank | >= 2, 40 samples | | 2.322 (worst of 40, sample 3; greatest 2.397) | | startup_gm, CI run |
| startup_time: t90 | <= 500 ns | 84 to 93 ns | 117 to 131 ns | 73 to 79 ns | startup, CI run |
| amplitude | >= 0.8 Vpp | 1.558 to 1.742 Vpp | 1.583 to 1.792 Vpp | 1.451 to 1.617 Vpp | sweep, CI run |
| flatness | <= 2 dB | 0.51 dB | | | sweep, CI run |
| phase_noise at 1 MHz (estimate) | <= -110 dBc/Hz | -114.7 to -111.34 | -117.5 to -113.15 | -114.6 to -111.55 | sweep, CI run |
| power: band 0, VTUNE 0.2 V, test path on | <= 8 mW | 4.75 mW (3.96 mA) | | | power, CI run |
| startup_iref_late (own row): t90 from IREF | <= 500 ns | 115 ns | 143 ns | 108 ns | startup, CI run |
| stretch: phase noise (estimate) | <= -115 dBc/Hz | not met (-111.34) | not met (-113.15) | not met (-111.55) | sweep, CI run |
| stretch: detector error | <= 15 % | 1.4 to 3.0 % | 4.5 to 7.9 % | 4.1 to 5.1 % | sweep, CI run |
| model_frequency: model against transistors at held-out settings | <= 1 % | 0.090 % | 0.056 % | 0.196 % | model, CI run (model) |
| model_band_coverage (own row): the model's band margin | >= 0 MHz | 21.3 MHz | 12.7 MHz | 20.3 MHz | model, CI run (model) |
| logic_bench: failing cases of the counter around the model | 0 | 0 (of 32) | | | logic, CI run (RTL) |
| logic_reset: unknown output bits after reset | 0 | 0 | | | logic, CI run (RTL) |
| flow_routing: routing and antenna violations | 0 | 0 | | | flow, CI run (routed counter) |
| flow_setup_slow / flow_hold_slow (5 % derate) | >= 0 ns | 1.020 / 0.243 ns | | | flow, CI run (slow Liberty) |
| flow_setup_fast / flow_hold_fast (5 % derate) | >= 0 ns | 2.011 / 0.074 ns | | | flow, CI run (fast Liberty) |
| core_gm (signoff/hurvo_core.toml): core's net negative conductance / coil loss on its rc extraction, the real loads counted | >= 2 | 3.30 | 2.38 | 3.09 | core_rc, CI run (rc extraction) |
| core_device_voltage (own row): worst pair voltage of any core MOS at the largest swing | <= 1.65 V | | | 1.330 V | ratings, CI run |
| testpath_code_crossing / testpath_done_crossing (signoff/hurvo_crossing.toml, own rows): test path at MOS ss, 1.08 V, -40 C, res/cap bcs | +/-1 count / DONE high | at the crossing, not typical: 0.00002 counts / high | | | testpath, CI run (schematic blocks) |
| core_device_voltage_crossing (signoff/hurvo_crossing.toml, own row): as core_device_voltage at MOS ss, 1.32 V, -40 C, wcs | <= 1.65 V | at the crossing, not typical: 1.360 V | | | ratings, CI run |
| band_coverage_crossing (signoff/hurvo_crossing.toml, own row): band coverage at MOS ss, 1.32 V, 105 C, wcs, from each band's two ends | >= 0 MHz | at the crossing, not typical: 11.5 MHz (2196 to 2526 MHz) | | | coverage, CI run |

Blank cells are corners that the row does not name. The phase noise meets its limit with 1.3 to
1.6 dB to spare at typical and fast (1.34 and 1.55 dB at band 3), and by 0.36 dB at MOS ff, 1.32 V,
-40 C, bcs, the least margin of the crossings run (docs/corners.md): the FM terms set it, not
Leeson's part. The bands are centred on the extraction with each device's fingers as drawn; on the
earlier netlist, which wrote each device as one instance of ng fingers and so left out most of its
outer fringe capacitance, they sat 3 to 4 % higher in simulation than the drawn core has them
(docs/design-notes.md). Band coverage at the ten crossings of supply and temperature is at least
11.2 MHz (docs/corners.md). The
whole bench's f0 reads about 0.16 % below a run at a 1 ps step (its trapezoidal rule at 10 ps;
benches/whole.sp); the code is compared with the f0 of the same run. The loads on the tank (test
buffer and dummy with TEST_EN high, detector, LO stand-ins, wires) take 82 uS at slow, 2.2 % of the
tank loss at startup_gm's weakest setting (CI run of fc2c0c0; 81 to 82 uS, 2.2 % in the CI run of
5a4ca89), and count against both start-up margins. The project's own
rows of the selfbias bench (sequencer, buffer, detector and tail settle from a VDD ramp) are met at
the three corners (docs/design-review.md, the rows on each self-biased block's start-up).

Noise budget at the worst phase-noise point of each corner (sweep, estimate; F and the noise at f0
by block are shares of the tank's 4kT/Rp at f0; the FM parts are dBc/Hz at 1 MHz, pushing from the
transient step of 100 uA into the tail node):

| part | typical: band 3, VTUNE 0.55 V | slow: band 3, VTUNE 0.55 V | fast: band 3, VTUNE 0.90 V |
|---|---|---|---|
| F | 5.91 | 4.75 | 5.70 |
| Leeson part | -120.2 dBc/Hz | -122.4 dBc/Hz | -118.6 dBc/Hz |
| noise at f0: gain cell / varactors and bias / band bank / coil / tail and turbo at 2 f0 | 4.62 / 0.22 / 0.009 / 0.86 / 0.18 | 3.52 / 0.20 / 0.009 / 0.87 / 0.15 | 4.40 / 0.24 / 0.009 / 0.85 / 0.18 |
| noise at f0: test buffer and divider / detector / LO stand-ins | 0.004 / 0.004 / 0.004 | 0.004 / 0.004 / 0.004 | 0.004 / 0.005 / 0.004 |
| pushing (transient step) | -67.1 MHz/mA | -72.2 MHz/mA | -60.2 MHz/mA |
| Kvco (transient) | 199 MHz/V | 185 MHz/V | 147 MHz/V |
| FM: VTUNE source | -122.3 | -123.9 | -123.8 |
| FM: taps | -130.4 | -134.5 | -129.1 |
| FM: slice resistors | -124.4 | -125.7 | -126.4 |
| FM: tail through pushing | -117.2 | -117.3 | -117.4 |
| FM: turbo through pushing | -164.8 | -172.9 | -172.7 |
| FM: gain cell through pushing (its noise at the tail node) | -114.6 | -117.7 | -115.2 |
| FM: bench reference through pushing (2.91 / 2.86 / 2.90 pA/rtHz) | -148.4 | -156.2 | -148.3 |
| FM in all | -112.0 dBc/Hz | -113.7 dBc/Hz | -112.5 dBc/Hz |
| total (estimate) | -111.34 dBc/Hz | -113.15 dBc/Hz | -111.55 dBc/Hz |
| sensitivity to the reference's noise | +0.003 dB per doubling | +0.001 dB | +0.003 dB |

All three columns are from the sweep of the CI run of 5a4ca89 (extracted core, devices named by
block). The two pushing terms, the tail's own noise and the gain cell's noise at the tail node, set
the figure; the tail block alone is at its shot-noise floor in weak inversion (design notes). At
slow the tail mirror works in triode (V(TAIL) 1.043 V at VDD 1.08 V), so the reference's noise
reaches the tail node with a transfer of 0.14 against 0.93 at typical.

What is not met stands in `signoff/pending` with its reason: the kit deck's LU.b cases ('tool:').
The test path's crossing at MOS ss with res/cap bcs, which failed in `make corners` and was mended,
is a row that CI runs (signoff/hurvo_crossing.toml), as is the band coverage at MOS ss, 1.32 V,
105 C, wcs, where band 3's top lies lowest of the crossings. Not rows of the specification, and not met (CI run of 5a4ca89): Kvco peaks at 235 MHz/V at slow,
above the plan's 230 MHz/V; the tail settles within 1 mV in up to 197 ns from VDD at 90 % (row tail_settle_time's
figure), not the plan's 100 ns; the stretch phase noise (docs/design-review.md). The drawn core's own
row tank_loss is not met (+10.2 to +10.6 % against 5 %, above), and the core is not compact
(0.513 mm2) (both in signoff/pending).

### Test counter through the OpenROAD flow

![Routed test counter](docs/hurvo_test_layout.png)

`make testmode` (flow/run.sh, also the sign-off's command bench `flow`) takes rtl/hurvo_test.sv
through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2, flow/config.mk) on one thread, from a
clean build/flow/: Yosys's slang frontend, floorplan, placement, clock tree, global and detailed
routing, fill and OpenRCX extraction, with the slow and fast Liberty (1.08 V, 125 C and 1.32 V, -40 C)
in every step. flow/sta.tcl then times the routed counter in one OpenROAD session a Liberty corner
(the flow's nominal extraction, clocks propagated). The SDC (flow/hurvo_test.sdc): CLK50 at 20 ns;
DIV8 as its own clock at 2.8 ns (357 MHz, against 325.5 MHz = 2604 MHz / 8, the highest f0 of the CI
run of 724a9ee, at slow); a 5 % derate, early and late; RST_N launched 1 to 4 ns after CLK50, CODE and
DONE strobed by the tester with 5 ns set-up and no hold; no clock groups, and the five crossings named
one by one with a bound and no hold check (RST_N into each reset synchroniser, the window enable into
DIV8, the done flag into CLK50, CODE loaded from the frozen count), each with the reason it is safe.

| figure | value | row limit |
|---|---|---|
| route_violations (detailed routing + antenna nets) | 0 (0 + 0) | 0 |
| setup_slack_slow_ns | 1.020 (en_d2 to count[6], DIV8) | >= 0 |
| hold_slack_slow_ns | 0.243 | >= 0 |
| setup_slack_fast_ns | 2.011 | >= 0 |
| hold_slack_fast_ns | 0.074 (rst50_q1 to rst50_n, CLK50) | >= 0 |
| cells, area | 34 registers, 2600 um2 of cells, 33 % of a 124.5 x 124.5 um die | |
| power, typical Liberty (1.2 V, 25 C) | 421 uW, both clocks running, OpenSTA's default activity | |

Figures from the CI run of 5a4ca89, the same as in those of 99ed821, fc2c0c0 and 46d222a (bench flow, the routed and extracted counter; the bench has no
corners: the flow times its two Liberty corners itself), the same as the first runs of the bench on
the tree of bdcd11d, where the flow ran in 69 s alone on this machine. The slow corner's setup slack
leaves DIV8 room up to about 560 MHz (f0 up to 4.5 GHz). The plot is of the GDS of a run of the flow
on the tree of bdcd11d (layout/plot_gds.py with the flow platform's layer colours).

### CI

The CI run of 5a4ca89 (`.ci/run` on a clean clone, 8 cores, empty HOME, 2026-12-26 from 04:41 UTC)
exited 0: signoff/hurvo.toml **SIGNOFF PASS** (spec 39 of 39 items in 2542 s; faults 3 of 3 in
406 s: the logic fault caught by logic_bench at 24, the sequencer's timer capacitor by
seq_pon2_width at 0 ns, the doubled band unit by model_band_coverage at -25.4 MHz at slow and
-0.1 MHz at typical, while at fast band 3 alone still reached 2382 to 2498 MHz (+1.1 MHz); 2949 s
in all), signoff/hurvo_core.toml **SIGNOFF OPEN** (DRC, LVS, extraction, its rows on the rc
extraction with tank_loss open in signoff/pending, both layout faults caught: the missing Via1 by
LVS, the single-via VSS track by drop_sum at 37.7 to 95.5 mV; DRC 336 s, spec 714 s, faults 521 s;
1236 s in all) and signoff/hurvo_crossing.toml **SIGNOFF PASS** (the test path at MOS ss, 1.08 V,
-40 C, bcs: code error 0.00002 counts, DONE high; the core's device voltages at MOS ss, 1.32 V,
-40 C, wcs: 1.360 V; band coverage at MOS ss, 1.32 V, 105 C, wcs: 11.5 MHz; 350 s). The pytest
suite passed 242 tests. **CI wall time: 3065 s (51.1 minutes)**, printed by .ci/run: **over the
1800 s bar**, and 795 s over the run of 99ed821 (2270 s), whose per-bench times were not recorded,
so where the difference lies is not known. Checked on this machine, idle, one deck at a time: the
netlist with the fingers as drawn (m = N) is not the slower one (startup_gm's deck of slow sample 1:
82 s against 92 s on the netlist of 16da165; a sweep point, typical, band 3, VTUNE 0.55 V: 101 s
against 101 s with the same drawing's fingers written as ng = N). The macro's rows end with the
start-up bench, whose three runs start only once the sweeps and startup_gm's samples free the bench
jobs (1715 s into the sign-off) and take 667 to 760 s. Not tried: the short configurations side by
side on two cores, a cheaper drop bench for the rc fault, the start-up bench started earlier.

`make test` runs the three configurations side by side under one core budget: signoff/hurvo.toml
with 5 bench jobs on 8 cores, the core's and the crossing's configurations one after the other on
one more core, and a pool of the rest (2 cores, 3 once the short configurations are done) from
which the command benches take a core for each further ngspice run (benches/macro.py), so that no
more ngspice run at once than there are cores. The sign-off starts its jobs in the order of the
specification's rows: the whole bench first. Each bench's run in the CI run of 5a4ca89 (wall time,
from its run folder's first and last files, while eight ngspice shared the machine):

| bench | runs | wall time of each run | what it runs |
|---|---|---|---|
| whole | 3 corners, from the start | 597 to 605 s | 1 us of the macro from a VDD ramp, the counter in d_cosim; KLU, trapezoidal rule, the noise source off from 250 ns |
| sweep | 3 corners | 1133 to 1486 s (20 points, up to 4 at once with the pool) | a 46 ns transient from a kick, .op, .ac and .noise at each of 4 bands x 5 tuning voltages |
| startup_gm | 40 samples at slow | 69 to 93 s each, from 600 to 1766 s | .op and .ac at 17 settings, the real loads on the tank |
| startup | 3 corners | 667 to 760 s | an .ac search over 21 settings, then 250 ns transients at its slowest setting and the four extremes, and the IREF-late run |
| power | typical | 470 s | 400 ns of the macro, band 0, VTUNE 0.2 V |
| model | 3 corners | 112 to 298 s | 7 transient points of 28 ns and the sweep's full point, the fit, the model in ngspice |
| logic, flow | once | 29 s, 58 s | the counter around the model; the counter through the OpenROAD flow |
| selfbias | 3 corners | 42 to 117 s | two runs from a VDD ramp with the VCO held off |
| the three faults | after the rows | 406 s | selfbias and model at three corners, logic |

The rows ended 2542 s after the sign-off started; with the faults, the macro's configuration took
2949 s, the build and the tests about 115 s. In the CI run of fc2c0c0, before the core's redraw, the
rows ended at 1366 s (whole 675 to 690 s a run, sweep 289 to 644 s, startup_gm 12 to 18 s a sample,
startup 341 to 537 s). Each bench's cut, with its figures before and after at one corner or more, is
in docs/design-notes.md ("CI's time"). Earlier runs: 99ed821 took 2270 s, fc2c0c0 1602 s, 46d222a
6739 s and d85a3c5 7194 s (SIGNOFF PASS); 724a9ee ended SIGNOFF FAIL (the power bench ran out of
its bound with about 21 ngspice on 8 cores); af28325 and 3cdd00a were stopped by hand with no
verdict. The datasheet (datasheet/hurvo.md, `make datasheet`) is made from the run of 5a4ca89, in
its clone.

## Verilog-A model

model/hurvo.va (module `hurvo_vco`, ports VTUNE, BAND1, BAND0, LOP, LON, DIV8, VDD, VSS; `make
model` compiles it with OpenVAF for ngspice's OSDI: `pre_osdi build/model/hurvo.osdi` in .control
and `.model NAME hurvo_vco PARAM=value ...`) carries the macro for benches too long for the
transistors. Its frequency is the tank's resonance, f0 = 1 / (2 pi sqrt(L C)), with C = C0 +
CB0 (1 - b0) + CB1 (1 - b1) + CV/2 (1 - tanh((VTUNE - VC) / VW)): the fixed capacitance, the two
band bits (a 1 removes its capacitor; the pins are read as levels through tanh) and the varactors'
large-signal C-V law; Kvco is that law's slope. The amplitude is a line in VTUNE (A0, A1) about
the common mode VCM; with VDD below about 0.6 V the oscillation goes smoothly to zero and DIV8
rests at VSS. The phase is integrated on an internal node as its deviation from a reference
frequency FREF, and FREF t is added from the simulator's time, so the node stays small over
microseconds (tests/test_model.py: no cycle lost over 1 us, under 0.01 cycle against f0 t). LOP
and LON are VCM +/- A/2 sin(phase), DIV8 a tanh of sin(phase / 8) between the rails (edges of
about 30 ps). The model prints its own phase-noise estimate at 1 MHz (operating-point outputs f0,
kvco, a, pn, pn_leeson, pn_fm): Leeson's formula with Q, RP and F, plus the FM terms Kvco^2 SVT^2
(the tuning path's noise at the varactors) and (KPUSH ITN)^2 (the tail's noise through pushing),
each over 2 df^2.

Its parameters come from the model bench (benches/model.py, CI's bench `model`) at each corner:
eight transistor points on the macro with the extracted core, run side by side, six fitted (band 0
at VTUNE 0.2, 0.55, 0.9 V; band 1 at 0.35 V; band 2 at 0.75 V; band 3 at 0.9 V) and two held out
(band 1 at 0.55 V and band 3 at 0.2 V); the seven transient points are 28 ns from a kick, frequency
and amplitude over 20 to 28 ns (the sweep's first window). The six tank parameters are fitted for the coil's L = 2.5 nH
(python/hurvo/vcomodel.py); Q, RP, F, KPUSH, ITN and SVT come from the sweep's full point at band 1,
VTUNE 0.55 V (Rp and Q at f0 from the tank's .ac with the gain cell off, .noise at the mid-swing
operating point with the bench's reference on IREF, the pushing step). The model then runs in ngspice at all eight points; the specification's row
model_frequency takes the worst error at the held-out points, and the project's row
model_band_coverage the model's own coverage of 2.400 to 2.497 GHz (a .dc sweep of VTUNE in each
band of the model, by the sweep's margin measure). The defaults in model/hurvo.va are the fit at
typical (the same in `signoff sim signoff/hurvo.toml model --corner typical` and in the CI run of
5a4ca89).

| figure (model bench, extracted core) | typical | slow | fast |
|---|---|---|---|
| model_frequency: worst error at the held-out points | 0.090 % | 0.056 % | 0.196 % |
| model_band_coverage: margin of the model's bands | 21.3 MHz | 12.7 MHz | 20.3 MHz |
| model's phase-noise estimate at band 1, VTUNE 0.55 V (estimate) | -113.0 dBc/Hz | -115.3 dBc/Hz | -112.5 dBc/Hz |

Figures from the CI run of 5a4ca89 (the datasheet lists the fitted parameters). The planted fault tests/faults/bandbit_unit_doubled.patch (the band unit's
MIM capacitors at twice their area, schematic and layout alike) leaves model_frequency met (0.33 %
at typical, by hand, first drawing) and, in the CI run's fault check of 5a4ca89, takes
model_band_coverage to -25.4 MHz at slow and -0.1 MHz at typical (caught): the bands no longer
overlap (band 2 tops out at 2348 to 2353 MHz, band 3 starts at 2382 to 2425 MHz), and at fast band 3
alone spans 2382 to 2498 MHz (+1.1 MHz).

## Test counter's bench (logic)

`benches/logic.py` (command bench `logic`, no corners; rows logic_bench and logic_reset) checks the
counter against the VCO model. In ngspice the model (model/hurvo.va, compiled by OpenVAF into
build/model/hurvo.osdi) drives DIV8 through an adc_bridge (10 ps) into hurvo_test in d_cosim, with
CLK50 (50 MHz) and RST_N given 0.5 ns edges through 50 Ohm. Thirteen runs of 1.2 us (1.8 us with a
second reset), one at a time: VTUNE 0.2 and 0.9 V in each band; the VCO stopped (the model's VDD at
0.3 V: DONE by the time-out, CODE 0); RST_N again in mid-window; the VCO started 280 ns after RST_N's
release; and the model's coil scaled for f0 of 5.25 and 5.06 GHz (code 255 saturating, no wrap;
code 253). The expected code is the model's own frequency x 50 ns, f0 taken from 64 DIV8 periods
timed inside the window of the same run; each code must lie within 1 count, DONE must be high, and
every output must read 0 while RST_N is held. Then Icarus runs benches/hurvo_test_reset_tb.sv: 19
counters from power-up, RST_N from time 0 or at odd times, once or twice, with DIV8 running, stopped
from time 0, starting late or stopping under reset, every output bit checked for X and Z from the
first assertion on (reset_unknown), and codes of RTL clocks from 2.2 to 5.3 GHz. `failures` adds up
the failing cases of both parts; a case line names each case with its expected and got values.
Figures (the CI run of 5a4ca89, the model at its default parameters, the fit at typical on the
drawn core's fingers as drawn): failures 0 of 32 cases, reset_unknown 0, 29 s on one core; codes
111 to 127 across the bands (f0 2228.2 to 2546.3 MHz from DIV8), 255 at 5250 MHz and 253 at 5060
MHz. The CI runs of 46d222a, fc2c0c0 and 99ed821 gave failures 0 and reset_unknown 0 too.
The planted logic fault (tests/faults/window_close_late.patch: the window closes one CLK50 cycle
late) is caught by the sign-off's fault check, spec:logic_bench at 24 (11 model cases and 13 Icarus
code cases read about 6 counts high; the stopped and saturating cases still pass).

## Use

Set up (Debian; the EDA tools ngspice, xschem, Icarus, OpenVAF, Yosys, OpenROAD with its flow
scripts at `$FLOW_HOME`, Magic, Netgen and KLayout and the kit under `$PDK_ROOT` are expected on the
machine, and `signoff` on PATH):

    python3 -m pip install numpy scipy pytest klayout matplotlib

Run the tests, which CI runs (`.ci/run` installs what they use, then calls this):

    make test

`make test` netlists the xschem leaf cells, compiles the test counter and its reset test (Icarus) and
the Verilog-A model (OpenVAF), draws the core and extracts it (capacitance only, and with its
wiring's resistance in the kit's high-resistance style), runs the measurement
code's tests (pytest), prints `signoff/pending`, and runs `signoff run` on each configuration in
`signoff/`: signoff/hurvo.toml (the macro's rows over the three corners and mismatch, on the
extracted core; the model bench, the counter's bench and its OpenROAD flow; three planted faults) and
signoff/hurvo_core.toml (the drawn core: DRC, LVS, extraction, its own rows on its rc extraction,
its two planted layout faults) and signoff/hurvo_crossing.toml (the test path at MOS ss, 1.08 V, -40 C
with res/cap bcs, the core's device voltages at MOS ss, 1.32 V, -40 C, wcs, and the band coverage at
MOS ss, 1.32 V, 105 C, wcs: the crossings where a block once failed), side by side under one core budget (the CI section above). Every configuration runs even when another fails; `.ci/run` ends with its wall time
and each configuration's verdict.

The project needs the `signoff` command, the project's sign-off (`signoff help`). Its last line is
the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, the one list of what is not met or not built yet.

Other targets:

| target | what |
|---|---|
| `make typical` | the whole circuit and the sweep at the typical corner, with their figures |
| `make layout` | draws the core (layout/hurvo_core.tcl, Magic) and runs its sign-off (DRC, LVS, extraction, rows) |
| `make pex` | Magic's capacitance-only extraction of the core, each device's fingers on one line as the finger repeated (m = N, ng = 1, read as the fingers one by one): build/extracted/hurvo_core.merged.spice |
| `make rc` | Magic's resistance-and-capacitance extraction of the core in the kit's high-resistance style (layout/extract_rc.tcl): build/extracted/hurvo_core.rc.spice, the core configuration's netlist; the capacitance-only one as hurvo_core_c, and the rc one with its wiring resistors divided by 10 as hurvo_core_rs |
| `make corners` | each block's shortest bench at the crossings of the specification's ranges, outside CI (docs/corners.md) |
| `make startup-mc` | the start-up margin over its 40 mismatch samples at slow (docs/startup-mc.md) |
| `make testmode` | the test counter through the kit's stock OpenROAD flow (flow/run.sh): routed, timed at the slow and fast Liberty; prints its figures |
| `make model` | compiles the Verilog-A model (model/hurvo.va) with OpenVAF into build/model/hurvo.osdi |
| `make datasheet` | datasheet/hurvo.md and its plots from the last sign-off run of signoff/hurvo.toml (build/signoff/hurvo), by datasheet/make_datasheet.py |

## Layout of the tree

| path | what |
|---|---|
| xschem/ | leaf cells, hand-written xschem schematics: hurvo_gm, hurvo_var, hurvo_bandbit, hurvo_tail, hurvo_turbo (the core), hurvo_seq, hurvo_buf, hurvo_tspc, hurvo_det |
| spice/ | hand-written SPICE above them: hurvo_core (the core's level, the LVS reference with its leaves), hurvo_div8, hurvo; wireloads.spice (estimated wires of the top level outside the core) |
| layout/ | hurvo_core.tcl (Magic: draws the core from the kit's devices), extblock.py (adds the resistor marker layer to the GDS), merge_fingers.py (each device's fingers written as one instance of its finger with m = N, resistor segments joined, devices named after the schematic), extract_rc.tcl (the project's own Magic rc extraction in the kit's high-resistance style), rc_netlist.py (its netlist as the core's subcircuit, each net's capacitance counted once), rc_scaled.py (the rc netlist with its wiring's resistance divided down: the tank-loss row's reference), plot_gds.py (the layout plots of the core and of the routed counter), extract.toml (configuration of `signoff extract`) |
| models/coil.spice | the lumped tank coil (the kit has no inductor model) |
| rtl/hurvo_test.sv | the test counter |
| flow/ | the counter's OpenROAD flow: config.mk (ORFS), hurvo_test.sdc (constraints and crossings), run.sh (`make testmode`), sta.tcl (timing by Liberty corner), make_tracks.tcl and fastroute.tcl (tracks on the cells' grid) |
| benches/ | the sign-off's benches: whole, startup_gm, power, selfbias (plain ngspice decks); core_rc.py with core_rc.sp and tank_rc.sp (the core's rc extraction against its capacitance-only one: core_gm, drops, current, tank loss; command benches); sweep, startup, model (command benches on benches/macro.py, which also holds the core pool that their further ngspice runs share); loads.spice (the bench's surroundings: LO stand-ins, tester loads, VTUNE filter, the reference on IREF); logic.py (the counter against the VCO model, command bench) with hurvo_test_reset_tb.sv (its Icarus reset test); layout_rules.py (LU.b and wide-line spacing on the GDS); ratings.py (the core's device voltages against the kit's rating, command bench); coverage.py (band coverage from each band's two ends, eight short transients: the crossings' bench); det.sp and testpath.sp (the detector's and the test path's block decks) and crossings.toml (`make corners`, outside CI); testpath.sp, ratings.py and coverage.py also run in signoff/hurvo_crossing.toml |
| model/hurvo.va | the Verilog-A model of the macro (OpenVAF, `make model`) |
| python/hurvo/ | measurement code: waveforms, zero-crossing frequency, amplitude, t90, Kvco, Leeson estimate, tank Rp and Q, noise budget by block, layout rules, the core's wiring from its rc extraction (rcnet: path resistances, supply drops), the OpenROAD flow's reports (flow_report), the model's tank law and its fit, the test counter's readings (code from its bits, expected code) |
| tests/ | pytest tests; tests/cases/ holds the inputs the project writes; tests/faults/ the planted faults (patches) |
| signoff/ | hurvo.toml (kind models), hurvo_core.toml (kind analog, the drawn core), hurvo_crossing.toml (kind models, the test path, the core's device voltages and the band coverage at the crossings where they once failed), hurvo.limits.toml (the specification's limits, a locked copy), pending |
| docs/ | design-review.md (each review finding and what shows it handled), design-notes.md (design failures, cause and fix), corners.md, startup-mc.md (recorded runs), hurvo_test_layout.png (the routed counter) |
