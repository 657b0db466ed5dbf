# Hurvo design review: what shows each finding handled

The plan was reviewed before any circuit was drawn (findings R1 to R8), and a second reading of the
plan and the specification raised three more cases (S1 to S3). Each row names the bench, figure or
test that shows the finding handled, or says plainly that it is not shown yet and why. Figures name
their run. Rows R1 to S3 carry figures from the schematic (before the core was drawn); rows L1 to L8
and items 5 and 9, from a reading of the first landing, carry figures from the extracted drawn core
(`signoff sim signoff/hurvo.toml BENCH --corner C`, one bench at one corner, on commit 346f370 or
the commit named), unless a row says otherwise.

| id | finding | handled by | shown by | status |
|---|---|---|---|---|
| R1 | The tail mirror's gate filter would hold the tail off for microseconds after power-up. | hurvo_tail: a power-on sequence from kit devices; while it runs, a replica stage drives the mirror gate from a low-impedance copy of the reference, then a bypass of the filter resistor, then the filter alone. | startup bench: t90 from the VDD ramp (t90_ns); whole bench prints the mirror gate and the supply current at window open and close (tailg_shift_mv, idd_open_ma, idd_close_ma). | shown: t90 32 to 34 ns (typical), 42 to 45 ns (slow), 27 to 28 ns (fast) from VDD at 90 % (startup); the mirror gate moves 0.03 to 0.33 mV and the supply current by 0.07 to 0.28 % between window open and close (whole, typical to fast) |
| R2 | FM noise through Kvco was under-budgeted and taken at the wrong node. | Bias resistors of each varactor slice about 4 kOhm on a shared tap (2 kOhm per half in parallel); three slices per half on staggered taps. | sweep prints kvco_mhz_v (local slope), kvco_slices_mhz_v (the sum of the slices' own shares) and pn_fm_dbc at every point; tests/test_leeson.py has a known FM input. | partly: bias resistors and staggered slices built; the Kvco peak is 267 MHz/V at typical (band 3) and 220 at fast against 1.3 x the band average and 230 MHz/V, not met; the FM term is printed |
| R3 | A large turbo breaks flatness at band overlaps. | hurvo_turbo adds 0 to 10 % of the tail, ramped over VTUNE 0.45 to 0.25 V. | sweep prints amp_vpp at every point and flat_db. | shown at typical: turbo +9.5 % at VTUNE 0.2 V; flat_db 0.42 dB |
| R4 | The noise factor at mid-swing is about 4, not 2. | 2 mA tail; F taken from .noise at the DC operating point with the gain cell on. | sweep prints noise_factor at every point. | printed; F comes out 11.9 to 16.5 at typical, above the plan's 4 to 5 (F is taken at the DC mid-swing point with the passive loads' noise included, and Rp at the gain-cell-off resonance) |
| R5 | The complementary stack leaves the tail little headroom at slow. | Gain cell in moderate inversion, PMOS wells on TAIL, tail mirror 4000/1 um in weak inversion. | startup_gm prints vtail_v, tail_vsd_v and turbo_vsd_v at its weakest setting. | not met as planned: at slow the tail keeps 0.05 to 0.06 V (core run, 40 samples), against 0.13 V; the start-up margin still holds there (3.6 and up) |
| R6 | The weakest start-up setting lies inside the turbo's transition. | startup_gm searches band 0 over VTUNE on a 0.05 V grid and the ends of band 3; the startup bench runs band 0 through the transition on a 0.05 V grid and the ends of bands 0 and 3. | startup_gm prints gm_ratio_band and gm_ratio_vtune (the setting of the minimum); startup prints t90_worst_band and t90_worst_vtune. | shown: at typical the weakest setting is band 0, VTUNE 0.50 to 0.55 V, inside the transition |
| R7 | A kick chosen by the bench decides the start-up time. | The startup, whole and power benches start from the tank's own noise current (4kT/Rp at 300 Ohm, seeded trrandom), with no kick; t90 runs from VDD at 90 % to the envelope staying within 90 % of the settled amplitude; a run that never starts gives its own length. | startup bench; tests/test_measure.py holds a waveform that never starts. The sweep alone uses a 1 ns kick, since it measures the settled amplitude, not start-up. | shown |
| R8 | CI time as planned was far over its aim. | Short start-up runs (250 ns), sweep points of 60 ns from a kick, a 5 ps step with the noise in 20 ps steps, points run two at a time. | CI's measured wall time, recorded in the README. | CI wall time recorded in the README; above the 30 minute aim, under the 120 minute cap |
| S1 | A weak-inversion tail mirror is too large for IREF alone to settle in 100 ns. | During the power-on pulse a replica stage drives the mirror gate from a low-impedance copy of the reference voltage. | startup bench t90_ns at each corner (slow is where the gate charge is largest). | shown: t90 at most 45 ns at slow, where the gate charge is largest (startup) |
| S2 | If IREF arrives after VDD, a pulse started by VDD alone has gone. | The power-on sequence starts only when both VDD and the reference branch current are up. | startup bench: a run with IREF switched on 1 us after VDD, t90_late_ns, held to 500 ns by the project's own row startup_iref_late. | shown: t90_late_ns 52 ns (typical), 62 ns (slow), 55 ns (fast) from IREF |
| S3 | The phase-noise estimate counted VTUNE noise shared by both halves at half its power. | Each slice's tuning voltage is read by .noise as one output with both halves summed, u_h = (V(gp_h) - VTUNE) + (V(gn_h) - VTUNE), so a source common to the halves adds as an amplitude inside ngspice; across the slices the FM term takes the whole large-signal Kvco through the slice that gives the most noise (hurvo.budget.fm_bound), which bounds every split of Kvco and is exact for the VTUNE source, common to all slices. | tests/test_budget.py (test_fm_bound: the VTUNE source exact, the bound above every split); tests/test_leeson.py (a source common to two halves 3.01 dB above the power sum); sweep prints pn_fm_dbc. | shown (tests); the cross-spectral method of the first landing was replaced by this bound (design notes) |

