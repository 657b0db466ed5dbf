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
   IREF ─┬──┴───────────────┐                         core (hurvo_core, to be drawn)
   50 uA │ hurvo_tail       │ TAIL (PMOS sources) ┌──────────────────────────────┐
         │ PMOS mirror x40  ├────────────────────►│ hurvo_gm  PMOS cross pair    │
         │ + gate RC filter │                     │           NMOS cross pair    │
         │ + fast settle    │                     │                              │
         │   ▲ +Iturbo/40   │                     │ hurvo_var MOS varactors      │◄─ VTUNE
         └───┼──────────────┘                     │ hurvo_bandbit x1, x2 (MIM)   │◄─ BAND[1:0]
   VTUNE ─► hurvo_turbo (PMOS pair vs VREF_T) ────┘                              │
                                                  └──────┬───────────────┬──────┘
                                                    LOP  │   coil model  │ LON   (outside core)
                                                         ├──┤ 2.5 nH ├───┤
                               ┌─────────────────────────┼───────────────┼────┐
                               │ hurvo_det (source-coupled) ─► DET, DETREF    │
                               │ hurvo_buf (AC-coupled, TEST_EN) ─► hurvo_div8│
                               │   = 3 x hurvo_tspc ─► DIV8 ─► hurvo_test (SV)│─► CODE[7:0], DONE
                               └──────────────────────────────────────────────┘   (CLK50, RST_N)
```

## Results

All figures are from the schematic (no layout is drawn yet), from one whole run of `.ci/run` on a
clean clone of an earlier commit of this tree (`signoff run signoff/hurvo.toml`, 2026-12-24), made
before the whole bench's reset edge and the command benches' stop at their first failed point;
the final tree has not had a whole run. Typical is tt, 1.2 V,
27 C; slow ss, 1.08 V, -40 C, wcs; fast ff, 1.32 V, 105 C, bcs. The phase noise is an estimate
(Leeson's formula with the FM terms), not a simulation.

| row | limit | typical | slow | fast | bench |
|---|---|---|---|---|---|
| function_typical: code - f0 x 50 ns | +/-1 count | +0.32 (code 126, f0 2513.6 MHz) | | | whole |
| function: differential swing | >= 0.8 Vpp | 1.57 Vpp | 1.63 Vpp | 1.42 Vpp | whole |
| test_code | +/-1 count | +0.32 | -0.08 (code 130) | +0.37 (code 122, f0 2432.7 MHz) * | whole |
| band_coverage: margin | >= 0 MHz | 17.4 MHz (2255 to 2656 MHz) | **no figure** | 24.0 MHz (2225 to 2585 MHz) | sweep |
| startup_gm: negative conductance / loss | >= 2, 40 samples | | 3.64 (worst of 40) | | startup_gm |
| startup_time: t90 | <= 500 ns | 32 to 34 ns | 42 to 45 ns | 27 to 28 ns | startup |
| amplitude | >= 0.8 Vpp | 1.54 to 1.69 Vpp | **no figure** | 1.35 to 1.49 Vpp | sweep |
| flatness | <= 2 dB | 0.42 dB | | | sweep |
| phase_noise at 1 MHz (estimate) | <= -110 dBc/Hz | **-109.6 to -105.2, not met** | **no figure** | **-109.2 to -104.0, not met** | sweep |
| power: band 0, VTUNE 0.2 V, test path on | <= 8 mW | 4.72 mW | | | power |
| startup_iref_late (own row): t90 from IREF | <= 500 ns | 52 ns | 62 ns | 55 ns | startup |
| stretch: detector error | <= 15 % | 4.6 to 6.5 % | no figure | 1.5 to 3.0 % | sweep |

Blank cells are corners that the row does not name. * The CI run read code 0 at fast: the bench
held RST_N low from t = 0, which the logic in d_cosim sees as no event, so the counter's DIV8
domain never reset (docs/design-notes.md); with RST_N asserted by a falling edge, a
`signoff sim ... whole --corner fast` re-run gave +0.37, and typical gave +0.32 again.

What is not met stands in `signoff/pending`
with its reason: the phase noise (its FM terms, from the tail's noise through frequency pushing and
the varactor slices' bias noise, dominate; the Leeson part alone is -114.6 to -117.2 dBc/Hz), and the
sweep at slow, whose DC operating point does not converge at -40 C with the LO stand-in buffers on
the tank. The slow corner of the whole bench was not re-run after the reset edge was added.
Also printed (R1 to R6): the tail mirror's gate moves 0.03 mV (typical) to 0.33 mV (fast) between
the counting window's open and close, the supply current by 0.07 to 0.3 % (whole); noise factor 12
to 17, Kvco 86 to 267 MHz/V (typical) and the FM term at each point (sweep); V(TAIL), the tail's and
the turbo tail's Vsd at the weakest start-up setting (startup_gm). Not built yet: the drawn core,
the Verilog-A model, the counter's own bench, reset test and OpenROAD flow, the planted faults and
the datasheet (all listed in signoff/pending).

CI time: the sign-off's spec check took 41 minutes of wall time in that run on 8 cores (the aim is
30), with the slow sweep stopped by hand after 40 minutes; the sweep now stops at its first failed
point (15 minutes at most a point).

## Use

Set up (Debian; the EDA tools ngspice, xschem, Icarus, Yosys and the kit under `$PDK_ROOT` are
expected on the machine, and `signoff` on PATH):

    python3 -m pip install numpy scipy pytest klayout

Run the main job, the whole circuit and the sweep at the typical corner, with their figures:

    make typical

Run the tests, which CI runs (`.ci/run` installs what they use, then calls this):

    make test

`make test` netlists the xschem leaf cells, compiles the test counter, runs the measurement code's
tests (pytest), prints `signoff/pending`, and runs `signoff run` on each configuration in
`signoff/`.

The project needs the `signoff` command, the project's sign-off (`signoff help`). Its last line is
the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, the one list of what is not met or not built yet.

## Layout of the tree

| path | what |
|---|---|
| xschem/ | leaf cells, hand-written xschem schematics: hurvo_gm, hurvo_var, hurvo_bandbit, hurvo_tail, hurvo_turbo, hurvo_buf, hurvo_tspc, hurvo_det |
| spice/ | hand-written SPICE above them: hurvo_core, hurvo_div8, hurvo; wireloads.spice (estimated wire loads while the blocks are schematic) |
| models/coil.spice | the lumped tank coil (the kit has no inductor model) |
| rtl/hurvo_test.sv | the test counter |
| benches/ | the sign-off's benches: whole, startup_gm and power (plain ngspice decks), sweep and startup (command benches on benches/macro.py); det.sp and testpath.sp are the detector's and the test path's own block decks, outside the sign-off configuration |
| python/hurvo/ | measurement code: waveforms, zero-crossing frequency, amplitude, t90, Kvco, Leeson estimate, tank Rp and Q, band coverage |
| tests/ | pytest tests; tests/cases/ holds the inputs the project writes |
| signoff/ | hurvo.toml (kind models), hurvo.limits.toml (the specification's limits, a locked copy), pending |
| docs/ | design-review.md (each plan finding and what shows it handled), design-notes.md (design failures, cause and fix) |
