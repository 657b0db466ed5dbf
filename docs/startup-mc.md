# Start-up margin over mismatch (`make startup-mc`)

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
| tail mirror's Vsd | 0.0324 V | 0.0370 V | 0.0010 | plan 0.13 V: not met (design notes, R5) |
| turbo tails' Vsd | 0.4154 V | 0.4185 V | 0.0006 | |

Every one of the 40 x 34 operating points converged by dynamic gmin stepping; no log shows a failed
stepping or ngspice's transient operating point (`grep -l "Transient op started"` on the 40 run
logs: none).

Earlier runs on the way (recorded in docs/design-notes.md): with the resistor segments apart and
IREF 1 nA for the loss, 2.3362 to 2.4237 with one sample's loss point from the transient fallback;
with IREF 10 nA and the segments apart, three samples' loss points took the fallback, which the
joined segments removed.
