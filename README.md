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

All figures are from the schematic (no layout is drawn yet), at the typical corner (tt, 1.2 V,
27 C), from `signoff sim signoff/hurvo.toml BENCH --corner typical` runs of this tree's benches;
the phase noise is an estimate (Leeson's formula with the FM terms), not a simulation. Figures at
the slow and fast corners come from CI's `signoff run` and are printed in its log.

| row | limit | typical (schematic) | bench |
|---|---|---|---|
| function_typical: code - f0 x 50 ns | within +/-1 count | +0.30 (code 126, f0 2514.1 MHz, band 2, VTUNE 0.55 V) | whole |
| function: differential swing | >= 0.8 Vpp | 1.57 Vpp | whole |
| band_coverage: margin | >= 0 MHz | 17.4 MHz (bands reach 2255 to 2656 MHz) | sweep |
| startup_gm: negative conductance / loss | >= 2 | 4.02, worst of 40 mismatch samples (band 0, VTUNE 0.50 to 0.55 V) | startup_gm |
| startup_time: t90 | <= 500 ns | 33 ns (band 0, VTUNE 0.20 and 0.25 V) | startup |
| amplitude | >= 0.8 Vpp | 1.54 to 1.69 Vpp over 20 points | sweep |
| flatness | <= 2 dB | 0.42 dB | sweep |
| phase_noise at 1 MHz (estimate) | <= -110 dBc/Hz | **-105.1 to -109.4: not met** (signoff/pending) | sweep |
| test_code | within +/-1 count | +0.30 | whole |
| power at band 0, VTUNE 0.2 V, test path on | <= 8 mW | 4.72 mW (3.93 mA) | power |
| stretch: phase noise | <= -115 dBc/Hz | not met (as above) | sweep |
| stretch: detector error | <= 15 % | 4.6 to 6.5 % | sweep |

Also printed (R1 to R6): the tail mirror's gate moves 0.007 mV between the counting window's
open and close, and the supply current 3.7455 to 3.7453 mA (whole); noise factor 11.9 to 16.5,
Kvco 86 to 267 MHz/V and the FM term -105.6 to -110.4 dBc/Hz at each point (sweep); V(TAIL)
0.89 to 0.91 V, tail Vsd 0.29 to 0.31 V, turbo tail Vsd 0.37 to 0.39 V at the weakest start-up
setting (startup_gm). The phase noise misses because of its FM terms: the tail's noise at 1 MHz
through frequency pushing and the varactor slices' bias noise; the Leeson part alone is -114.6 to
-117.2 dBc/Hz. Not yet built: the drawn core, the Verilog-A model, the counter's own bench, reset
test and OpenROAD flow, the planted faults and the datasheet (all listed in signoff/pending).

CI_TIME

## Use

Set up (Debian; the EDA tools ngspice, xschem, Icarus, Yosys and the kit under `$PDK_ROOT` are
expected on the machine, and `signoff` on PATH):

    python3 -m pip install numpy scipy pytest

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
