# Hurvo design review: what shows each finding handled

The plan was reviewed before any circuit was drawn (findings R1 to R8), and a second reading of the
plan and the specification raised three more cases (S1 to S3). Each row names the bench, figure or
test that shows the finding handled, or says plainly that it is not shown yet and why. Figures name
their run; all are from the schematic (no layout is drawn yet).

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
| S3 | The phase-noise estimate counted VTUNE noise shared by both halves at half its power. | The FM term takes the cross-spectral density of the slices' tuning voltages (from the .noise densities of each and of each pair's sum) and weights it with each slice's own share of Kvco, so that noise common to slices adds as amplitudes. | tests/test_leeson.py: a source common to two halves comes out 3.01 dB above the power sum; sweep prints pn_fm_dbc. | shown (test) |
