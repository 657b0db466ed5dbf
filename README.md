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
kit's devices; every bench simulates its capacitance-only extraction. The sequencer, test buffer,
divider, detector and the test counter are schematics (the counter is RTL in d_cosim).

![Hurvo core layout](docs/hurvo_core_layout.png)

The core's layout (`make layout`, plotted by layout/plot_core.py from the GDS): 4.94e5 um2; DRC clean
with the kit's KLayout deck, LVS match with netgen, the two own rule measurements (LU.b, wide-line
spacing) at 0 (`signoff run signoff/hurvo_core.toml`).

## Results

RESULTS_PLACEHOLDER

## Use

Set up (Debian; the EDA tools ngspice, xschem, Icarus, Yosys, Magic, Netgen and KLayout and the kit
under `$PDK_ROOT` are expected on the machine, and `signoff` on PATH):

    python3 -m pip install numpy scipy pytest klayout

Run the tests, which CI runs (`.ci/run` installs what they use, then calls this):

    make test

`make test` netlists the xschem leaf cells, compiles the test counter, draws the core and extracts it
(capacitance only), runs the measurement code's tests (pytest), prints `signoff/pending`, and runs
`signoff run` on each configuration in `signoff/`: signoff/hurvo.toml (the macro's rows over the three
corners and mismatch, on the extracted core) and signoff/hurvo_core.toml (the drawn core: DRC, LVS,
extraction, its own rows, its planted layout fault).

The project needs the `signoff` command, the project's sign-off (`signoff help`). Its last line is
the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, the one list of what is not met or not built yet.

Other targets:

| target | what |
|---|---|
| `make typical` | the whole circuit and the sweep at the typical corner, with their figures |
| `make layout` | draws the core (layout/hurvo_core.tcl, Magic) and runs its sign-off (DRC, LVS, extraction, rows) |
| `make pex` | Magic's capacitance-only extraction of the core, fingers merged: build/extracted/hurvo_core.merged.spice |
| `make corners` | each block's shortest bench at the crossings of the specification's ranges, outside CI (docs/corners.md) |
| `make startup-mc` | the start-up margin over its 40 mismatch samples at slow (docs/startup-mc.md) |
| `make model`, `make testmode`, `make datasheet` | not built yet: each fails with its reason (signoff/pending) |

## Layout of the tree

| path | what |
|---|---|
| xschem/ | leaf cells, hand-written xschem schematics: hurvo_gm, hurvo_var, hurvo_bandbit, hurvo_tail, hurvo_turbo (the core), hurvo_seq, hurvo_buf, hurvo_tspc, hurvo_det |
| spice/ | hand-written SPICE above them: hurvo_core (the core's level, the LVS reference with its leaves), hurvo_div8, hurvo; wireloads.spice (estimated wires of the top level outside the core) |
| layout/ | hurvo_core.tcl (Magic: draws the core from the kit's devices), extblock.py (adds the resistor marker layer to the GDS), merge_fingers.py (the extraction's fingers and resistor segments joined, devices named after the schematic), plot_core.py (the layout plot), extract.toml (configuration of `signoff extract`) |
| models/coil.spice | the lumped tank coil (the kit has no inductor model) |
| rtl/hurvo_test.sv | the test counter |
| benches/ | the sign-off's benches: whole, startup_gm, power, selfbias, core_gm (plain ngspice decks); sweep, startup (command benches on benches/macro.py); layout_rules.py (LU.b and wide-line spacing on the GDS); det.sp and testpath.sp (the detector's and the test path's block decks) and crossings.toml (`make corners`), outside CI's configurations |
| python/hurvo/ | measurement code: waveforms, zero-crossing frequency, amplitude, t90, Kvco, Leeson estimate, tank Rp and Q, noise budget by block, layout rules |
| tests/ | pytest tests; tests/cases/ holds the inputs the project writes; tests/faults/ the planted faults (patches) |
| signoff/ | hurvo.toml (kind models), hurvo_core.toml (kind analog, the drawn core), hurvo.limits.toml (the specification's limits, a locked copy), pending |
| docs/ | design-review.md (each review finding and what shows it handled), design-notes.md (design failures, cause and fix), corners.md, startup-mc.md (recorded runs), hurvo_core_layout.png |
