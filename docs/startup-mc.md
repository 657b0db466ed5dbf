# Start-up margin over mismatch (`make startup-mc`)

## On the extraction with its fingers as drawn (m = N), the tank centred on it

The same bench and samples in the CI run of 5a4ca89 (2026-12-26, signoff/hurvo.toml's startup_gm row,
40 fixed-seed samples at slow), on the capacitance-only extraction with each device's fingers written
as the finger repeated (m = N) and the trim capacitors CF1, CF2 at 10.2 um: gm_ratio 2.3216 (sample
3) to 2.3967, weakest setting band 0, VTUNE 0.2 V; the loads take 81 to 82 uS, 2.2 % of the tank's
loss there. `make startup-mc` on the same drawing with the layout's all-shorted dummies still in the
netlist (2026-12-26) gave 2.3291 (sample 25) to 2.3994. The run below is of the netlist that wrote
each device as one instance of ng fingers.

## With the real loads on the tank (current bench)

Command: `signoff sim signoff/hurvo.toml startup_gm --corner slow -j 2 --out /tmp/runs/loads_sgm_slow`
(what `make startup-mc` runs, with two ngspice workers), 2026-12-25, uncommitted tree of 171671e
whose benches/startup_gm.sp is the one committed next (92a65ef); the specification's 40 fixed-seed
mismatch samples at ss, 1.08 V, -40 C, res/cap/hbt wcs. The drawn core's capacitance-only extraction
(build/extracted/hurvo_core.merged.spice) with the coil and the real loads of the tank, schematic
blocks drawing their own mismatch: the test buffer and its dummy (hurvo_buf, TEST_EN high, the
divider's clock pin as 3.8 fF), the detector (hurvo_det) with the tester's 10 pF, the macro level's
estimated wires and the LO stand-ins (benches/loads.spice). Band 0 over VTUNE 0.20 to 0.90 V on a
0.05 V grid and the ends of band 3; negative conductance over the tank loss, the loss read with IREF
at 10 nA.

| figure | least | greatest | sigma | limit |
|---|---|---|---|---|
| gm_ratio (negative conductance / tank loss, weakest setting) | 2.3290 (sample 30) | 2.3880 | 0.0149 | >= 2: met |
| weakest setting | band 0, VTUNE 0.2 V | | | |
| loads' loss at f0 there (g_loads_us) | 81.20 uS | 82.25 uS | 0.26 | |
| loads' share of the tank loss (loads_pct_of_loss) | 2.200 % | 2.232 % | 0.007 | |
| V(TAIL) at that setting | 1.0430 V | 1.0475 V | 0.0010 | |
| tail mirror's Vsd | 0.0324 V | 0.0370 V | 0.0010 | plan 0.13 V: not met (design notes: tail headroom at slow) |
| turbo tails' Vsd | 0.4154 V | 0.4185 V | 0.0006 | |

Sample 30 at band 0, VTUNE 0.2 V: f0 2207.8 MHz, tank loss G_off 3.6885 mS of which the loads
81.8 uS, gain-on G_on -4.9022 mS, negative conductance 8.5907 mS. The same sample with 80 fF a node
(the run below): f0 2195.5 MHz, G_off 3.6394 mS, G_on -4.9514 mS, negative conductance 8.5907 mS. The
real loads add less capacitance than 80 fF a node, so f0 rises and the tank's own loss falls by about 33 uS,
and they add 82 uS of their own: the ratio falls by 1.3 %.

Every operating point converged by dynamic gmin stepping: 69 a sample (the first, then at each of
the 17 settings and both reference currents the .op's and the .ac's own), 2760 in all; no log shows
a failed stepping or ngspice's transient operating point (`grep -l "Transient op started"` on the
40 run logs: none).

Run time, on the machine shared with other work: 555 s for the command in all, about 540 s from
the decks written to the last sample, so about 27 s a sample with two running at once; one nominal
slow run alone (`--samples 0 -j 1`) took 29.2 s of ngspice. The same bench with 80 fF a node: 397 s
in all, about 19 s a sample at two at once, 17.5 s alone. The loads make a sample about 1.4 to 1.7
x slower, nearly all of it in the .ac: with each .ac cut to 2 points (so the operating points
alone) the run took 16.7 s against 13.7 s. A lever, not taken: the .ac over 2.0 to 2.8 GHz on the
same 5 MHz grid (161 points in place of 461; the f0 of every setting lies in 2.19 to 2.62 GHz, and
there is no rising zero of Im(Y) below it) printed every point line and figure of the nominal slow
run unchanged to the last digit and took 19.8 s alone. Dropping the .op before the 10 nA .ac, whose
values are not read (the .ac solves its own), also left every line unchanged and saved about 1 s.
KLU (`.options klu`) made the run slower (47 s).

## With 80 fF a node (earlier bench)

The unchanged bench of 171671e, run again for this comparison (`signoff sim signoff/hurvo.toml
startup_gm --corner slow -j 2 --out /tmp/runs/loads_sgm_slow_before`, 2026-12-25), gave the figures
of the record below to the digits shown (2.3605 at sample 30, greatest 2.4203, sigma 0.0151), with no
transient operating point; the core's sources and layout are the same as in that record.

Command: `make startup-mc` (runs `signoff sim signoff/hurvo.toml startup_gm --corner slow`, the
specification's 40 fixed-seed mismatch samples at ss, 1.08 V, -40 C, res/cap/hbt wcs), on the drawn
core's capacitance-only extraction (build/extracted/hurvo_core.merged.spice: fingers merged, resistor
segments joined, devices named after the schematic), commit 346f370 with the series-resistor merge
of layout/merge_fingers.py in the work tree (committed next), 2026-12-24. Bench: benches/startup_gm.sp
(the core and coil with 80 fF a node; band 0 over VTUNE 0.20 to 0.90 V on a 0.05 V grid and the ends of
band 3; negative conductance over the tank loss, the loss read with IREF at 10 nA).

| figure | least | greatest | sigma | limit |
|---|---|---|---|---|
| gm_ratio (negative conductance / tank loss, weakest setting) | 2.3605 (sample 30) | 2.4203 | 0.0151 | >= 2: met |
| weakest setting | band 0, VTUNE 0.2 V | | | |
| V(TAIL) at that setting | 1.0430 V | 1.0475 V | 0.0010 | |
| tail mirror's Vsd | 0.0324 V | 0.0370 V | 0.0010 | plan 0.13 V: not met (design notes: tail headroom at slow) |
| turbo tails' Vsd | 0.4154 V | 0.4185 V | 0.0006 | |

Every one of the 40 x 34 operating points converged by dynamic gmin stepping; no log shows a failed
stepping or ngspice's transient operating point (`grep -l "Transient op started"` on the 40 run
logs: none).

Earlier runs on the way (recorded in docs/design-notes.md): with the resistor segments apart and
IREF 1 nA for the loss, 2.3362 to 2.4237 with one sample's loss point from the transient fallback;
with IREF 10 nA and the segments apart, three samples' loss points took the fallback, which the
joined segments removed.