## Review of the first landing (L1 to L8), the two further items and the checks the review asked for

| id | finding | handled by | shown by | status |
|---|---|---|---|---|
| L1 | Pushing through the tail node's noise was the largest phase-noise term, and pushing was read from an .ac at the DC point. | The sweep takes pushing from the transient: +100 uA into the tail node at 36 ns, the frequency in a second window (44 to 56 ns) against the first (22 to 36 ns). The tail node made quieter: gate filter RF 120 kOhm into 160 pF of dedicated MOS capacitance (corner 6.6 to 7.8 kHz), and the gain cell cut to its start-up size (L2), which lowered the pushing. | sweep prints push_mhz_ma at every point and the FM parts "pushing: tail", "pushing: turbo", "pushing: gain cell" at the worst point. | pushing from transients: -41.5 to -75.4 MHz/mA (typical), -38.7 to -77.5 (slow), -38.8 to -68.2 (fast), against -76 at band 0, VTUNE 0.2 V before; the tail block's own noise at the tail node 30 pA/rtHz against 91 (typical, schematic, design notes); the tail's FM part at each corner's worst point is -114.9 (typical), -116.6 (slow), -115.0 dBc/Hz (fast) (CI run): better than -106, not the aim of -120; the gain cell's own noise at the tail node through pushing is as large (-113.8, -117.1, -114.1) |
| L2 | The gain cell was sized as a capacitor, and F over-read. | Gain cell NMOS 120/0.25 um, PMOS 240/0.2 um (from 200/400 um), sized on startup_gm at slow; the missing capacitance in cap_cmim (hurvo_var CF1, CF2). F counts at 2 f0 only the share of the tail noise current that enters the pair (the tail node's admittance at 2 f0, hurvo.budget.entering_fraction). | `make startup-mc` (40 samples, slow, extracted core); sweep's noise_factor. | startup_gm 2.336 to 2.424 over the 40 slow samples (extracted core, docs/startup-mc.md); F 5.4 to 6.8 (typical), 4.1 to 5.2 (slow), 5.4 to 6.7 (fast), against 12 to 17 |
| L3 | The varactor taps' decoupling corner sat at 9 MHz. | Each slice's tap through RT (rhigh, about 0.9 MOhm) into CD (cap_cmim 7.4 pF): corner 24 kHz; a transmission gate across RT closed during PON2 charges the filtered taps at power-up. | sweep's FM part "taps" at the worst point. | shown: the taps' FM part at each corner's worst point is -129.4 (typical), -133.7 (slow), -127.9 dBc/Hz (fast) (CI run, extracted core), against the review's 9.8 nV/rtHz passing whole |
| L4 | The slices' small-signal weights summed to up to 2 x the large-signal Kvco. | The FM term takes the transient Kvco and the largest density over every split of it between the slices (hurvo.budget.fm_bound: the whole Kvco through one slice), exact for the VTUNE source and a bound for taps and slice resistors. | sweep prints kvco_mhz_v (transient) and kvco_slices_mhz_v (small-signal sum) at every point; tests/test_budget.py. | both printed; the small-signal sum is 10 to 228 MHz/V against 88 to 228 from the transient (typical): it is not used to weight the noise (design notes) |
| L5 | No robust operating point at slow. | Causes found and mended: the divider's held clock left a TSPC node floating (a keeper PMOS gated by TEST_EN), the power-on logic moved into hurvo_seq with no latch, the reference all but off at 10 nA in place of 0 for the loss runs, and the extracted core's 2,900 MOS fingers merged back into one device each (layout/merge_fingers.py). The command benches stop a point the moment ngspice starts its transient operating point (gmin and source stepping failed) and fail it; no wall-clock limit, ngspice's own work is bounded by counts. | sweep at slow; startup_gm's 40 samples. | the sweep gives every figure at slow in 20 minutes (no point used the fallback); `make startup-mc` after the 10 nA change: see docs/startup-mc.md (one sample of 40 had used the fallback at 1 nA) |
| L6 | Kvco peaked at 267 MHz/V, 1.9 x the band average. | The tap ladder's foot a diode (taps follow the varactors' threshold), slices re-spread on the filtered taps. | sweep prints kvco_mhz_v. | met at typical (peak 228 MHz/V, 1.19 x band 3's average) and fast (204 MHz/V, 1.22 x); not met at slow: 253 MHz/V, 1.40 x band 3's average (the plan's figure, not a row of the specification) |
| L7 | The power-on sequencer sat inside hurvo_tail. | hurvo_seq is its own leaf cell (xschem/hurvo_seq.sch), outside the drawn core; the core takes PON1 and PON2 as pins. | the xschem/ tree; spice/hurvo.spice. | shown |
| L8 | CI time. | Sweep points of one 56 ns transient each (pushing inside it), one noise run a source, workers = cores / 3 against the sign-off's three corners at once. | CI's wall time, printed by .ci/run and recorded in the README. | see item 9 |
| 5 | A noise budget by block. | The sweep prints, at every point, Leeson's part, F, the FM part and pushing; at the worst point of each corner, the noise at f0 by block (gain cell, tail and turbo at 2 f0, varactors and their bias, band bank, test buffer, detector, LO stand-ins, coil) and the FM parts at 1 MHz (VTUNE source, taps, slice resistors, tail, turbo and gain cell through pushing). The extracted core's devices are named after the schematic devices they realise (layout/merge_fingers.py), so the blocks hold on the drawn core too. | sweep; tests/test_budget.py, tests/test_merge_fingers.py. | printed; the README shows it for each corner's worst point (CI run) |
| 9 | CI time, aim 30 minutes on 8 cores. | As L8, then the cut of W2 and V4 below. | .ci/run prints its wall time, pass or fail. | met: the CI run of fc2c0c0 took 1602 s (SIGNOFF PASS for its three configurations); 46d222a had taken 6739 s |
| P1 | Each self-biased block's start-up from a VDD ramp, at every corner. | benches/selfbias.sp: VDD 0 to VDD in 20 ns, IREF from t = 0 and 300 ns late, the tank damped (30 Ohm) so that the bias networks are seen alone; each block's current against a copy of it on a steady supply. | rows seq_*, buf_*, det_*, detref_settle of signoff/hurvo.toml (selfbias bench, three corners). | shown (schematic blocks, extracted core; `signoff sim signoff/hurvo.toml selfbias --corner C`): PON2 ends at 301 / 359 / 252 ns (typical / slow / fast), one pulse each and off to within 0.02 mV; the buffer's current within 2 % of its DC value from 93 / 120 / 104 ns, the detector's from 163 / 195 / 104 ns, DETREF within 2 mV from 249 / 381 / 170 ns |
| P2 | The tail's settle drive: a loop? | It is not an amplifier loop: the replica is a diode joined to the mirror gate through switches (real poles only); stability shown by the mirror gate's step response. | rows tail_settle_overshoot, tail_settle_time, tail_gate_offset (selfbias bench). | shown: undershoot 0.13 / 0.06 / 0.26 %, within 1 mV from 165 / 203 / 139 ns (typical / slow / fast). Not met: R1's "every bias within 100 ns" for the tail (gate within 1 mV at 147 / 185 / 121 ns from VDD at 90 %); and at fast the tail drifts about 2.7 % over the gate filter's 25 us after the settle, from the open replica switch's leakage into RB (design notes); the row's 5 mV bound is met with 1.3 mV to spare |
| P3 | The crossings of the specification's ranges. | `make corners`: startup_gm, testpath, det and startup at ss -40 C 1.32 V, ff 105 C 1.08 V, ss with res/cap bcs, ff with res/cap wcs. | docs/corners.md; the test path's failed crossing (MOS ss, 1.08 V, -40 C, res/cap bcs) kept as rows testpath_code_crossing and testpath_done_crossing of signoff/hurvo_crossing.toml, which CI runs | see docs/corners.md; the crossing's rows: code error +0.00002 counts, DONE high (signoff run signoff/hurvo_crossing.toml, 2026-12-24, sources of ce4cdab plus this configuration; the same in the CI run of 46d222a) |
| P4 | The start-up margin over its 40 mismatch samples. | `make startup-mc` | docs/startup-mc.md | shown: 2.3605 to 2.4203 at slow (extracted core), every operating point by gmin stepping |
| F1 | A layout slip is caught. | tests/faults/mirror_ref_missing_via.patch: one unit of the reference device MR loses its gate via. | signoff/hurvo_core.toml [[fault]], caught by LVS. | shown (CI run of 46d222a: signoff/hurvo_core.toml faults 1 of 1) |
| F2 | A circuit slip is caught by a row of a short bench. | tests/faults/seq_c2_digits_swapped.patch: the sequencer's second timer capacitor entered as 13.6 x 13.6 um in place of 31.6 x 31.6 um; PON2 never rises. | signoff/hurvo.toml [[fault]], row seq_pon2_width (selfbias bench). | shown by the selfbias bench on a patched copy at the three corners (seq_pon2_width 0 ns against at least 80), and caught in the CI run of 46d222a (faults 3 of 3) |

## The model, the counter's own checks and the last faults

Rows from the specification's requirements on the model and the test logic. Figures from the CI run
of 46d222a (`.ci/run` on a clean clone, 2026-12-24) unless a row names another run.

| id | requirement | handled by | shown by | status |
|---|---|---|---|---|
| M1 | The Verilog-A model agrees with the transistors within 1 % at every corner, at settings the fit did not use. | model/hurvo.va (tank law f0 = 1 / (2 pi sqrt(L C)), band bank and varactor C-V law, amplitude, Leeson and FM parameters); benches/model.py fits it at each corner to six transistor points of the macro with the extracted core and runs it (OpenVAF, OSDI) at two held-out points. | row model_frequency; the project's row model_band_coverage (the model's own coverage of 2.400 to 2.497 GHz). | shown: model_frequency 0.150 / 0.144 / 0.097 % (typical / slow / fast) at band 1, 0.55 V and band 3, 0.2 V; model_band_coverage 19.1 / 10.8 / 21.0 MHz |
| M2 | The model's phase stays accurate over a 1 us run (its phase integrated on an internal node). | The node integrates only the deviation from a reference frequency; the reference phase comes from the simulator's time. | tests/test_model.py: no cycle lost over 1 us, under 0.01 cycle against f0 t, at two reference frequencies. | shown (pytest in CI) |
| T1 | The test counter checked on its own around the model, with the cases a tester meets. | benches/logic.py: the model's DIV8 into the counter in d_cosim, two tuning points a band, the VCO stopped, a reset in mid-window, the VCO started late, codes at and below saturation; each code against the model's own f0 x 50 ns. | row logic_bench (failures). | shown: failures 0 (13 ngspice cases, 19 Icarus code cases) |
| T2 | No unknown output after reset, with the divided clock running and stopped. | benches/hurvo_test_reset_tb.sv in Icarus: 19 counters from power-up, RST_N from time 0 and at odd times, DIV8 running, stopped, late or stopping under reset; every output bit checked for X and Z. | row logic_reset (reset_unknown). | shown: reset_unknown 0 |
| T3 | The counter through the kit's stock OpenROAD flow with no violation and no negative slack at slow and fast with a 5 % derate; its crossings named. | flow/run.sh (`make testmode`), flow/config.mk, flow/hurvo_test.sdc (CLK50 20 ns, DIV8 2.8 ns against the sweep's highest f0 / 8, five crossings named). | rows flow_routing, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast (bench flow). | shown: 0 violations; setup / hold slack 1.020 / 0.243 ns at slow, 2.011 / 0.074 ns at fast |
| F3 | A circuit slip that moves a figure of the model is caught. | tests/faults/bandbit_unit_doubled.patch: the band unit's MIM capacitors at twice their area (schematic and drawn core alike, LVS still matches). | signoff/hurvo.toml [[fault]], row model_band_coverage. | shown: caught, model_band_coverage -43.2 MHz at slow (-21.5 at best); model_frequency stays met under it (0.33 % at typical, by hand) |
| F4 | A logic slip is caught. | tests/faults/window_close_late.patch: the window closes one CLK50 cycle late (21 cycles). | signoff/hurvo.toml [[fault]], row logic_bench. | shown: caught, logic_bench 24 failures |
| D1 | A datasheet from CI's last run. | datasheet/make_datasheet.py (`make datasheet`): tables and plots from build/signoff/hurvo (report.json and the benches' outputs). | datasheet/hurvo.md and its PNGs, made after the CI run of 46d222a in its clone. | shown: datasheet/hurvo.md and five PNGs (the generator's report reader mended first: design notes) |

## Review of the drawn core, the model, the logic and the datasheet (W1 to W7), and of the revised plan (V1 to V6)

Figures from the CI run of fc2c0c0 (`.ci/run` on a clean clone, 2026-12-25, extracted core) unless a
row names another run; each bench's before and after is in docs/design-notes.md ("CI's time",
"Phase-noise estimate", "The start-up margin benches left out the loads' loss").

