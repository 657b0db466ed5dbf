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

RESULTS-TABLE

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
| benches/ | ngspice decks (whole, startup, startup_gm, power) and the sweep command bench |
| python/hurvo/ | measurement code: waveforms, zero-crossing frequency, amplitude, t90, Kvco, Leeson estimate, tank Rp and Q, band coverage |
| tests/ | pytest tests; tests/cases/ holds the inputs the project writes |
| signoff/ | hurvo.toml (kind models), hurvo.limits.toml (the specification's limits, a locked copy), pending |
| docs/ | design-review.md (each plan finding and what shows it handled), design-notes.md (design failures, cause and fix) |