| id | finding | handled by | shown by | status |
|---|---|---|---|---|
| W2 | CI's time was at its stop (6739 s). | Every bench cut to what its figures need, with the same rows, corners, samples and faults: KLU in the transients; the whole and power benches' noise source off once the VCO runs, the whole run ending at 1 us; the trapezoidal rule in the frequency transients and trtol at its default beside the whole bench's XSPICE devices; the sweep's transient 46 ns with no noise source; the model's points side by side; startup_gm's .ac narrowed and its operating points halved; the start-up bench cut to a search and six transients. | CI's wall time printed by .ci/run. | shown: 1602 s; signoff/hurvo.toml spec 38 of 38 in 1366 s, faults 3 of 3 in 202 s |
| W4 | The phase-noise margin rested on a noiseless reference. | The sweep's (and the model bench's) IREF is sunk by a cascoded NMOS mirror of the kit's devices fed from an ideal 50 uA (benches/loads.spice hurvo_bench_iref), whose noise the estimate holds, with its own block in the budget; the sweep prints the reference's own noise and the estimate's sensitivity to it. | sweep's iref_noise_pa_rthz and pn_iref_db_per_doubling; the datasheet's table. | shown: 2.91 / 2.86 / 2.90 pA/rtHz at 1 MHz (typical / slow / fast), +0.027 / +0.001 / +0.024 dB per doubling at each corner's worst point; the worst points -110.09 / -112.51 / -110.17 dBc/Hz, met |
| W5 | The tail's 2 f0 term was halved twice, and Rp and Q came from the gain-off resonance. | K = (2/pi)^2 (python/hurvo/leeson.py tail_2f0_at_tank); Rp = 1 / Re Y(f0) of the gain-off tank's complex Z and Q = Rp / (omega0 Lp), with Lp the coil's parallel inductance at f0 (python/hurvo/tank.py tank_at_f0). | tests/test_leeson.py (F = 2 exactly where the old K gave 1.5), tests/test_tank.py (an R-L-C network read off its resonance: the exact Rp and Q; the coil's values against models/coil.spice). | shown; at typical's worst point K moves the estimate +0.009 dB and Rp, Q at f0 -0.066 dB (Rp/Q 43.2 against 40.4 Ohm) |
| W6 | The start-up margin benches left out the loads' loss. | startup_gm and core_gm load the tank with the blocks themselves: test buffer and dummy with TEST_EN high (the larger loss), detector with the tester's 10 pF, the level's wires, the LO stand-ins (the divider replaced by its clock pin's 3.8 fF, since with TEST_EN high it has no DC state at slow). | rows startup_gm (40 slow samples) and core_gm (three corners); each prints the loads' loss. | shown: startup_gm 2.329 (was 2.3605), core_gm 2.71 at slow (was 2.76); the loads take 82 uS at slow, 2.2 % of the tank loss |
| V4 | The listed CI levers could not reach 1800 s. | The three configurations side by side under one core budget, the whole bench first (the sign-off's row order), a pool of cores for the command benches' further runs; the whole bench about a fifth of its CPU time; the start-up bench's transients only at its search's slowest setting, the extremes and the late run. reltol stays 1e-4. | CI's wall time. | shown: 1602 s |
| W1 | The drawn core's wiring resistance was seen by no bench. | The core redrawn about the tank axis (layout/hurvo_core.tcl): the coil's pads on TopMetal2 at the top edge, LOP and LON on mirrored TopMetal2 straps over every tank part, the gain cell right below the pads, the tail mirror below it on VDD and TAIL straps with CT at the PMOS sources, the varactor halves back to back with VTUNE and the taps on the axis, the trim capacitors and the three band units straddling the axis; via arrays at every level, wide tracks for the tank, supply and tail nets. The core's configuration simulates its own rc extraction in the kit's high-resistance style (layout/extract_rc.tcl, layout/rc_netlist.py). | signoff/hurvo_core.toml rows core_gm (on rc), drop_sum, core_current, tank_loss at typical, slow and fast (benches/core_rc.py); tank_rc prints each tank and supply path's resistance. | partly (CI run of 99ed821): core_gm on rc 3.14 / 2.26 / 2.96 (capacitance-only 3.76 / 2.72 / 3.55), drop_sum and core_current met at the three corners; tank_loss not met (+10.2 / +10.0 / +10.4 % against 5 %: signoff/pending, three recorded attempts in docs/design-notes.md); the core is 0.514 mm2, no smaller than the first drawing (signoff/pending) |
| W3 | The off band switch's thin oxide saw about 1.7 V. | hurvo_bandbit: the off unit's inner nodes biased at VDD/2 by a divider (RU, RD, rhigh 0.5 x 36 um) in place of VDD: they swing about 0.36 to 0.98 V at fast, the junctions stay reverse biased and the switch off. | Ratings bench (benches/ratings.py): every MOS of the core's netlist, worst |Vgs|, |Vgd|, |Vds| over the settled swing at band 3, VTUNE 0.2 V (the largest swing at fast); rows core_device_voltage (fast, signoff/hurvo.toml) and core_device_voltage_crossing (MOS ss, 1.32 V, -40 C, wcs, signoff/hurvo_crossing.toml), 1.65 V (SG13G2 Process Specification, sections 2.1 and 2.2). | shown (CI run of 99ed821, redrawn core): 1.330 V at fast, 1.362 V at the crossing; on the old bias 1.647 V at fast and 1.690 V at the crossing (signoff sim, first drawing; design notes) |
| W7 | The tank halves were not mirror images. | Part of W1's redraw: every tank part mirror-symmetric about the axis (the band units and trim capacitors straddle it, the varactor halves are images), the gain cell's LOP and LON tracks swapping places from row to row. | LOP and LON capacitance in the capacitance-only extraction. | shown: 459.1 / 455.1 fF, 0.87 % apart (the drawing of 491c919, before the trim capacitors' resize) |
| V1 | A branch budget of 1 % of each reactance broke the loss row. | The budget on the sum: each branch's wiring at 0.5 % of its reactance, all together 4 % of the passive loss; the pad straps on TopMetal2. | tank_rc: the loss that the whole wiring adds (the rc netlist against the same with its wiring at a tenth, extrapolated linearly), and each path's resistance. | not met: about +10 % (design notes: gain cell gates 3.9 Ohm a side, the TopMetal2 spine 0.095 Ohm a side, band units' inner nodes, trim bottom plates); listed in signoff/pending |
| V2 | The rc rows would be judged at typical wire resistance. | The project's own Magic rc extraction in the kit's style ngspice(hrhc) (103 mOhm/sq, 20 Ohm a via), given to the core's configuration as its extracted netlist, at every corner; each net's capacitance counted once (layout/rc_netlist.py). | signoff/hurvo_core.toml; make checks that Magic ran in that style. | shown |
| V3 | A 10 mV drop bar was not tied to the tail's headroom. | drop_sum <= 5 mV: VDD pin to MT's sources, MT's drains to the PMOS pair's sources, the NMOS pair's sources to the VSS pin (worst terminal of each); core_current within 3 % of the capacitance-only core. | core_rc bench at three corners. | shown (CI run of 99ed821): drop_sum 3.29 / 1.72 / 3.65 mV, core_current -0.16 / -0.72 / -0.22 % (typical / slow / fast) |
| V5 | The suggested rc fault (CT at the far end of the tail wiring) could not be caught. | A slip that a row sees: the gain cell's NMOS sources' VSS track joined to its Metal4 and Metal5 by one Via3 and one Via4 (tests/faults/gm_vss_single_via.patch). | [[fault]] of signoff/hurvo_core.toml, fails = spec:drop_sum. | shown: caught in the CI run of 99ed821 (drop_sum 37.7 to 95.5 mV over the three corners) |
| V6 | The two work orders disagreed on CI time. | 1800 s kept: tank_rc at VTUNE 0.2 V alone, two benches so that the fault reruns only core_rc, the like-for-like reference that solves as fast as the rc netlist. | CI's wall time printed by .ci/run. | not met: 2270 s in the CI run of 99ed821 (the core's configuration 1254 s on one core; README, design notes) |
| B1 | ng = N instances dropped the fingers' fringe capacitance; bands sat 3 to 4 % low. | Fingers written m = N; CF1, CF2 10.2 um. | band_coverage, band_coverage_crossing | shown: 12.3 MHz least, 11.5 at the crossing (CI run of 5a4ca89) |
| B2 | Start-up's supply and reference conditions went unstated. | Datasheet's start-up and IREF rows; hurvo_seq's comment narrowed to a full reference. | datasheet/hurvo.md | shown (documents only; no run) |
