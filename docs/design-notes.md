# Hurvo design notes

Each design failure met while designing Hurvo, with its cause and its fix. Figures are from
schematic runs at the named corner unless stated.

## Detector (hurvo_det)

- **Output too slow to rise.** Each output follower first ran from a fixed 35 uA PMOS source; with
  the tester's 10 pF on DET and DETREF the reading took 80 to 90 ns to settle after an amplitude
  step. Cause: slew of the follower into 10 pF. Fix: each pair's drain current is mirrored (x9)
  into its follower's source, so the follower's pull-up rises with the signal; the reading now
  settles in 28 to 37 ns over the corners run (det bench, scratch copy).
- **One constant cannot convert the reading.** A plain ratio from reading to amplitude was off by
  +/-17 % over 0.6 to 1.6 Vpp at typical and +/-26 % over the corners. Cause: the source-coupled
  rectifier conducts only near each peak and loses about a fixed voltage there. Fix: a gain and an
  offset, Vpp = 6.55 x (V(DET) - V(DETREF) + 0.037 V), fitted at typical; the largest error seen in
  the det bench was 11.3 % (slow, 0.6 Vpp).
- **No room for an NMOS follower.** The hold node sits at 0.15 to 0.35 V, so an NMOS follower's
  output would fall below what its sink needs at 1.08 V (found by hand analysis, not simulated).
  Fix: a PMOS source follower with its well on its source.

## Test buffer and divider (hurvo_buf, hurvo_tspc)

- **A self-biased inverter has no gain at slow.** At ss, 1.08 V, -40 C, Vtn + |Vtp| is about
  1.05 V, so the inverter at its trip point carries about 1.5 uA/um: the gain from IN to OUT was
  -12 dB at 2.75 GHz and the path stopped at 0.3 V peak. Fix: an NMOS common-source first stage,
  self-biased by a 31 kOhm rppd from drain to gate, and two more rppd-loaded common-source stages
  DC-coupled behind it, then two inverters to the rails.
- **Header too small.** A 4 um PMOS header on TEST_EN let the switched supply swing 0.87 to 1.05 V
  at slow, which removed the stages' gain. Fix: 16 um in 8 fingers with 150 fF of cap_cmim
  decoupling; the drop is now 58 to 89 mV.
- **Clock duty of 0.72 at slow stopped the first TSPC** (its low phase was about 70 ps). Cause:
  the third stage's swing sat above the following inverter's trip point. Fix: its NMOS narrowed
  from 1 to 0.5 um, giving a duty of 0.44 to 0.57 over the corners.
- **The buffer input loaded the tank.** A 10 kOhm feedback rppd gave 145 uS of input conductance.
  Fix: about 31 kOhm; the input now shows 43 to 72 uS and 7.8 to 9.6 fF.
- **The divider has no DC state while its clock is held (the sweep's operating point at slow).** The
  sweep's deck (test path off, TEST_EN low) found no operating point at slow: gmin and source
  stepping failed and ngspice went on to a transient operating point. Cause: with CLK held low
  (hurvo_buf's MC holds OUT at VSS) each TSPC stage's QB is driven by no device, MP4 off under the
  precharged PC and MN4 off under CLK, so QB, and with it the next stage's clock, rests on
  sub-threshold leakage alone, a node that gmin and source stepping did not settle at -40 C. The LO
  stand-ins were not the cause: in .op decks of the macro with its bench loads at slow (schematic,
  band 0, VTUNE 0.2 V), the macro without its divider converged with and without the stand-ins, and
  the macro with the divider failed with and without them; on a tank stand-in (each node at 0.55 V
  through 50 Ohm), the divider with its CLK tied to 0 V beside the two stand-ins failed with no
  hurvo_buf of the macro present, while each alone converged. hurvo_buf itself is a feed-forward
  chain and converged alone at slow. Fix, not yet in the cells: in each TSPC stage a 0.3 um PMOS
  from VDD to QB with its gate on TEST_EN (a TEN pin on hurvo_tspc and hurvo_div8), which presets QB
  high while the test path is off and is off (Vgs = 0) while it runs. With it, the same .op decks
  converged by gmin stepping, no transient operating point, at slow for bands 0 and 3 at VTUNE 0.2,
  0.55 and 0.9 V, and at typical and fast (bands 0 and 3, 0.55 V); benches/testpath.sp run with that
  divider (schematic) read code 122 at 2.44 GHz (error +0.00002 counts) at slow and at fast, and at
  slow code 110 at 2.2 GHz (-0.00002) and 137 at 2.75 GHz (-0.5). With the test path on, a held
  clock still leaves the dynamic nodes to leakage: benches that turn it on start from a supply ramp.

## Core (hurvo_gm, hurvo_var, hurvo_bandbit, hurvo_tail, hurvo_turbo)

- **Power-on pulse chattered.** The VDD-up detector shared its NMOS diode with the replica's
  current sink, so the first phase's switching kicked it and re-armed the pulse. Fix: the detector
  has a diode of its own.
- **Hysteresis broke the operating point.** A hysteresis PMOS on the detector made a positive
  feedback loop and .op failed. Fix: removed; the detector needs none once its diode is its own.
- **.op failed with the turbo folded into IREF.** With the turbo's tails and thresholds biased from
  the node that the turbo feeds, .op failed at VTUNE 0.2 V, once landing on a false state (mirror
  gate 0.31 V, 6.8 mA). Cause: a loop through the reference node. Fix: a second reference diode
  (RB) takes a copy of IREF plus the turbo current; the gate filter is fed from RB and every other
  copy from the IREF diode.
- **The first cut ran too high** (band 0 at 2.82 to 3.07 GHz): the device capacitance was below the
  0.9 pF budget. Fix: the gain cell widened to its planned gm (NMOS 200/0.25 um, PMOS 400/0.2 um),
  the fixed trim retuned to 0.13 pF and the band capacitors made 20 % larger.
- **The replica stage was 13.5 % strong** (drain-voltage effects and a footer drop of about 20 %).
  Fix: a matched footer on the replica's feed diode and its sink trimmed to 88 um.
- **A kick at the hand-over from the replica phase to the bypass phase**: the replica's drain
  jumped to VDD and kicked the mirror gate up 4 to 5 mV through its 0.37 pF overlap, and a 10 um
  bypass switch was too weak to absorb it. Fix: a 0.13 pF compensation capacitor driven from the
  first phase, a 30 um bypass switch, and the footer turned off after the pass switch.
- **The turbo thresholds settled slowly**: 1 pF on VREFH and VREFL (about 45 ns) left RB drifting
  after the pulse. Fix: 0.2 pF.
- **The replica ignored the turbo current.** Fix: its feed copy mirrors RB.
- **The first phase was too short when IREF arrives late**: the gate starts from VDD and 45 ns
  left a 4 mV error (about 6 % of the tail in weak inversion). Fix: about 60 ns.
- **Not met, kept open: tail headroom at slow.** At the start-up operating point at ss, -40 C,
  1.08 V, V(TAIL) is about 1.02 V, leaving the tail 0.05 to 0.06 V against the plan's 0.13 V.
  Cause: Vgs_n + Vsg_p of the gain cell at 1 mA a device is above 0.9 V with sg13_lv at ss and cold,
  and the model's Vdsat floor is 0.12 to 0.14 V at any practical tail width. The start-up margin
  still holds (startup_gm at slow, 40 samples, 3.64 to 3.80 in the core's own run).
- **Not met, kept open: Kvco peak.** About 276 MHz/V between VTUNE 0.20 and 0.28 V in band 0, 1.9 x
  the band average against the plan's 1.3 x: slice 1 is steeper there than the large-signal
  estimate of its C-V curve predicted.
- **The corners move the frequency the other way from the plan**: slow up 2 to 4 %, fast down 2 to
  3 %. The tap ladder is ratiometric and the threshold shift moves the varactors' C-V curve by about
  +/-0.18 V, which outweighs the +/-10 % of the MIM.
- **Benches that start from .op see a tail error.** When oscillation starts, the tail node drops
  0.13 V and pulls the mirror gate down about 5 mV through the tail device's gate-drain capacitance,
  +15 % tail current that relaxes over about 2 us. A VDD-ramp start absorbs it inside the pulse;
  the sweep bench, which starts from .op with a kick, reads amplitudes a few % high (band 0,
  VTUNE 0.2 V, typical: 1.58 Vpp in the sweep against 1.54 Vpp from a VDD ramp).

- **The gain cell was sized as a capacitor, and pushed the frequency.** NMOS 200/0.25 um and PMOS
  400/0.2 um carried about 0.9 pF of bias-dependent capacitance on the tank: 100 uA more into the
  tail node moved f0 by -75 MHz/mA (transient, band 0, VTUNE 0.2 V, typical; a scratch deck of the
  core, coil and 80 fF loads), the largest FM term. Fix: the cell sized for start-up alone, NMOS
  120/0.25 um (48 fingers) and PMOS 240/0.2 um (60 fingers), and the capacitance it no longer
  brings put in cap_cmim (hurvo_var CF1, CF2 grown from 6.66 to 13.56 um).
- **A start-up margin read at the wrong frequency.** The cell was first cut to 80/160 um on a
  start-up margin of 2.34 at slow, read with the cell alone shrunk, before its capacitance went
  back as cap_cmim: the tank then ran near 2.7 GHz, where the coil's Rp is (2.7 / 2.2)^2 = 1.5 x
  higher. With the cap_cmim in place the same cell gave 1.69 to 1.72 over the 40 slow samples
  (`make startup-mc`, schematic), under the 2 x row. Cause also: at ss, 1.08 V, -40 C the stack
  leaves the weak-inversion tail 20 to 50 mV, so the tail runs in triode and the cell's width sets
  the current that flows. Fix: 120/240 um, 2.43 at slow (nominal, startup_gm's deck); 140/280 um gave
  2.76 and 160/320 um 3.08, each with more pushing. Tried and not taken: the NMOS at L = 0.5 um
  (same margin, 6 mV more tail headroom), the PMOS at 240/0.3 um for less flicker (-80 MHz/mA at
  band 3, VTUNE 0.55 V: its gate capacitance pushes harder than its flicker falls), the PMOS wells
  on VDD in place of TAIL (-87 against -83 MHz/mA at band 3, VTUNE 0.55 V, 120/240 um).
- **Pushing is largest in the top band.** With the cell resized, the sweep (typical, old tail)
  reads -32 to -41 MHz/mA in band 0 and -48 to -62 MHz/mA in band 3, where the fixed capacitance is
  least and the cell's share of the tank largest; a PMOS half or twice as wide as the NMOS changed it
  by under 10 %. Open: in band 3 the gain cell's own flicker noise at the tail node, through pushing,
  is the largest FM part (about -115 dBc/Hz at VTUNE 0.55 V, typical).
- **The varactor taps passed their noise at the offset.** Each tap was decoupled by 3 pF on about
  5.9 kOhm (corner 9 MHz), so a tap's noise, common to both halves of a slice, reached the slice
  whole at 1 MHz. Fix: each slice takes its tap through RT (rhigh, about 0.9 MOhm) into CD
  (cap_cmim 70 x 70 um, 7.4 pF): corner 24 kHz, 2.9 nV/rtHz at 1 MHz; a transmission gate across
  each RT, closed by PON2, charges the filtered taps at power-up (RT x CD alone is 6.6 us).
- **Small-signal slice weights do not weight the FM noise.** The resonance of the active circuit at
  its DC point, moved by one slice's bias, gives that slice's share of Kvco only where the DC bias
  lies inside the slice's C-V transition: at VTUNE 0.9 V the three shares summed to 0.4 MHz/V against
  a large-signal Kvco of 88 MHz/V (sweep, band 0, typical), since the swing, not the DC point, sweeps
  the varactors. Scaling such shares to the transient Kvco blew the FM term up by 46 dB. Fix: the
  sweep takes the large-signal Kvco and the largest FM density over every split of it between the
  slices, which lies at the whole Kvco through one slice (python/hurvo/budget.py fm_bound): exact
  for the VTUNE source, a bound for taps and slice resistors. A first bound taken device by device
  (each device through the slice it moves most) read the slice resistors 4.8 dB higher than this
  one (typical, band 3). The small-signal sum is still printed (kvco_slices_mhz_v).
- **The slow corner lost the top of each band.** With a resistor ladder the taps follow VDD down at
  slow (tap1 0.45 V) while the NMOS threshold rises, so the slices' transitions fell below the tuning
  range: Kvco 40 to 70 MHz/V at VTUNE 0.9 V, and a 7.8 MHz hole between bands 1 and 2 (sweep, slow,
  cover_margin_mhz -3.9). Fix: the ladder's foot is a diode-connected NMOS of the varactors' length
  (hurvo_var MDL), so tap1 sits at 0.56 V at every corner: cover_margin_mhz +4.0 at slow, 13.2 at
  typical (sweep, schematic).
- **Attempts on the phase noise in the top band** (the estimate's worst point, band 3, VTUNE 0.55 V):
  1. gain cell 80/160 um with 0.63 pF of cap_cmim in place of 200/400 um: pushing -61 against about
     -100 MHz/mA there, the estimate from about -105 to -110.6 dBc/Hz at typical;
  2. tap filter 0.9 MOhm / 7.4 pF (corner 24 kHz) in place of 0.3 MOhm: the taps' FM part from
     -115.6 to about -120 dBc/Hz at fast; the ladder's diode foot (slow coverage);
  3. looked for a cause of the larger pushing in band 3 in the switched-off band bits (their
     junctions swing with the tank): the switch at half its width left the pushing as it was
     (-59 against -57.5 MHz/mA, scratch deck), so band 3 pushes harder only because its total
     capacitance is least; the PMOS at 240/0.3 um for less flicker pushed harder (-80 MHz/mA).
  What is left at that point (typical, schematic, the tail before its quieter filter): Leeson
  -119.8, the gain cell's own flicker at the tail node through pushing -115.0, the tail -118.1, the
  VTUNE source -120.3 (the bench's 2 kOhm, fixed), the slice resistors -122.7 dBc/Hz: -111.3 in all,
  inside the -110 limit and not the -115 stretch.

## Benches

- **Open: the sweep's operating point fails at slow.** At ss, -40 C, 1.08 V the DC operating point
  of the macro with its bench loads does not converge (dynamic and true gmin stepping and source
  stepping all fail, and ngspice goes on from NaN), so the sweep gives no figure at slow. Without
  the two LO stand-in buffers the same operating point converges in 1 s, and an operating point
  alone converged at reltol = 1e-3 through source stepping; the sweep's full deck at reltol = 1e-3
  still failed. Cause: the divider's held clock, not the stand-ins (see "The divider has no DC
  state" under Test buffer and divider). Not fixed yet; the rows that the sweep serves stand in
  signoff/pending for the slow corner. The benches that start from a VDD ramp need no operating
  point and run at slow.
- **No operating point with the reference off.** The sweep measures the tank's loss with the gain
  cell off, and turned it off with IREF = 0: at slow that operating point failed gmin and source
  stepping and went on as a transient one (band 0, VTUNE 0.2 V), since with no reference current
  the reference diode, the mirror gate and the sequencer's sensing nodes rest on leakage. Fix in the
  bench: IREF 1 nA (a 40 nA tail, no gain in the cell, V(TAIL) 0.52 V at slow), which converged by
  ordinary stepping; and the bench now fails a point whose log shows a transient operating point.
- **The counter read 0 at fast.** In the whole bench at fast every CODE bit came out unknown
  (the dac_bridge's mid level) although the VCO, buffer and divider ran (DIV8 at f0 / 8; first
  rise of the counter's clock pin at 26.5 ns). Cause: RST_N was low from t = 0, which the logic in
  d_cosim sees as no event, so the DIV8 domain was never reset: its reset synchroniser resets also
  on a DIV8 edge while RST_N is low, and at typical and slow such an edge came before RST_N rose at
  20 ns, at fast not. Fix in the bench: RST_N idles high and falls at 1 ns, a real assertion edge,
  then rises at 20 ns. The counter's reset is asserted by a level in silicon; the edge is what the
  simulation needs.
- **Repeated time points.** ngspice can write one time twice at a breakpoint, which the waveform
  reader rightly refuses. Fix: the start-up and sweep benches put their waveforms on a uniform
  5 ps grid (linearize) before writing them.
- **Run time.** 100 ns of the whole macro took 190 s with a 2 ps step and 85 s with 5 ps and the
  noise source in 20 ps steps (frequency within 0.1 %); a 10 ps step moved the frequency by 0.3 %
  under the gear method. The sweep and start-up benches use 5 ps, the whole bench 10 ps (its code is
  compared with the frequency of the same run).

- **The loss run's operating point fell back on the extracted core.** startup_gm reads the tank
  loss with the reference all but off. On the extracted core, one of the 40 slow samples (seed 25,
  band 0, VTUNE 0.55 V) found that operating point only by ngspice's transient fallback at IREF 1 nA,
  and three samples did at 10 nA (`make startup-mc`); ngspice named inner nets of the tail's gate
  filter resistor, which the extraction cut into 12 rppd segments in series. Fix: the extraction's
  resistor segments are joined back into one resistor each (layout/merge_fingers.py, as the
  schematic draws them; the inner nets' capacitance moves to the ends). With that and IREF 10 nA,
  all 40 x 34 operating points converge by dynamic gmin stepping (docs/startup-mc.md). The 10 nA
  leaves a 0.4 uA tail whose gm reads the loss about 0.3 % low (ratio about 0.2 % high).
- **The start-up margin benches left out the loads' loss.** startup_gm stood the test buffer, the
  detector and the LO stand-ins in as a lossless 80 fF a tank node, and core_gm had no loads at all,
  so neither counted the loads' loss against the margin. At f0 (core_gm's setting, band 0, VTUNE
  0.55 V; `signoff sim signoff/hurvo_core.toml core_gm --corner CORNER -j 1`, extracted core,
  schematic loads, 2026-12-25, commit ecc9d82) the real loads take 82.1 / 89.5 / 88.8 uS
  differential at slow / typical / fast, 2.8 to 3.2 % of the coil's loss: the test buffer and its
  dummy 35.1 / 38.4 / 37.6 uS with TEST_EN high and 10.5 / 11.0 / 11.6 uS with it low, the LO
  stand-ins as much as the test pair with TEST_EN high, the detector with the tester's 10 pF
  12.0 / 12.7 / 13.6 uS, the wires nothing. Fix: both benches load the tank with those blocks (the
  sign-off's schematic cells in startup_gm; core_gm's configuration lists the core alone, so its
  deck includes the leaf netlists from build/xschem/), with TEST_EN high, the larger loss, and print
  each load's loss at f0 from V conj(I) behind a 0 V source (checked on the coil: 2.87924 mS both
  ways at typical). core_gm at slow / typical / fast: 2.7596 / 3.8314 / 3.6409 before (commit
  171671e), 2.7077 / 3.7649 / 3.5740 after (2.7180 / 3.7776 / 3.5867 with TEST_EN low). startup_gm
  over the 40 slow samples (docs/startup-mc.md): 2.3605 (sample 30) to 2.4203 before, 2.3290
  (sample 30) to 2.3880 after; at that point the negative conductance stays 8.591 mS, the loads add
  82 uS of loss, and their smaller capacitance lifts f0 by 12 MHz, which takes about 33 uS off the
  tank's own loss. Both rows still hold (limit 2). A sample takes about 1.4 to 1.7 x as long (about
  27 s against 19 s with two at once), nearly all of it in the .ac.
- **The divider has no operating point with TEST_EN high at slow.** The test path, hurvo_buf with
  hurvo_div8 behind it and TEST_EN high, alone on a 0.55 V source at slow (scratch decks, schematic,
  2026-12-25): gmin and source stepping failed and so did ngspice's transient operating point
  ('timestep too small'); the divider alone with its clock held at 0 V failed the same way (at the
  first stage's N1). At that corner the buffer's DC output sits high (1.02 V; low at typical and
  fast), and with the preset off each TSPC has nodes that rest on leakage. At typical the divider
  alone with its clock held low converged only by true gmin stepping, after dynamic gmin stepping
  failed. Fix in the start-up benches: the divider is left out and its clock pin stands as 3.8 fF,
  the largest .ac capacitance seen there (2.89 to 3.80 fF over the corners, clock held low or high,
  where the operating point converged); at typical and fast, where buffer and divider converged, the
  buffer's input conductance is the same to 5 digits with the divider as with its output wire alone.
  The same may be what failed the macro's .op with TEST_EN high at slow in the self-bias bench
  (below); that was not run again here.
- **A wall-clock limit on a point.** The command benches killed a point after 600 s; under load, and
  at the crossings, a start-up point took longer and failed for time alone (`make corners`,
  ss_cold_hi). Fix: no wall-clock limit; ngspice bounds its own work by counts, and a point is
  stopped the moment ngspice starts its transient operating point (gmin and source stepping found
  no DC state), so a circuit without an operating point still fails at once.
- **The budget by block was blind on the extracted core.** Magic numbers the devices of a flat
  extraction, so every device of the core fell in one lump. Fix: layout/merge_fingers.py names each
  device after the schematic device that it realises (by model, length and the nets that the
  sign-off's match names), and the budget matches a dot and an underscore alike. The 10 devices it
  cannot place are the layout's dummies, every terminal on a rail.

- **CI's machine oversubscribed.** In the CI run the sign-off started every bench and corner at once
  (the 40 startup_gm samples, three whole runs, three sweeps and the start-up bench), and each command
  bench ran three ngspice workers of its own (benches/macro.py: cores / 3): about 21 ngspice
  processes on 8 cores (load 20), so the whole bench, about 55 minutes on one core, was slowed about
  2.5 x, and the power bench (400 ns of the macro, bound 30 minutes) gave no value. Fix: one ngspice
  worker a command bench (benches/macro.py), since the sign-off itself runs the benches side by side,
  and a 60 minute bound on the power bench from its pace. Still open: the whole bench's 1.1 us (the
  counter's fixed wait and window) keeps CI well over its 30 minute aim.
- **One worker a command bench starves the queued corners.** The CI run of af28325 (one worker a
  command bench) showed that the sign-off runs eight bench jobs at once on this machine and queues
  the rest: the start-up bench's slow and typical corners ran their eleven points one after the
  other at about 8.5 minutes a point under a load of 9, heading past their 90 minute bound, and its
  fast corner waited for a slot. That run was stopped by hand after 66 minutes, with no verdict.
  Fix: a command bench takes a quarter of the cores (2 workers on 8 cores, 1 on 2;
  benches/macro.py), so at most about 13 ngspice run at once. The CI run of 3cdd00a (two workers) was stopped by hand
  after 22 minutes, with no verdict, to run the tree that adds the model and the counter's bench in
  its place (CI run of d85a3c5).
- **CI over its 30-minute aim: the solver's accuracy looked at, kept.** Scratch runs of the whole
  bench's own deck (typical, extracted core, cut to 200 ns, one thread each, 2026-12-24, commit
  ce4cdab's sources) counted the solver's work: at reltol 1e-4 (the configuration's) 213,580
  iterations, 68,077 accepted and 7,716 rejected points (about 2.9 ps a step: the divider's and
  buffer's edges set it, not the 10 ps print step; a 25 ps maximum step and trtol 7 changed
  nothing); at 3e-4, 174,117 iterations; at 1e-3, 139,902 (0.65 x), with f0 over 150 to 200 ns
  0.047 % lower (2510.30 against 2511.49 MHz) and the swing 0.5 % lower. A third less work a macro run
  would still leave CI well over the aim (the CI run of d85a3c5 took 120 minutes), at the cost of
  the tolerance that helped the kit's MOS against 'timestep too small' (the tool notes) and of
  accuracy in every frequency row; not taken. What sets CI's time is the simulated length: the counter's fixed
  wait and 400 ns window (1.1 us a corner) and the start-up bench's eleven 300 ns settings and
  its 1.3 us late run, each a run of the whole macro. (Since then: the section "CI's time: each
  bench cut to what its figures need" below; reltol stays 1e-4.)
- **The start-up bench ran eleven transients of the macro a corner.** Ten settings (band 0 at
  VTUNE 0.20 to 0.50 V and 0.90 V, band 3 at 0.20 and 0.90 V) of 300 ns and the IREF-late run of
  1.3 us, each about 78,000 accepted points: the noise source's breakpoints every 20 ps each cut
  the step to a tenth and the order to one, about five points a breakpoint. Fix
  (benches/startup.py): an .ac search at the settled point over the whole grid (band 0 over 0.20
  to 0.90 V in 0.05 V steps, the ends of bands 1 to 3: 21 settings in about 20 s) ranks the
  settings by the growth rate sigma = -G / (dB/domega); transients run only at its slowest
  setting, the four extremes and the late run, with KLU. Each lever, measured:
  - KLU: 100 ns of the bench's deck at band 0, VTUNE 0.20 V (typical, scratch, both at once):
    50.4 s against 70.8 s on Sparse 1.3 for 22,392 and 22,384 accepted points; the t90s of the
    five settings run both ways agree within 0.02 ns.
  - The late run's quiet microsecond (its deck cut at 1 us, scratch): 1,140 points in 3.4 s with
    a 1 ns largest step and KLU, against 50,013 points in 163 s with 20 ps on Sparse.
  - **The late run's noise did not run.** ngspice's trrandom current source with a delay draws once
    at the delay and then holds (a small deck: 1 us delay, -0.24 uA from 1.00002 us on), so the
    late run started from one held step of the noise current and IREF's edge, and its 300 ns after
    IREF took 28,600 points, not 78,000. A trrandom voltage source with the same delay draws every
    20 ps, with the same draws as the current source where there is no delay. Fix: the late run's
    noise is 1 V of trrandom into 1.17 uS across the tank from IREF's arrival; its 300 ns now
    cost what the other runs' do, which takes back what the quiet microsecond saved. The voltage
    source's breakpoints, summed step by step, fell within about 1e-21 s of a PWL corner (VDD's at
    20 ns in a scratch run, IREF's at 1.001 us in the first run of the new bench) and stopped the
    run with 'timestep too small': the runs from the VDD ramp keep the current source with no
    delay, as before, and the late run's noise starts 10 ps after IREF's first corner.
  - The search against the transients (typical; the ten settings of the run before, and band 0 at
    0.55 to 0.85 V as scratch runs of the new deck): t90 rises with VTUNE, in band 0 92.0, 92.6,
    93.6, 94.6, 95.5, 96.7, 97.9, 98.6, 98.9, 99.1, 99.3, 99.4, 99.5, 99.7 and 99.8 ns at 0.20 to
    0.90 V, band 3 89.9 and 97.5 ns at 0.20 and 0.90 V. sigma ranks band 0 at 0.50 V slowest
    (2.140 /ns), then 0.45 V (2.146) and 0.20 V (2.153); band 0 at 0.90 V is 15th (2.251) and band
    3 last (2.86 and 3.08). The search's pick is the second largest t90, 97.9 ns, 1.9 ns under the
    worst, band 0 at 0.90 V, an extreme. At slow it picks band 0 at 0.20 V (127.4 ns, an extreme;
    worst 136.1 ns at band 0, 0.90 V), at fast band 0 at 0.55 V (84.0 ns; worst 85.3 ns at band
    0, 0.90 V). So the settled point's small-signal rate does not order the t90s: the envelope
    reaches 1 % of its settled value later as VTUNE rises (77.8 ns from VDD at 0.20 V, 81.8 ns at
    0.90 V in band 0, typical) although sigma is larger at 0.90 V than at 0.20 V, at 50 uA and at
    20 uA of IREF alike (scratch .ac); the cause lies in the settle's own state and was not found. The
    extremes set the row at all three corners; the search keeps the weakest small-signal margin
    in the transients (band 0 at 0.50 V at typical, 0.55 V at fast).

  `signoff sim signoff/hurvo.toml startup --corner CORNER -j 2 --out /tmp/runs/startup_WHAT`,
  extracted core (capacitance only), the blocks outside it schematics, 2026-12-25, on the machine
  shared with other benches (load averages as given). Before: the tree of 171671e; after: commit
  ae5cb04. At slow and fast the bench was not run before; the CI run of 46d222a (README) gave
  122 to 136 ns and 142 ns at slow, 79 to 85 ns and 120 ns at fast.

  | | before, typical | after, typical | after, slow | after, fast |
  |---|---|---|---|---|
  | run folder (load) | startup_before_typ (8 to 10) | startup_after_typ (6 to 9) | startup_after_slow (1 to 4) | startup_after_fast (2 to 5) |
  | transients | 11 (4.3 us) | 6 (2.8 us) | 5 (2.5 us) | 6 (2.8 us) |
  | accepted points, all runs | 862,316 | 472,042 | 378,288 | 471,171 |
  | ngspice time, all runs | 3,102 s (file times) | 1,472 s (rusage) | 804 s | 1,283 s |
  | bench wall time | 28.2 min | 12.9 min | 8.4 min | 11.4 min |
  | again: wall time (folder, load) | 35.6 min (startup_before_typ_rerun, 3 to 10) | 11.5 min (startup_after_typ_rerun, 0 to 2) | | |
  | t90_ns: band 0 at 0.20 / 0.90 V | 92.017 / 99.813 | 92.018 / 99.823 | 127.43 / 136.14 | 80.37 / 85.35 |
  | t90_ns: band 3 at 0.20 / 0.90 V | 89.945 / 97.522 | 89.953 / 97.524 | 122.21 / 131.27 | 78.96 / 84.01 |
  | t90_ns at the search's slowest | (band 0, 0.50 V: 97.872) | 97.885 (band 0, 0.50 V) | 127.43 (band 0, 0.20 V) | 83.98 (band 0, 0.55 V) |
  | startup_time: worst t90 | 99.81 ns (band 0, 0.90 V) | 99.82 ns (band 0, 0.90 V) | 136.14 ns (band 0, 0.90 V) | 85.35 ns (band 0, 0.90 V) |
  | startup_iref_late: t90_late_ns | 122.69 | 120.97 | 147.05 | 115.47 |
  | growth_min_per_ns (search) | | 2.140 | 1.242 | 2.002 |

  Every t90 of a setting run both ways moved by under 0.02 ns (KLU). t90_late_ns moved by -1.7 ns
  at typical, and against the CI run of 46d222a by +5 ns at slow and -4.5 ns at fast, since the
  noise now runs after IREF; the largest move is a seventieth of the row's margin (353 ns at slow).
  The wall times follow the machine's load as much as the bench (the scratch runs at load 4 to 6
  took 161 to 201 s each against 190 to 274 s in the typical run at 6 to 9); the counts do not,
  and the second runs at typical (the tree of 171671e again, then commit 90c7470, whose bench
  differs from ae5cb04 in comments only) printed the same figures to the digit.

## Phase-noise estimate (python/hurvo/leeson.py, tank.py; benches/sweep.py)

Figures from `signoff sim signoff/hurvo.toml sweep --corner CORNER -j 2` on the extracted core, one
corner at a time, on commit a157fa4 (run folders /tmp/runs/estimate_sweep_typ, _slow, _fast),
against the same bench on the tree of 171671e at typical (/tmp/runs/sweep_before_typ); the slow and
fast figures before the repairs are the old estimate replayed in python on the new runs' data (at
typical that replay gives -110.064 against the old run's -110.069 dBc/Hz, and at slow and fast it
gives the CI run of 46d222a's -112.48 and -110.10). Each repair's own effect is the estimate re-run
on the same runs' data with that repair alone undone. All are estimates, not simulations.

- **The tail's 2 f0 term was halved twice.** The conversion of the tail noise current that enters
  the pair at 2 f0 into a noise current into the tank was K = (2/pi)^2 / 2, taking a phase half that
  Leeson's 2kT already takes. Fix: K = (2/pi)^2 (python/hurvo/leeson.py tail_2f0_at_tank, used by
  the sweep and the model bench; tests/test_leeson.py: a tail density of (pi/2)^2 x 4kT/Rp gives F =
  2, the old K 1.5). The tail and turbo's share at 2 f0 at the worst point goes from 0.12 to 0.24 of
  4kT/Rp (typical); the estimate moves +0.009 to +0.022 dB over the 20 points at typical (+0.008 to
  +0.024 at slow, +0.015 to +0.034 at fast), +0.009 dB at the worst point.
- **Rp and Q were taken where the gain-off tank resonates, not at f0.** With the gain cell off (IREF
  10 nA) its devices bring less capacitance, so the tank of the loss run resonates 3.4 to 9.4 %
  above the oscillation (typical, band 3, VTUNE 0.55 V: 2742 MHz against f0 2547 MHz); |Z| at that
  peak and f / B3dB there gave Rp/Q = 43.2 Ohm (w L at 2742 MHz) against w0 Lp = 40.4 Ohm at f0.
  Since F is the measured noise at the tank over 4kT/Rp, the Leeson part goes as that noise times
  (Rp/Q)^2 and read 0.59 dB high there. Fix: Rp = 1 / Re Y(f0) from the complex .ac of the gain-off
  tank (real and imaginary parts written, not the magnitude), Q = Rp / (w0 Lp) with Lp = L (1 + (R /
  w L)^2) the coil's parallel inductance at f0, 2.523 nH at 2547 MHz (python/hurvo/tank.py
  tank_at_f0 and coil_parallel_inductance; the coil's values COIL_L_H, COIL_R_OHM, COIL_C_F there,
  which tests/test_tank.py checks against models/coil.spice; an R-L-C network off its own resonance
  gives Rp and Q to 1e-6, an f0 outside the span, a garbled sample or Z with its sign swapped
  fails). The gain-off .ac is now driven by the tank's probe alone (the tail probe's ac 1 is set to
  0 there). At the worst points: typical Rp 404.6 to 359.6 Ohm, Q 9.37 to 8.91, F 6.73 to 6.11,
  Leeson -119.35 to -119.84 dBc/Hz; slow 403.2 to 366.2 Ohm, 9.40 to 9.01, F 5.24 to 4.84, Leeson
  -121.79 to -122.18; fast 421.2 to 365.4 Ohm, 9.43 to 8.89, F 6.71 to 5.95, Leeson -117.54 to
  -118.17. This repair alone moves the estimate -0.066 to -0.084 dB at typical, -0.046 to -0.080 at
  slow and -0.116 to -0.128 at fast: the FM terms set the total.
- **The reference was noiseless.** The benches sank IREF with an ideal current source; a noise
  current on IREF reaches the tail node at 1 MHz with a transfer of 0.93 (typical: the reference's
  part at the tail node, 2.71 pA/rtHz, over its own 2.91). Fix: the sweep and the model bench (their
  pins, benches/macro.py PINS) sink it with hurvo_bench_iref (benches/loads.spice), a self-biased
  cascoded NMOS mirror of the kit (mirror pair 10 um / 4 um, cascodes 20 um / 1 um, 4.2 kOhm rppd)
  fed from the ideal 50 uA. A plain 1:1 mirror (10 um / 4 um) read 2.7 % high at typical and 4.4 %
  at fast from the drain voltages alone (scratch decks of the mirror at each corner's IREF voltage,
  0.57 V slow, 0.76 V typical, 0.97 V fast); the cascoded one gives 50.09, 50.00 and 50.27 uA in the
  sweeps (typical, slow, fast). Fed 10 nA, it gave 13 nA at typical and slow and 75 nA at fast
  (scratch decks: the kit's NMOS leaks at 105 C, the diode's Vgs falls to 6 mV), so the gain-off
  runs open it (rref, 1 Ohm and noiseless, to 1e15 Ohm) and put the ideal 10 nA on the pin as before
  (the sweep prints 10.00 nA at every point). Its own output noise at 1 MHz (a copy alone, its
  output held at the IREF pin's voltage, into a noiseless 1 V/A probe) is 2.91, 2.86 and 2.90
  pA/rtHz; its FM part through pushing at the worst point -137.0 (typical), -153.1 (slow) and -137.5
  dBc/Hz (fast): at slow it reaches the tail node with a transfer of 0.14 only, the tail mirror
  working in triode with 37 mV across it (V(TAIL) 1.043 V at VDD 1.08 V, .op of the sweep's deck at
  band 3, VTUNE 0.55 V, scratch); it moves the estimate +0.007 to +0.010 dB (typical and fast) and
  0.000 (slow). The estimate's sensitivity to it at the worst point: +0.027, +0.001 and +0.024 dB
  per doubling of its noise current (printed by the sweep, stated in the datasheet). The transient
  and gm benches keep their ideal source.
- **Together** (worst point, total): typical -110.069 to -110.111 dBc/Hz (band 3, VTUNE 0.55 V),
  slow -112.484 to -112.528 (band 3, 0.55 V), fast -110.096 to -110.195 (band 3, 0.90 V); every
  point at every corner stays within -110 dBc/Hz, and the FM parts (the tail and the gain cell
  through pushing, about -115 and -114 dBc/Hz) still set the figure.
- **The model's Leeson parameters follow.** The model bench takes Q, RP and F from the sweep's point
  at band 1, VTUNE 0.55 V: `signoff sim signoff/hurvo.toml model --corner typical -j 2` on commit
  a157fa4 (/tmp/runs/estimate_model_typ, extracted core, 5.3 minutes) fits Q 8.25, RP 311.1 Ohm, F
  5.42 (8.55, 339.0 and 5.78 in the defaults before), ITN 52.3 pA/rtHz (52.2, now with the
  reference's part); model_frequency 0.149 % (0.150 % in the CI run of 46d222a), model_band_coverage
  19.3 MHz (19.1), the model's estimate -112.04 dBc/Hz (-112.0). The defaults of model/hurvo.va are
  that fit. Slow and fast were not run on the model bench.

## Core layout

The core is drawn by layout/hurvo_core.tcl (Magic, the kit's generators) and judged by
`signoff run signoff/hurvo_core.toml` (KLayout DRC, Magic extraction and netgen LVS, the core_gm row
on the capacitance-only extraction).

Since the review of the drawn core (W1, W7) it is drawn about one vertical tank axis: the coil's
TopMetal2 pads at the top edge, LOP left and LON right, run down as mirrored TopMetal2 straps (slit
every 31.2 um, the kit's 30 um limit) over every tank part; the gain cell right below the pads, its
eight LOP and LON tracks Metal3 to Metal5 with TopVia1 and TopVia2 arrays up to the strap over their
own half; the tail mirror below it (VDD and TAIL straps of Metal4 + Metal5 over the array, VDD up to
a TopMetal1 sheet that holds the VDD pin, TAIL into a Metal5 sheet that reaches the PMOS sources; CT
beside them on that sheet); the varactor halves back to back with VTUNE bridged on the axis; the
trim capacitors; the three band units, each across the axis. Every MIM lies over the rows, its top
plate up to the strap through a TopVia2 array, its bottom plate down onto its track through Via4 and
Via3 arrays. The low-frequency blocks reach the tank on Metal4 columns right of it (VDD and VSS 6 um
of Metal4 + Metal5). Scratch checks on Magic's rc extraction of commit 535c019 at typical (Magic's
default resistances; the core_gm deck with the core's own supply source, the same deck with IREF
at 0 for the gain-off tank):

| figure | rc extraction | capacitance-only, fingers as drawn | capacitance-only, fingers merged (the benches' netlist) |
|---|---|---|---|
| core_gm | 3.153 | 3.317 | 3.518 |
| f0 (MHz) | 2152 | 2163 | 2229 |
| core supply current (mA) | 2.1484 | 2.1526 | 2.1519 |
| gain-off tank loss G (mS) at its f0 | 3.827 at 2246 MHz | 3.491 at 2282 MHz | 3.377 at 2320 MHz |

`signoff run signoff/hurvo_core.toml` on 535c019: SIGNOFF PASS (DRC clean, LVS 122 devices and 10
ports, core_gm 3.518 / 2.536 / 3.336 at typical / slow / fast on the merged netlist, lu_b and
wide_space 0, the planted fault caught). The core's box is 564 x 912 um (0.515 mm2): the tank column
is about 200 x 560 um; the rest of the tail (0.1 mm2 of gate-filter MOS capacitance among it) beside
it and the bias ladder below it set the box, which is no smaller than the first drawing's 0.49 mm2.

At slow (the same scratch deck, fingers as extracted): core_gm 2.258 on the rc extraction (f0 2132
MHz) against 2.536 on the merged netlist; core current 1.1752 against 1.1805 mA (-0.45 %); drops
0.09, 0.31 and 0.65 mV. The capacitance-only netlist with its fingers as drawn found no operating
point at slow (ngspice's transient op), as before the merge.

DC drops at 2.15 mA (rc, mean over the device terminals): VDD pin to MT's sources 0.16 mV, MT's
drains to the PMOS pair's sources 0.60 mV, the NMOS pair's sources to the VSS pin 1.12 mV: 1.88 mV
(0.079, 0.286 and 0.459 Ohm with the terminals tied). With the kit's high-resistance wiring (Metal
x 1.17, vias x 2.2) the sum is at most about 4.1 mV against 5 mV. Extracted LOP 458.4 fF, LON 454.2 fF
(0.92 % apart; 138.8 fF between them).

- **Merged fingers move f0.** The benches' netlist (fingers merged, layout/merge_fingers.py) reads
  f0 3.1 % above the same extraction with its fingers as drawn (2229 against 2163 MHz at typical,
  core_gm 3.52 against 3.32); merging only the gain cell's fingers accounts for all of it (2171 MHz
  with the rest merged). Settled later: the ng = N instance carries 1/N of the drawn fingers' outer
  fringe capacitance, and the macro's netlist now reads the fingers as drawn (the bands 3 to 4 % low,
  above).
- **Tank loss on the rc extraction 9.6 % above the capacitance-only one** (bar 5 %). Shorting the
  LOP and LON wiring in the rc netlist takes 0.216 mS of the 0.336 mS back, shorting VTUNE and the
  varactor gates 0.018 mS. Where it is now: see the next item.
- **Tank loss with the kit's high-resistance wiring: 10.0 % above the capacitance-only extraction
  (bar 5 %, not met).** Scratch check: the core's rc extraction in Magic's style ngspice(hrhc)
  (Metal2 to Metal5 103 mOhm/sq, Via1 to Via4 20 Ohm a cut), the gain-off tank (IREF 10 nA, band 0,
  VTUNE 0.2 V) with the coil, Re Y at the capacitance-only tank's resonance (fingers as drawn),
  2170.4 MHz, where that tank reads 3.646 mS; the power that each wiring resistor dissipates in the
  same .ac, written as a conductance across the tank:

  | | 54e2595 | now |
  |---|---|---|
  | Re Y on rc (mS) | 4.067 (+11.6 %) | 4.010 (+10.0 %) |
  | all wiring resistors (uS) | 443 | 388 |
  | LOP and LON (uS) | 281 | 281 |
  | band units' inner nodes, six (uS) | 65 | 50 |
  | varactor gates, six (uS) | 60 | 20 |
  | VTUNE (uS) | 31 | 31 |

  Each varactor slice's four units now reach their gate track through 0.8 um pads at both ends
  (2 x 2 Via1 cuts and two columns of Via2 cuts each), their poly contacted at both ends (two
  contacts an end at 1 um, 20 Ohm each): 2.7 Ohm from the MIM's bottom plate to the gates, from 8.5
  to 9.1 (hrhc). The band switch's fingers have twice the Via1 cuts: 1.72 to 1.78 Ohm a side from
  2.25 to 2.34 (MIM bottom plate to the switch's terminals). LOP 459.1 fF, LON 455.1 fF (0.87 %
  apart; 458.4 and 454.2 before). What is left, in order: the gain cell's gates, 3.9 Ohm a side
  (one two-cut pad a unit), about 80 uS; the 22 um TopMetal2 spine that takes LOP and LON from the
  pads past the tail mirror to the varactors (0.095 Ohm a side), 70 uS; the band units, 50 uS; the
  trim capacitors' Metal5 bottom-plate strips (1.2 Ohm), 35 uS; VTUNE, 31 uS. Tried and not kept,
  for the capacitance they add: gain-cell gate pads of 0.8 um at both ends of each unit (1.39 Ohm a
  side; with the two items after it and twice the gain cell's drain Via1 cuts, Re Y 3.929 mS,
  +7.8 %) added 42 fF to each tank node (LOP 505 fF) and one 0.8 um pad a unit (2.3 Ohm) 11 fF;
  TopMetal1 along the trim strips (0.5 Ohm less) 3.3 fF between LOP and LON. The spine cannot widen
  over the mirror's TopMetal1 VDD sheet (about 12 fF of LOP to VDD per 1000 um2). Next:
  the mirror out of the tank's column, so that the varactors sit right below the gain cell on wide
  straps, and a gate strap along each gain-cell unit between its source stubs. core_gm on this rc
  extraction (the core_gm deck, scratch): 2.948 at typical (f0 2098 MHz), 2.107 at slow (2079 MHz),
  as on 54e2595, whose gain cell is the same; core current 2.149 and 1.172 mA.
- **The bands sat 69 to 125 MHz low on the redrawn core, and band coverage failed.** The sweep on the
  redraw (signoff sim, before any trim): band_coverage -20.5 MHz at typical (bands 2172 to 2477 MHz
  against 2241 to 2602 before) and -27.5 MHz at fast (2189 to 2469 MHz): the top band no longer
  reached 2497 MHz. Cause: the straps' capacitance. LOP holds 459 fF against 289 fF on the first
  drawing, 139 fF of it to LON (84 fF before): about 0.13 to 0.155 pF more across the tank (from the
  band ends, C = 1 / (w^2 L) with the coil's 2.5 nH). Fix: the centre's trim, CF1 and CF2 from
  13.56 to 11.72 um (0.278 to 0.208 pF each at 1.5 fF/um2 and 40 aF/um, 0.14 pF less across the
  tank), schematic and drawing alike. After it (signoff sim): band_coverage 22.4 MHz at fast and
  11.7 MHz at slow; in the CI run of 99ed821 20.2 / 11.7 / 22.4 MHz, with the phase noise's worst
  point at -110.98 / -112.85 / -111.12 dBc/Hz (before the redraw -110.09 / -112.51 / -110.17).
- **The bands sat 3 to 4 % low on the extraction read as drawn, and band coverage failed.** The
  macro's netlist wrote each device's N fingers as one instance with ng = N (layout/merge_fingers.py).
  The kit's sg13_lv model divides the outer fringe capacitance by ng (cfrw = 2e-16 / ng F for NMOS,
  1e-16 / ng for PMOS, sg13g2_moslv_parm.lib) and PSP multiplies each finger's charges by NF, so that
  instance carries 1/N of the fringe that the N drawn fingers have: a gain-cell PMOS half at typical
  and 2.4 GHz reads 123.0 fF of drain capacitance finger by finger against 99.3 fF as one ng = 60
  instance. Every bench, and the model fitted to them, sat on that reading; the tank had been centred
  on it (the trim above). A four-finger PMOS written as one instance of its finger with m = 4 (ng = 1)
  gives the same DC current and admittance at 2.0 to 2.4 GHz as the four fingers one by one to six
  digits, where ng = 4 reads 14 % less susceptance (scratch deck, typical), and m = N solves as fast as
  ng = N. Fix, in two steps. First the netlist: merge_fingers.py writes each device as its finger
  repeated, m = N with ng = 1 and one finger's junction areas and perimeters (the kit's mismatch law
  scales with m w l, as before). On that reading, band 3 reached 2471.3 / 2480.3 / 2456.0 MHz at
  typical / slow / fast against 2497 (cover margin -25.7 MHz at typical, `signoff sim` sweep; -16.7
  and -41.0 MHz from 28 ns transients at the band ends, scratch) and -6.8 to -51.6 MHz at the ten
  crossings of supply and temperature (worst MOS ss, 1.32 V, 105 C, wcs: band 3 up to 2445.4 MHz,
  bands 2 and 3 overlapping by 21 MHz). The bands overlap by 17 to 38 MHz everywhere, smallest at ss
  (slow MOS: the varactors' span is least), so the plan's margin is about half the smallest overlap
  once band 3's top clears 2497 MHz by as much. Then the centre: the trim capacitors CF1 and CF2 from
  11.72 to 10.2 um (0.208 to 0.158 pF each at 1.5 fF/um2 and 40 aF/um, 0.1 pF less across the tank),
  schematic and drawing alike: band 3's top moved up 3.0 % (2471 to 2546 MHz at typical). 10.4 um
  (scratch, the netlist's CF edited) left the top of band 3 at 2511 MHz at MOS ff, 1.32 V, -40 C and
  its margin there at 14.3 MHz; 10.2 um clears every corner and crossing by at least the smallest
  overlap's half. After it, on the redrawn core's extraction (coverage bench and scratch transients
  at the band ends; `signoff sim` sweep at typical): cover margin 20.5 / 12.3 / 22.4 MHz at typical /
  slow / fast, and 11.2 MHz at the worst crossing (MOS ss, 1.08 V, 105 C), 11.5 MHz at MOS ss,
  1.32 V, 105 C (a row of signoff/hurvo_crossing.toml since). The price is in the phase noise: the
  sweep's worst point at typical went from -112.09 (the bands low) to -111.33 dBc/Hz (band 3, VTUNE
  0.55 V), and at MOS ff, 1.32 V, -40 C, bcs to -110.35 dBc/Hz (band 3, VTUNE 0.9 V; pushing -79
  MHz/mA, FM part -110.8), 0.35 dB inside the limit (`signoff sim benches/crossings.toml sweep`).
  startup_gm over the 40 slow samples: 2.329 worst (`make startup-mc`), against 2.345 on the ng = N
  reading.
- **With the fingers written m = N the sweep's transient stalled at slow.** Points band 0 and band 1
  at VTUNE 0.55 V ran for over 30 minutes (`signoff sim` sweep at slow) where the other points took
  two to three. The transient's operating point on KLU warned of a singular matrix at the tail node,
  failed dynamic gmin stepping and needed true gmin stepping (3868 iterations against 361 on the
  ng = N netlist), and the transient then made no progress: 0.2 ns had not finished in 5 minutes.
  On Sparse the same deck ran (10 ns in 49 s). Cause: the layout's dummies, devices with all four
  terminals on one net (eight PMOS fingers on the tail node beside the gain cell, fourteen devices in
  all), written m = N; with them left out of the netlist the same deck on KLU ran 10 ns in 7 s (11 s
  on the ng = N netlist). Fix: layout/merge_fingers.py leaves such dummies out (no current, no
  charge: the netlist is the same circuit). Found with it: devices with drain and source on one net
  (the varactors, the tail's MOS switches on PG) carry Magic's shared diffusion in ad with as = 0,
  which the kit's model reads as no junctions given, computing its own from w and ng; the script now
  splits the drawn total evenly between ad and as.
- **RB's 50 uA drop reached PG.** The first column-routed floorplan took RB from MRB to MNB and RF
  on one 0.4 um line across the core: RF's end sat 12 mV below MRB, so PG was 12 mV low and the core
  drew 2.49 mA on the rc extraction against 2.15 mA. Fix: RF takes RB on a wire of its own from MRB
  (RBK in the script), the IREF pin sits on the mirror's IREF jog, and VDD and VSS reach the
  low-frequency blocks on 6 um columns: 2.148 against 2.152 mA.
- **Varactor gates behind 16 Ohm.** Each slice's four fingers took their RF current through one
  Via1 at the end of one gate bar: 15 to 17 Ohm from the MIM's bottom plate to the gates. Fix: each
  slice in four single-finger units (four gate vias, two cuts each) and its gate tracks on Metal3 +
  Metal4: 4.6 to 5.1 Ohm.
- **VTUNE between the halves.** The slices' differential current returns through VTUNE from one half
  to the other; joined only through 0.4 um jogs below the pair it cost 0.08 mS of tank loss. Fix:
  both VTUNE tracks of each half run on across the spine and meet at the axis (3.5 to 5.5 Ohm between
  a slice's halves).
- **LOP 4.4 % above LON.** Both rows of the gain cell had LON next to their wide source track. Fix:
  the NMOS row starts with MN2, so LOP and LON swap places from row to row, the ring tracks are as
  thick as the source tracks, and the rows stand 3 um apart: 0.92 %.
- **Shorts of the first redraw.** Low-frequency risers crossed the columns (PON2 to VDD); the bias
  ladder's 70 um MIMs, and then the turbo, reached over the VDD and VSS columns (VTUNE, VDD and VSS
  one net); a port's 2 um stub overlapped the next trunk of a 0.4 um spine. Fix: the low-frequency
  blocks stand clear of the columns (the turbo over the ladder, the ladder's MIMs in two rows), and a
  stub is no wider than its trunk.
- **TopMetal wider than 30 um (Slt.c).** The straps and the mirror's TopMetal1 sheet. Fix: the straps
  are cut by 5.2 um slits (the wide-TopMetal2 space) at fixed places about the axis, and the TopVia2
  arrays stop at the slits; the sheet is in bars two units wide.

- **Fingers eight times too wide.** The kit's MOS generator takes w per finger; the first script gave
  it the device's total width, so the poly of the small devices ran into the guard rings, where Magic
  composed varactor layers that came out as ThickGateOx and nBuLay in the GDS. Fix: w = w/ng.
- **Stale cells.** `load` took cells left on disk by the previous run, so a changed table drew the old
  devices. Fix: the script deletes build/layout/*.mag and *.ext before drawing.
- **MIM plates floating.** A MIM's Metal4 stub ended in a Via4 instead of a Via3 on its Metal3 track.
- **LOP shorted to LON.** The pads' Metal5 risers crossed the other Metal5 buses. Fix: LOP and LON are
  the top two buses and each TopMetal2 pad stands on its own bus.
- **Metal1 notch (M1.b, 23 places)** between a guard ring's side and the landing of its via. Fix: the
  via sits on the ring's corner.
- **Tank wiring far above its estimate.** The first floorplan put about 480 fF of wiring on each tank
  node against the 25 fF estimate (core_gm's f0 2127 to 2197 MHz over the corners and 1.58 at slow,
  where the schematic of that moment gave 2314 to 2395 MHz and 1.80). Causes: the leaves stood on one
  baseline, so the short tank cells reached the buses above the tall tail through 180 um Metal4
  risers at a 1 um pitch; drain and source Metal2 ran side by side over
  the gain cell's fingers; the 70 um decoupling MIMs sat inside the tank's span. Fix: the leaves' tops
  line up under the buses, drains leave upwards and sources downwards from vias at the ends of their
  contacts, the bias ladder and its MIMs moved out of the tank: about 250 fF a node with the
  80/160 um gain cell, of which 108 fF is the gain cell's own finger metal (drain strips beside
  source strips and gates), 32 fF a varactor half, 15 fF the trim cell, 8 fF a band bit and about
  70 fF the top cell's buses and pads; about 290 fF with the 120/240 um gain cell (84 fF between LOP
  and LON). Left open: with it, core_gm's f0 is 2245, 2219 and 2277 MHz (typical, slow, fast)
  against 2348, 2324 and 2381 MHz on the same schematic, 4 to 4.5 % lower, which the band plan's
  25 fF a node did not foresee.
- **The extracted core had no operating point at slow.** gmin and source stepping failed and
  ngspice's transient op stopped long before the tail filter (RF into MCF1 to MCF5, 50 000 um2
  of MOS gate) settled: V(PG) 0.85 V, the tail off, core_gm -0.18. The same netlist with the filter's
  500 capacitor fingers merged into five devices converged. Fix: the extraction's MOS fingers are
  merged back into one device each (layout/merge_fingers.py: same terminals, model and length; total
  width and finger count added; 2926 fingers to 83 devices), a step of `make pex` that every bench's
  netlist goes through (each device is now one instance of its finger repeated, m = N, which solves
  as fast and keeps the drawn fingers' capacitance: the bands 3 to 4 % low, above). No solver option is used: a first fix with rshunt (100 GOhm) in the core's
  options converged but hid the cause, and was dropped. With the fingers merged, V(PG) at slow is
  0.5709 V against 0.5711 V on the schematic; `make startup-mc` on it gives 2.336 to 2.424 over the
  40 mismatch samples at slow (extracted core).
- **Vias lost to the grid.** Rows started at y values off the 5 nm grid (a finger width of
  530/256 um), and snapping each edge of a 0.2 um via apart made some 0.195 um: Magic wrote no cut
  there (4 problems in its GDS output) and three MIM bottom plates floated. Fix: rows start on the
  grid and vias snap their centre, then take their exact size.
- **Planted fault: a missing via in the mirror's reference.** tests/faults/mirror_ref_missing_via.patch,
  applied to a copy by the [[fault]] of signoff/hurvo_core.toml and redrawn there with
  `make build/layout/hurvo_core.gds`, leaves out the Via1 cuts (both pads kept) under the gate of the
  first of MR's two drawn units, so 5 of the reference diode's 10 fingers have their gate floating on
  its Metal1 bar. DRC still passes; LVS catches it. `signoff run signoff/hurvo_core.toml` on the
  redrawn core (commit 535c019; faults: 1 of 1 caught by lvs:hurvo_core) reports 34 PMOS devices in
  the layout against 33 in the schematic (parallel ones counted as one), 56 nets against 55, and an
  unmatched net of the layout at (1.19, 763.94) um with one PMOS gate.

## The core on its rc extraction (signoff/hurvo_core.toml)

The core's configuration simulates Magic's resistance-and-capacitance extraction of the drawn core
(layout/extract_rc.tcl, layout/rc_netlist.py: `make rc`), in the kit's style ngspice(hrhc): Metal2 to
Metal5 103 mOhm/sq and 20 Ohm a Via1 to Via4 cut, where Magic's default style (the sign-off's own
extraction) has 88 mOhm/sq and 9 Ohm. The netlist's resistors carry no temperature coefficient, so
the worst resistance stands at every corner. hrhc rather than hrlc: the rows judge a drop R I at DC
and a loss R (omega C)^2 at f0 from a capacitance behind the wiring, and high capacitance is the worse
case for the second; the tank-loss row compares both extractions at one frequency, so the style's
capacitance does not move its figure. Every wiring resistor and capacitor that Magic writes is kept
(extresist with simplify off, threshold 0; ext2spice cthresh 0), finger by finger (2,926 MOS), with
the capacitors of the nets that Magic keeps scaled so that each net's capacitance is counted once
(below); the sign-off's pex check accepts it as the configuration's `extracted` netlist (it matches the
schematic and holds more than half of Magic's capacitance). The macro's configuration keeps the
capacitance-only netlist, each device's fingers on one line as the finger repeated (m = N).

Rows, at typical, slow and fast (benches/core_rc.py: core_rc, one .op and one .ac at core_gm's
setting; tank_rc, two .ac of the passive tanks): core_gm >= 2 on rc (the present row, its loads and
its deck's circuit, TEST_EN high only: the state the row takes); drop_sum <= 5 mV (VDD pin to the
tail mirror MT's lowest source, plus MT's highest drain to the PMOS pair's lowest source, plus the
NMOS pair's highest source to the VSS pin, from the operating point's voltages of the device
terminals, which python/hurvo/rcnet.py finds by what the devices connect); core_current within
+/-3 % of the capacitance-only core's, in the same deck; tank_loss within +/-5 % (Re Y of the core
with IREF 10 nA and the coil, band 0 with its three band units on, VTUNE 0.2 and 0.9 V, both at the
capacitance-only tank's resonance). The tank_rc bench also prints each tank and supply path's
resistance, from the pin to each group of device terminals joined and to the group's farthest one.

- **The first drawing fails every rc row (the expected answer; the RF redraw is to meet them).**
  `signoff run signoff/hurvo_core.toml` on the drawing of e12c2ac, typical / slow / fast:
  drop_sum 326.7 / 134.7 / 545.8 mV (VDD 98.4 / 46.7 / 157.3, TAIL 157.8 / 60.8 / 268.9, VSS
  70.5 / 27.3 / 119.7); the core's current 1.054 / 0.506 / 1.675 mA on rc against 2.152 / 1.181 /
  2.390 mA on c (-51.0 / -57.2 / -29.9 %); the passive tank's loss +361.7 / +346.3 / +373.6 % at
  VTUNE 0.2 V and +371.4 / +351.3 / +386.9 % at 0.9 V (14.89 against 3.22 mS at typical, 0.2 V);
  core_gm has no value: the rc core's Im Y has no rising zero up to 3.4 GHz (at 3.4 GHz Im Y -4.68
  mS, Re Y +17.8 mS at typical), while the c core reads 3.764 / 2.708 / 3.574 at f0 2309 / 2281 /
  2344 MHz. The rc passive tank has no resonance in 1.8 to 3.4 GHz either. Cause, in the paths'
  resistances (hrhc, from the pad; each group joined / its farthest terminal): LOP to the gain
  cell's drains 56.1 / 131.4 Ohm, to the varactor slices' MIMs 134.2, 124.1 and 114.3 Ohm, to the
  band units' MIMs 118.7, 122.4 and 118.1 Ohm, to the trim MIMs 82.3 / 117.4 Ohm, to all of them at
  once 21.1 Ohm (LON alike); VDD to MT's sources 95.2 / 167.3 Ohm, MT's drains to the pair's sources
  178.1 / 222.6 Ohm, the NMOS pair's sources to VSS 81.9 / 135.5 Ohm. Each capacitive branch of the
  tank sits behind 110 to 135 Ohm, more than the reactance of a slice's MIM (30 um, about 1.35 pF:
  about 51 Ohm at 2.3 GHz), so the branches load the tank as resistors more than they resonate the
  coil. The same paths in the sign-off's own rc extraction (Magic's default style) are 0.56 to 0.75
  times these (LOP to a slice 79.1 Ohm, to a band unit 69.0 Ohm, VDD to MT 71.1 Ohm):
  the kit's high-resistance style's 20 Ohm vias weigh most. Fix: the RF redraw of the core (wide
  straps, the tank compact about its axis, via arrays at every level); the rows stand as
  pending rows until it lands.
- **The rc deck took 3 minutes a corner.** The first deck held all four circuits (core_gm on rc and
  on c, the passive tanks on rc and on c) with an .op and a 121-point .ac: 64 s for the .op and
  85 s for the .ac, whose own operating point ngspice solves again (typical). Causes: two rc cores
  in one matrix, each operating point solved twice, and the plain Newton iteration from the
  starting values, which never converges on the rc netlist before gmin stepping takes over, took
  half of each .op (one rc core: 36 s with it, 18 s with `.option noopiter`; the operating point the
  same in every printed digit). Fix: two benches, so that a fault reruns only its row's bench; no
  plain Newton iteration (gmin and source stepping unchanged, and a failed point still fails: the
  bench reads the log for a transient operating point or a failed stepping); 41 points from 1.8 to
  3.4 GHz (40 MHz steps: about 0.1 MHz of error in a resonance read between two samples, the same
  on rc and c). `signoff run signoff/hurvo_core.toml -j 1` (one bench job, as on CI) then took 300 s
  of wall time in all (DRC, LVS, extraction, the seven rows at their corners, the LVS fault; 292 s
  of CPU), of which core_rc's ngspice 35.8 / 51.1 / 38.8 s and tank_rc's (both VTUNE ends) 25.5 /
  44.8 / 25.7 s at typical / slow / fast; `make rc` takes 26 s. A trial fault on the rc rows
  (a patch of the layout script applied to a copy, `make build/extracted/hurvo_core.rc.spice
  build/extracted/hurvo_core_c.spice` there, tank_loss at three corners) built in about 60 s and
  ran its row in 106 s; the sign-off refused it as a fault, rightly: "spec:tank_loss fails without
  the fault too, so it can catch nothing". Its slip, LOP's TopMetal2 strap 2 um wide in place of
  10 um, moved the loss at fast from +386.89 to +386.93 %: about 0.1 Ohm of TopMetal2, where every
  branch sits behind some 120 Ohm of lower metals and vias. The rc fault waits for the redraw.
- **The core's current read with its sign swapped.** The deck first took -i(vmr) for the current
  into the core's VDD pin; ngspice's current through a 0 V source runs from its first node to its
  second, here from the supply into the core. The bench's own check (both currents positive) failed
  the run. Fix: i(vmr).
- **Magic's rc netlist is not one ngspice reads as it stands.** ext2spice appends "$ **FLOATING" to
  10,505 capacitor lines, names a net's pieces NET.tN and NET.nN, and a net with no resistor network
  NAME# (66 of them, all pieces of metal touching nothing but capacitors). Fix: layout/rc_netlist.py
  drops the notes, writes the pieces NET__tN and NET__nN and the others NAME_h, and ties each net
  with no DC path to ground through 1e15 Ohm (as the sign-off does in its own extraction), so that
  the operating point is defined; it adds pre_layout=0 to each MOS and postsim=1 to each rppd and
  rhigh, as the sign-off writes its own extraction.

- **Magic's rc netlist counted a port net's capacitance about twice.** On the redrawn core
  (branch of 54e2595), the hrhc rc netlist held 29.0 pF of capacitance against 17.0 pF in a
  capacitance-only extraction of the same GDS in the same style (15.9 pF in the default style), and
  LOP 502 fF to VSS against 169 fF. Cause: extresist gives the nodes of a net's resistor network
  shares (capacitors to the substrate, "$ **FLOATING") that add up to the net's capacitance to every
  other net (LOP: 328 fF of shares), and for the nets whose own node it keeps (the ports) ext2spice
  also writes their capacitors to each other (LOP to LON 153 fF, to VDD 44 fF, to the pins): those
  were counted twice; the nets it does not keep have their capacitors to other nets only as shares.
  The sign-off's own rc extraction (default style) of the same GDS holds 15.9 pF: it spreads the
  capacitance-only extraction's capacitors over the pieces instead. With the double count the tank
  read f0 2135 MHz on rc against 2272 MHz on c, and its loss +37 % at VTUNE 0.2 V. Fix:
  layout/rc_netlist.py scales each net's shares down by the capacitance still written between its
  node and another net's (tests/test_rcnet.py: a known answer), so that every port net holds the
  capacitance-only extraction's total (LOP 502.5 fF, LON 499.0 fF, VTUNE 252.3 fF in hrhc, to the
  tenth of a fF), spread along its wiring as Magic spreads it; a capacitor between two kept nets
  (LOP to LON) stays between them; a coupling between two nets that Magic does not keep stays a
  share to ground on each (the tail's and the supplies' couplings, AC grounds at f0). The first
  drawing's rc figures above were read before this fix (their capacitance high); its resistances
  were far out in any case.
- **The merged netlist does not read as the fingers as drawn.** layout/merge_fingers.py writes each
  device's fingers as one device (w summed, ng the fingers, the junctions' areas and perimeters
  summed). On the redrawn core the capacitance-only extraction read f0 2229 MHz merged against 2163
  MHz with its fingers as drawn (core_gm's setting, typical), and the passive tank's loss 3.377 mS
  against 3.491 mS; merging only the gain cell's fingers accounts for all of it. The kit's model
  reads a device of ng fingers and the same fingers one by one differently (the sign-off's own
  notes say that RF devices simulate finger by finger with up to 20 % more gate capacitance); which
  reading holds for the gain cell is not found. So the tank_rc bench does not compare the rc netlist
  (fingers as drawn) with the merged one. A first like-for-like reference, the capacitance-only
  extraction with its fingers as drawn, had no operating point within 10 minutes at slow (it had
  none at core_gm's bias either: ngspice fell back to a transient operating point). The rc
  netlist with its wiring resistors shorted (the pieces that the wiring joins made one node) had
  none within 7 minutes at slow either: finger-level devices in parallel on one node each solve
  slowly there, where the rc netlist's own nodes keep them apart. At 1/1000 the
  resistors (down to micro-ohms) slowed gmin stepping as much. Fix: the reference is the rc netlist
  with every wiring resistor divided by 10 (layout/rc_scaled.py), the same devices, nodes and
  capacitance, which solves as fast as the rc netlist (63 against 68 s at slow); since the loss that
  the wiring adds is linear in its resistance while it is small against each branch's reactance,
  dG = (G_rc - G_rs) 10 / 9 and G0 = G_rs - dG / 10 (python/hurvo/rcnet.py wiring_loss, with tests),
  and the row reads 100 dG / G0. The macro's benches then simulated the merged netlist; they now
  simulate the fingers as drawn, written m = N (the bands 3 to 4 % low, above).

## Band switch's off state (hurvo_bandbit; benches/ratings.py)

The kit rates its thin-oxide devices at VGS <= 1.65 V at 125 C, with BVDSS of 2.0 V at least
("SG13G2 Process Specification", Rev. 1.2, sections 2.1 NMOS and 2.2 PMOS); the project holds
|Vgs|, |Vgd| and |Vds| of every core device to 1.65 V (row core_device_voltage, at fast).

- **The off switch's drain reached the rating.** With B = 1 the unit's inner nodes na/nb were biased
  at VDD through RA/RB and carried the swing through the 0.315 pF MIMs, with MS's gate at 0 V. The
  ratings bench (the extracted core, band 3 with every unit off, VTUNE 0.2 V: the largest swing of
  the sweep at fast, 1.635 Vpp) read |Vgd| 1.647 V at fast on bit 1's MS (na 1.648 V peak: the
  node carries 0.80 of the single-ended swing, not the 0.9 estimated), met by 3 mV only; at the
  1.32 V crossings it failed: 1.690 V at ss, -40 C (1.90 Vpp) and 1.656 V at ff, 105 C with the
  passives at wcs (`signoff sim` of the bench in a scratch copy of benches/crossings.toml).
  Cause: the off nodes sat at the supply, so their peak was VDD plus the swing. Fix: RA and RB go
  to a node bo that a divider of two rhigh (RU from B, RD to VSS, 0.5 x 36 um each) holds at B/2:
  with B = 1 the off nodes sit at VDD/2 and swing 0.36 to 0.98 V at fast (MS stays off, Vgs <=
  -0.34 V; junctions reverse biased by 0.36 V at least); with B = 0, bo = 0 and the on state is
  unchanged. After it the bench reads 1.340 V at fast, and the worst device is no longer the
  switch but the units' inverters (MIP's Vds: the rails plus 20 mV of swing coupled onto sg);
  at the four crossings of benches/crossings.toml 1.370 V (ss, -40 C, 1.32 V: a varactor's gate
  1.573 V against VTUNE 0.2 V), 1.341 V (ff, 105 C, 1.32 V, wcs), 1.142 V (ss, -40 C, 1.08 V, bcs)
  and 1.103 V (ff, 105 C, 1.08 V); 1.229 V at typical and 1.146 V at slow (run once, outside the row).
- **Budget before the change**, one unit's .op and .ac at 2.45 GHz (tank common mode 0.55 V; the
  schematic unit beside a copy with the old bias, scratch deck):

  | corner | off, old (VDD) | off, new (VDD/2) | on | band step old / new | divider, B = 1 |
  |---|---|---|---|---|---|
  | typical | 17.2 fF | 18.9 fF | 158.8 fF | 141.6 / 139.9 fF | 5.1 uA |
  | slow | 17.8 fF | 19.4 fF | 174.4 fF | 156.6 / 155.0 fF | 3.2 uA |
  | fast | 16.6 fF | 18.4 fF | 143.0 fF | 126.4 / 124.7 fF | 9.0 uA |

  The lower reverse bias adds about 1.7 fF a unit off (per inner node about 37 to 42 fF at fast),
  1.2 % of the band step: band 3 (three units off) gains about 5 fF, band 1 (one unit off) 1.7 fF,
  so the higher bands move down more and every overlap widens a little (the smallest, bands 0 and 1
  at typical, is about 33 MHz). Measured by the sweep at fast: bands 1, 2 and 3 moved down by 1.7
  to 1.9, 3.4 to 3.8 and 5.7 to 6.5 MHz, band 0 not at all; the overlaps grew from 37.5, 40.7 and
  44.2 MHz to 39.2, 42.2 and 46.1 MHz. The divider draws only with B = 1 (none at band 0, where the
  power row is read): 5 uA a unit at typical, 15 uA at band 3.
- **The sweep after the change** (`signoff sim signoff/hurvo.toml sweep --corner C`, extracted
  core), against the CI run of fc2c0c0 (README):

  | figure | typical | slow | fast |
  |---|---|---|---|
  | band_coverage margin | 18.4 MHz (17.7), 2240 to 2596 MHz | 11.2 MHz (10.3), 2226 to 2598 MHz | 21.1 MHz (20.4), 2258 to 2587 MHz |
  | amplitude | 1.557 to 1.750 Vpp (1.556 to 1.753) | 1.575 to 1.793 Vpp (1.572 to 1.796) | 1.457 to 1.633 Vpp (1.458 to 1.635) |
  | flatness | 0.72 dB (0.73) | 0.72 dB | 0.73 dB (0.74, the sweep at fast before the change) |
  | phase noise, estimate | -113.96 to -110.16 dBc/Hz (-114.0 to -110.09) | -117.34 to -112.55 (-117.5 to -112.51) | -113.75 to -110.23 (-113.8 to -110.17) |

  Every row is still met; the bands' tops moved down 6 to 7 MHz and the worst phase noise is 0.04
  to 0.07 dB lower.

## Tail and sequencer (hurvo_tail, hurvo_seq)

Figures are from the schematic; each names its run. Noise: `.noise` at the DC operating point of
hurvo_core with the coil (gain cell on, band 0, IREF 50 uA, PON1 = PON2 = 0), a 0 A current
source into the tail node, input-referred current at 1 MHz, by device (scratch deck, not a bench).

- **The sequencer sat inside the tail cell.** About forty devices of power-on logic made the
  mirror unreadable. Fix: hurvo_seq is its own leaf cell, instantiated in hurvo.spice outside the
  drawn core (`hurvo_seq IREF PON1 PON2 VDD VSS`); the core takes PON1 and PON2 as pins. Its VDD
  and IREF detectors mirror IREF with their own devices (MC1, MC4, MND2), so the tail's reference
  chain no longer carries a detector's load. Its logic is feed-forward (no latch): with the
  reference flowing, PON1 = PON2 = 0 is its only DC state.
- **The operating point with the sequencer, at slow and fast.** An `.op` of hurvo_core + hurvo_seq (coil, VTUNE
  0.2 V, band 0) converges by dynamic gmin stepping at ss, -40 C, 1.08 V and at ff, 105 C, 1.32 V
  with no "Transient op started"; started from a wrong guess (PON1, PON2, okb high, C1, C2 empty,
  PG at 0.3 V) it lands on the same state; five mismatch samples at slow (seeds 2 to 6) converge
  the same way. Scratch deck, not a bench; the 40-sample startup_gm run at slow was not repeated.
- **The tail node's noise at 1 MHz was 91 pA/rtHz, the largest phase-noise term through pushing.** Budget: the tail's FM term
  10 log10[(Kpush i_n)^2 / (2 df^2)] <= -120 dBc/Hz at 1 MHz needs Kpush i_n <= 1.4 Hz/rtHz, so
  <= 35 pA/rtHz at 35 to 40 MHz/mA. Cause: the gate filter's corner (60 kOhm, about 55 pF: 80 kHz)
  passed 8 % of the reference chain's noise at 1 MHz and its resistor's own noise current (63 pA at
  the tail). Fix: RF 120 kOhm (rppd 0.5 x 230 um) and a dedicated 160 pF capacitor on PG (five
  1000 um / 10 um PMOS, source, drain and well on PG, gate on VDD): corner 6.6 to 7.8 kHz (.ac,
  slow to fast). Tail block now (gain cell 120/240 um; typical, VTUNE 0.2 / 0.55 V): 30.0 / 29.0
  pA, of which MT 28.1 / 27.2 pA, RF 9.3 / 8.8 pA, the reference chain about 5 pA (MC4 and MND2
  most); slow 27.7 / 26.7 pA; fast 32.8 / 31.6 pA (first cut at typical: 82 pA). MT itself is at
  its shot-noise floor in weak inversion (2qI at 2.2 mA: 27 pA); a lower figure needs a tail
  outside weak inversion, which the headroom at slow (MT's Vsd is 35 mV at this DC point) does
  not allow. With the tail block alone the FM term is -121.4 dBc/Hz at 40 MHz/mA (typical, 0.2 V).
  Not met, kept open: the whole tail node, 51.0 / 48.6 pA (typical), 37.9 / 36.9 (slow),
  54.2 / 51.6 (fast), because the gain cell's own noise into the tail node is 38.9 to 43.1 pA at
  typical and fast (26 pA at slow) at the DC point (a DC-point figure only; the cell is not
  oscillating there).
- **Why not a larger RF, or a MOS capacitor in inversion.** MT's gate current in the kit's model
  (about 15 nA at ff, 105 C; 5 nA at typical) flows through RF and lifts PG by I x R: 1.8 mV at fast
  with 120 kOhm (4 % of the tail) before the switch dummies were added; MPDP's own gate current
  now takes most of it back (PG - RB in DC: +0.5 mV typical, -0.1 mV fast). A PMOS capacitor in inversion (gate on PG) gives 10 fF/um2
  but leaks 1 to 3 pA/um2 (160 pF: another 20 to 45 nA); with its gate on VDD (the well on PG) it
  gives 3.2 fF/um2 and no gate current, so that is the one used (about 50000 um2; cap_cmim would
  take twice the area).
- **The replica could not slew 210 pF.** With the larger capacitor, the 10-unit replica (0.5 mA)
  needed about 250 ns to bring PG down from VDD. Fix: a 40-unit replica (2 mA, 60 to 70 ns of slew)
  as a diode at its own node y, reaching PG through a switch.
- **The off switch leaked into PG.** With y near VDD after the first phase, a single pass switch
  (PMOS 80 um, 0.13 um) leaked about 190 nA into PG at ff, 105 C: PG 23 mV above RB in the DC
  operating point. Fix: a T switch (y - m - PG) whose middle m is tied to RB when off (MPK), so the
  switch beside PG sees only RF's drop; the other switch's leakage (0.9 uA at fast) goes into RB,
  which moves the tail 1.5 % at fast in DC (kept; it is 0.1 % at typical).
- **The switches were too weak at slow.** At ss, -40 C, 1.08 V, PG ended the first phase 43 mV
  above the replica (T switch about 500 Ohm near 0.57 V). Fix: PMOS wells on y and m (lower
  threshold), 960 um PMOS and 240 um NMOS per switch; bypass switches 60 um with MBP's well on RB.
- **The wide switches left charge on PG.** Opening them lifted PG 2 to 4 mV, which the bypass phase
  (time constant about 280 ns at typical: 210 pF over RB's gm) only partly removed. Fix: half-size
  dummies (MPDP, MPDN) on PG switched by the opposite edges, slow switch edges (0.25 um inverters),
  and the replica's footer held on through PON2 (MNF2), so y does not rise while a switch is still
  opening (that had pushed RB and PG up 3 mV through MPK).
- **Settle (scratch deck: core and sequencer, the coil replaced by its 3.83 Ohm, VDD ramp 20 ns,
  VTUNE 0.2 V).** PG against its DC value, 150 / 300 / 650 ns after VDD at 90 %: typical +1.7 /
  +1.1 / +1.1 mV, slow +0.9 / +1.2 / +1.0 mV, fast -1.3 / -1.4 / -1.4 mV (the DC value holds MT's
  gate-current offset, which RF's 26 us time constant then adds); IREF 1 us late (typical) +2.2 /
  +1.3 / +1.3 mV from IREF. About 1 mV is 3 % of the tail current. At 100 ns the slow corner is
  still 14 mV high (the 0.5 V slew at 2 mA): "every bias within about 100 ns" holds at typical and
  fast only; PG is within 2 mV of the replica from 108 ns (fast), 116 ns (typical), 155 ns (slow).
  The replica is a diode clamp, not an amplifier loop: in its phase PG and y approach their end
  value with no overshoot (below 0.04 mV) at all three corners. At slow PON1 also pulses to about
  0.7 V for 8 ns while VDD ramps through 0.7 to 1.0 V, before the detector settles (harmless: the
  replica starts again with the real phase).
- **Phases.** PON1 about 130 ns (typical; R1 165 kOhm into 1 pF), PON2 to about 280 ns after okb
  (R2 240 kOhm into 1.5 pF): the start-up bench now runs 300 ns so that its settled amplitude is
  read after the bypass opens.
- **Start-up with the settle (command bench, schematic, 300 ns runs).** `signoff sim
  signoff/hurvo.toml startup --corner slow`: t90 99 to 109 ns, IREF late 145 ns; `--corner fast`:
  63 to 68 ns, late 99 ns; typical (run before the varactor cell took PON2): 74 to 80 ns, late
  104 ns; limit 500 ns. It was 27 to 45 ns with the 55 pF gate: the tail now conducts only once the
  replica has brought PG down from VDD.

### hurvo_tail: sizes and the budgets they serve

The schematic keeps each device's size, and what breaks if it changes, beside the device; the
reasons and the arithmetic are here. Figures are from the schematic; where the schematic named the
run or estimate behind a figure, it is named here too.

- **The chain.** IREF: the bench sinks 50 uA; MR is its diode, and every bias copy (detectors,
  VREFH and VREFL, the turbo tails) mirrors MR. MC4 - MND2 - MNB repeat that current into a second
  diode MRB (node RB), which also takes the turbo current (IOUT of hurvo_turbo, 0 to 5 uA): RB is
  the tail mirror's reference. MT mirrors RB x40 (2.0 mA, 2.2 mA with the turbo) through the gate
  filter RF - C(PG). Splitting the diodes keeps the turbo out of its own bias: no positive loop, a
  clean operating point (".op failed with the turbo folded into IREF", under Core).
- **Noise budget served (the tail node at 1 MHz).** The tail's FM term
  10 log10[(Kpush i_n)^2 / (2 df^2)] <= -120 dBc/Hz at df = 1 MHz, i.e. Kpush i_n <= 1.4 Hz/rtHz:
  with pushing of 35 to 40 MHz/mA the tail node's noise current must be <= 35 pA/rtHz in total. MT
  itself, in weak inversion at 2.2 mA, gives its shot noise, about 27 pA/rtHz; the filter keeps RF
  (9 to 10 pA/rtHz) and the reference chain (about 5 pA/rtHz) below it (.noise of core and coil at
  the DC point, band 0, schematic). The filter's corner is 6.6 to 7.8 kHz (.ac, schematic, slow to
  fast), so at 1 MHz it passes 0.8 % of RB's noise and RF's own noise current is small. The 35 to
  40 MHz/mA is the pushing that the budget assumed; the sweep of the CI run of 46d222a reads
  -73.6 MHz/mA at typical's worst phase-noise point (band 3, VTUNE 0.55 V), where the tail's FM part
  is -114.9 dBc/Hz (README, noise budget; extracted core).
- **Mirror and reference chain.** MR, MRB: 100 um / 1 um, 10 fingers of 10 um, the mirror unit,
  about 50 uA at Vsg 0.45 V (tt): weak to moderate inversion for the headroom at slow, L >= 1 um for
  flicker noise and output resistance. MT: 40 units (4000 um / 1 um, 400 fingers), 2.0 mA in weak
  inversion (Vdsat about 0.1 V) for the headroom at slow. MNB: 16.6 um / 1 um (8 fingers) on nd,
  10 x MND2 less the drain-voltage gain: about 50 uA into RB. MC4 (10 um, 5 uA) into MND2
  (2 um / 1 um): the chain's input; its noise reaches the tail through the filter only.
- **Gate filter resistor.** RF: rppd 0.5 x 230 um, about 120 kOhm. A larger RF would lower its
  noise further, but MT's gate current (about 15 nA at ff, 105 C in the kit's model) flows through
  RF and lifts PG by I x R (1.8 mV at fast, 4 % of the tail); the gate current of the dummy MPDP
  (gate at 0 V) takes most of it back: PG - RB = +0.5 mV (typical), -0.1 mV (fast) at the DC point.
- **Gate filter capacitor.** MCF1..MCF5: the filter's own capacitor, 5 x 1000 um / 10 um PMOS
  (source, drain and well on PG, gate on VDD), about 33 pF each at 3.2 fF/um2: the gate is above
  the well, so no inversion layer forms and the kit's model gives no gate current (a PMOS in
  inversion gives 10 fF/um2 but leaks 1 to 3 pA/um2, which RF would turn into an offset). With MT's
  43 pF, C(PG) is about 210 pF. Referred to VDD, like MT's source, so supply steps do not move the
  tail's Vsg.
- **Tail capacitor and turbo thresholds.** CT: 2 pF (36.5 x 36.5 um) at TAIL, shunts the tail's
  2 f0 noise. MC3 (20 um, 10 uA) into RV2 + RV1 (17 k + 27 k): VREFH about 0.44 V, VREFL about
  0.27 V for the turbo pairs, each held by a 0.2 pF cap_cmim (CV2, CV1, 11.5 x 11.5 um), which
  settles in about 10 ns; the gate filter takes their noise.
- **Replica (PON1).** MRP 4000 um / 1 um (40 units) is a diode at y; MNS 530 um / 1 um (256
  fingers) mirrors MND (8.3 um / 1 um, 4 fingers) x64, and MND takes MC2's copy of RB (50 um,
  0.5 unit, turbo included): about 40 units' current once the drain-voltage gain of MC2 and MNS is
  counted, so y lands on RB's voltage (within 0 to 1.6 mV, slow to fast, in the settle transient).
  2 mA slews PG's 210 pF plus MRP's 43 pF by 0.5 V in about 70 ns. MNF (gate P1D) and MNF2 (gate
  PON2) are footers, so the replica keeps running until PON2 ends and y never rises while a switch
  to PG is still turning off. MNDF gives MND the same footer drop (1/80 of MNF).
- **T switch.** y - (MPSN 240 um, MPSP 960 um) - m - (MPTN 240 um, MPTP 960 um) - PG, L 0.13 um:
  2 mA without much drop at ss, -40 C (the PMOS wells sit on y and m, not VDD, to lower their
  threshold). When off, MPK ties m to RB, so the switch beside PG sees only the RF drop across it
  and leaks nothing into PG; the other switch's leakage (up to 0.9 uA at ff, 105 C, with y near
  VDD) goes into the low-impedance RB. MPDP 480 um, MPDN 120 um: half-size dummies on PG driven by
  the opposite edges, which take back the channel charge that MPTP and MPTN leave on PG when they
  open. P1B and P1S have slow edges (0.25 um inverters).
- **Bypass (PON2) and inverters.** MBN, MBP 60 um / 0.13 um each across RF (MBP's well on RB): RB
  pulls PG to its own voltage with a time constant of C(PG) over RB's gm (about 280 ns at typical),
  trimming the replica's error. Inverters: P1B = not PON1, P1S = not P1B (slow, 4 um / 0.25 um),
  P1SB, P1D = delayed PON1 (the footer MNF's gate), P2B = not PON2.

## Start-up of the self-biased blocks (benches/selfbias.sp)

- **A 2.4 GHz transient is too long for a bias bench.** The bench's first deck ran the macro as the
  chip has it, oscillating: 500 ns at typical took 17 minutes on one core. Fix: 30 Ohm across the
  tank holds the VCO off (10 x the loaded tank's loss; the runs show under 1 uV of differential
  swing at all three corners), so each bias is seen alone; both runs (IREF from t = 0, IREF 300 ns late) take about 2 minutes a
  corner. The oscillating start-up stays with the startup and whole benches.
- **No macro .op at slow to compare with.** A .op of the macro in this bench (band 2, VTUNE 0.55 V,
  TEST_EN high, LO stand-ins, extracted core) fails gmin and source stepping at slow, and ngspice's
  transient fallback takes the supply's value at t = 0, so every "DC" figure read 0. In scratch
  decks the core with the coil and the bench's surroundings, PON1 = PON2 = 0, failed the same way,
  while startup_gm's deck (plain supply, 80 fF loads) converged; the cause was not found (one of the
  operating points at slow that were not robust). Fix in the bench: the DC reference of hurvo_buf
  and hurvo_det is a copy of each on a steady supply, solved in the transient's initial point (both
  take the tank through cap_cmim, so the core does not set their DC state); at typical the copies
  agree with the macro's .op within 0.12 % (the package's 0.2 Ohm drop).
- **The tail drifts after the settle at fast (open, in hurvo_tail).** `signoff sim
  signoff/hurvo.toml selfbias --corner fast`: V(PG) - V(RB) is -3.7 mV at 600 ns (typical -1.2,
  slow +0.4). Cause, shown in a scratch copy of that run with an ammeter added on MPK: when PON2
  ends the replica's footers open and y rises to 1.28 V; the open switch MPSP then leaks 0.9 uA,
  rising to 1.35 uA, from y through m and MPK into RB (2.7 % of RB's 50 uA), which lifts RB by
  4.4 mV after PG was trimmed to it (during PON2 y sits at RB's level and nothing leaks). The tail
  leaves the settle at 40 x IREF and then falls about 2.7 % over the gate filter's 25 us. Kept as
  the row tail_gate_offset (within +/-5 mV); a fix would keep y near RB once the switch is open or
  send that leakage somewhere other than RB.

## At the crossings (`make corners`, benches/crossings.toml)

- **The test path stopped at ss, -40 C, 1.08 V with res and cap bcs (ss_pass_bcs).** testpath found
  no DIV8 edge (its measure t_a, t_b found nothing); the slow corner (the same with res and cap wcs)
  divided. Scratch deck (hurvo_buf, hurvo_div8 and the counter's inverter, 2.44 GHz, 0.7 V peak,
  schematic): X3 fell only to 0.194 V, since M3 (2 um, in triode) divides VDDI against RL3, which
  bcs makes 10 % lower; MP1 then lifted Y to 0.740 V of VDDI's 0.985 V within X3's low phase, and
  OUT stayed between 0.760 and 1.060 V. At slow Y reached 0.926 V (OUT duty 0.625): little margin
  there too. Budget served: OUT rail to rail with each phase >= 70 ps (duty 0.26 to 0.74 at 2.75 GHz)
  for 2.2 to 2.75 GHz and 0.2 to 0.8 V peak at every corner and crossing; buffer current within its
  0.8 mA share at typical. Fix: M3 2 to 3 um (RL3 kept), so X3 falls to 0.07 to 0.11 V. Scratch
  deck: OUT duty 0.37 to 0.57 over the three corners and four crossings at 2.44 GHz, 0.7 V peak and
  at the four slow and fast ones at 2.2 and 2.75 GHz, 0.2 and 0.8 V peak (Y high at least 0.925 V
  of 0.978 V, ss_pass_bcs, 2.75 GHz, 0.8 V peak). testpath (schematic) now reads code 122 at
  2.44 GHz (error within 0.00002 counts) at ss_pass_bcs and at the other crossings, typical, slow
  and fast; buffer current 0.71 mA at typical (0.53 slow, 0.90 fast).
  The case is kept as rows that CI runs: signoff/hurvo_crossing.toml (testpath at ss_pass_bcs).

## Test counter through the OpenROAD flow (flow/)

- **The timing report crashed on its fanout count.** flow/sta.tcl first counted Liberty's slew,
  capacitance and fanout violators with OpenSTA's `sta::max_fanout_violation_count` and its siblings;
  on the routed counter read fresh from 6_final.odb (slow Liberty alone) OpenROAD stopped with
  signal 11 inside `CheckFanouts::check`. Cause: the tool (OpenROAD 26Q2 as installed), not the
  design. Fix: the report prints `report_check_types -max_slew -max_capacitance -max_fanout
  -violators` and python/hurvo/flow_report.py counts its "(VIOLATED)" lines
  (electrical_violations_CORNER, 0 at slow, fast and typ).

## Verilog-A model (model/hurvo.va, benches/model.py)

- **The first choice of fit points could not tell the band bank from the C-V law.** Band 0 and
  band 3 were both fitted at VTUNE 0.2 and 0.9 V: those four points give CB0 + CB1 twice and no
  C0 apart from the law's shape, so the six tank parameters had a direction with no data (the fit's
  Jacobian had a condition number of 3e10; a fit of exact synthetic data returned parameters 10 %
  off while meeting every point). Found by the test that fits exact data (tests/test_model.py).
  Fix: six fit points at five distinct tuning voltages over the four bands (condition number 262);
  on the sweep's 20 points of the slow corner the law so fitted is within 0.09 % at the 14 points
  it was not fitted on (from the sweep's waveforms of a finished run, not a model bench run).
- **The transient points gave no common mode.** The bench read `vcm_mean` from ngspice's `meas`
  line, which carries `from= ... to= ...` after the value, so the bench's reader (one name, one
  number) did not take it and the run failed at its first point. Fix: the value is echoed alone.
- **The model's transient wrote nothing.** `linearize` takes vectors, not expressions
  (v(lop0)-v(lon0)): ngspice stopped with 'no such vector'. Fix: each difference is a `let` vector
  first.

## Test counter's bench (hurvo_test, benches/logic.py)

Figures from the logic bench on the VCO model at its default parameters (typical, 1.2 V) and from
Icarus; scratch copies of the counter named where used.

- **The model's coil is not an instance parameter.** The near-saturation cases first set L on the
  instance line; ngspice stopped with "unknown parameter (l)": an OSDI module's parameters are
  model parameters unless declared for the instance. Fix: each such case writes L on its own
  .model card (f0 scales as 1 / sqrt(L), from the model's default L and f0 at band 3, VTUNE 0.9 V).
- **A max measure had no plain value.** `meas ... max` prints the time beside the value
  ("div8_max = 6.2e-10 at= 4.2e-08"), which the strict reader of "name = value" lines skipped, and
  the stopped-VCO case failed for a missing reading. Fix: the value is echoed alone.
- **An output unknown from power-up reads 0 through d_cosim.** With the CODE reset removed (scratch
  copy) Icarus saw 152 unknown output bits, while the ngspice cases read 0 V on every bit under
  reset; with the count's reset removed, CODE turned unknown at DONE and read VDD/2 there. Cause:
  d_cosim passes an output out of Icarus only when it changes. So the unknown-bit count is the
  Icarus reset test's (reset_unknown); the ngspice cases only require 0 under reset and a known code.
- **The unsynchronised window enable is invisible to RTL simulation.** Counting on win_en in place
  of en_d2 (scratch copy) left every Icarus code within 1 count: zero-delay flip-flops never go
  metastable. That slip belongs to a clock-domain check of the flow's netlist, not to this bench;
  the planted logic fault is the window's length instead (tests/faults/window_close_late.patch:
  '>' for '==' at the close, 21 cycles), which the bench catches in 24 of 32 cases (patched copy:
  codes about 6 counts high; the saturating and stopped cases still pass).
- No fault was found in the counter: every case passed, including reset asserted from time 0
  with DIV8 never toggling (DONE by the time-out, CODE 0) and resets in mid-window.

## Datasheet (datasheet/make_datasheet.py)

- **report.json's checks are a table by name, not a list of pairs.** `make datasheet` in the clone of
  the CI run of d85a3c5, after that run, stopped with "too many values to unpack": the reader took
  `checks` for a list of (name, check) pairs, as it had been printed from a hand-written sample. Fix:
  the spec check is read by name, and a report with no spec items stops the script. The datasheet
  in datasheet/ was then made by the mended generator from that run's folder (the figures are that
  run's; the generator is of the commit that adds the datasheet).
- **The start-up plot showed only the carrier.** 300 ns of a 2.4 GHz swing at three corners filled
  the plot. Fix: the envelope (peak of |V(LOP) - V(LON)| in 1 ns bins).


## CI's time: each bench cut to what its figures need

The CI run of 46d222a took 6739 s, against CI's stop at 7200 s and the 30-minute aim, with about
579 minutes of CPU. The cut keeps every row, corner, sample and fault; it takes out work that no
figure needs. CPU times below are the user time of `signoff sim signoff/hurvo.toml BENCH --corner C`
(all of that run's ngspice), on this 8-core machine while other runs shared it (load 2 to 10), so
they compare before with after but are not exact; solver counts come from ngspice's rusage.
"Before" is the tree of 171671e (the landed bench), "after" the bench as it now stands.

| bench, corner | CPU before | CPU after | what changed | figures before -> after |
|---|---|---|---|---|
| whole, typical | 2138 s | 473 s | KLU; the noise current switched off at 250 ns; the run ends at 1 us (CODE read 5 ns after DONE, at about 991 ns); trapezoidal rule and trtol 7 | code 124 -> 124, code_err +0.309 -> +0.441, f0 2473.81 -> 2471.18 MHz, swing 1.65981 -> 1.66108 Vpp |
| whole, slow | (CI run of 46d222a) | 455 s | the same | code 125 -> 124, code_err +0.69 -> -0.154, f0 2486.2 -> 2483.09 MHz, swing 1.65 -> 1.649 Vpp |
| whole, fast | (CI run of 46d222a) | 468 s | the same | code 124 -> 123, code_err +0.76 -> -0.089, f0 2464.8 -> 2461.77 MHz, swing 1.57 -> 1.570 Vpp |
| sweep, typical | 1939 s | 947 s | no noise source in the transient (the kick starts it); the transient on KLU and the trapezoidal rule; 46 ns in place of 56 ns; the slices' .ac at 201 points in place of 801 | worst phase noise -110.07 -> -110.09 dBc/Hz (with the estimate's repairs); cover margin 17.64 -> 17.67 MHz; flatness 0.731 -> 0.728 dB; swing 1.551..1.748 -> 1.556..1.753 Vpp; detector error 0.8..2.6 -> 1.7..3.6 % |
| sweep, slow | 2833 s | 1083 s | the same | -112.48 -> -112.51 dBc/Hz; 10.28 -> 10.29 MHz; 1.567..1.793 -> 1.572..1.796 Vpp; 2.7..6.6 -> 4.6..8.2 % |
| sweep, fast | (CI run of 46d222a) | 994 s | the same | -110.10 -> -110.17 dBc/Hz; 20.4 -> 20.44 MHz; 1.451..1.628 -> 1.458..1.635 Vpp; 4.2..5.4 -> 3.6..4.8 % |
| startup, typical | 3070 s | 756 s | an .ac search, then transients at its slowest setting and the four extremes (the note above: 1466 s); 250 ns runs in place of 300 ns; the noise in 40 ps steps | worst t90 99.81 -> 100.29 ns (band 0, VTUNE 0.90 V both), t90_late 122.69 -> 121.44 ns |
| startup, slow | (CI run of 46d222a) | 593 s | the same | worst t90 136 -> 135.66 ns, t90_late 142 -> 147.0 ns (the late run's noise now runs: the note above) |
| startup, fast | (CI run of 46d222a) | 792 s | the same | worst t90 85 -> 85.77 ns, t90_late 120 -> 115.49 ns |
| model, typical | 312 s | 254 s | transient points of 28 ns (the sweep's first window) on KLU and the trapezoidal rule, run side by side | model_frequency 0.150 -> 0.111 %, model_band_coverage 19.07 -> 17.81 MHz |
| power, typical | 524 s | 328 s | KLU; the noise current switched off at 250 ns | 4.82035 -> 4.82007 mW; swing 1.61425 -> 1.61689 Vpp |
| selfbias, typical | 66.5 s | 53.9 s | KLU | every figure the same to six digits |
| startup_gm, slow, 2 samples | 72.9 s | 38.0 s | (with the real loads) the .ac over 2.0 to 2.8 GHz in place of 1.5 to 3.8 GHz on the same 5 MHz grid; each .ac solves its own operating point, the headroom read once at the weakest setting | the same figures to five digits (2.337 to 2.3615, sample by sample) |
| testpath, ss_pass_bcs | 178 s | 186 s on KLU | KLU did not pay (a small circuit): not kept | the same |

Causes and the reasons for each change:

- **The noise source's breakpoints.** trrandom holds each draw for its step and sets a breakpoint
  at each one; after a breakpoint ngspice cuts the step and the order, about four to five points a
  breakpoint. A 300 ns cut of the whole deck (typical, KLU) took 127,036 points with the noise
  source and 82,216 without it. The whole and power benches keep it until 250 ns (over 100 ns past
  the slowest start-up the start-up bench sees, 136 ns at slow), then switch it off (`stop when`,
  `alter @inz[pwl]`, `resume`). The sweep starts from its kick and never needed it. The start-up
  bench keeps it running, in 40 ps steps with sigma set for 4kT/Rp at f0.
- **Gear's phase error without the breakpoints.** With no breakpoints to shorten its steps, gear at
  the sweep's 5 ps largest step read f0 0.18 % below a 1 ps run (typical, band 3, VTUNE 0.55 V:
  2544.78 against 2549.25 MHz); with the noise source it had read 0.07 % below. The trapezoidal rule
  at 5 ps reads 0.04 % below, with the same points as gear (8,826 against 8,866), and the pushing
  0.2 % below the 1 ps run (-73.92 against -74.09 MHz/mA) where the landed bench read 0.6 % below.
  So the sweep's f0 and pushing are now the more accurate ones, and the worst phase noise reads
  about 0.03 dB worse for it.
- **The sweep's windows.** After the kick the swing is within 0.3 % of its settled value from
  10 ns, and the frequency within 0.01 MHz from 20 ns; before 20 ns it drifts down by up to
  0.1 MHz, which in a first window from 12 ns read the pushing up to 1 % high (a trial at 12 to
  24 ns, step at 24 ns: -110.02 dBc/Hz at typical's worst point). Six ns after the tail step the
  frequency has its new value. The windows are 20 to 28 ns and 36 to 46 ns. The detector behind
  the tester's 10 pF is the slowest node (still rising at 56 ns): it is now read at 44 to 46 ns
  against the amplitude of the same window, where it had been read at 34 to 36 ns against the
  first window's; its error rose by about 1 to 2 % (stretch row, limit 15 %).
- **XSPICE lowers trtol.** ngspice sets trtol to 1 wherever an XSPICE 'A' device is in the circuit
  ("Reducing trtol to 1 for xspice 'A' devices"), for the code models' own integration; the whole
  bench's bridges and d_cosim hold none. `set xtrtol=7` puts back the default that every bench
  without XSPICE devices has. With the trapezoidal rule at 10 ps that took a 300 ns cut of the whole
  deck (no noise source) from 260,695 iterations (gear, trtol 1) to 115,635, and f0 from 0.09 % to
  0.16 % below a 1 ps run; CODE counts the cycles of the same simulated waveform whose f0 it is
  compared with, so the code error does not carry it. The code moved by a count at slow and fast:
  the window's alignment with DIV8, which the start-up's detail sets, decides whether the count is
  the floor or the ceiling of f0 x 50 ns.
- **KLU** (`.options klu`, or `option klu` in .control around the sweep's transient, with
  `option sparse` before its .noise, which refuses KLU): whole, power, selfbias, startup, the
  sweep's and the model's transients. testpath, a small circuit, ran no faster: not kept.
- **The model bench** ran its eight points one after another; they now run side by side, and its
  seven transient points stop at the end of the sweep's first window (28 ns).
- **One core budget.** `make test` runs the three configurations side by side: signoff/hurvo.toml
  with 5 bench jobs on 8 cores (all but three), the drawn core's and the crossing's
  configurations one after the other on one core, which then joins the pool; the pool (build/cores,
  one token file a core, benches/macro.py Cores) gives the command benches' further ngspice runs
  their cores. So no more ngspice run at once than there are cores. The sign-off starts its jobs in
  the order of the rows (the locked limits first): the whole bench's three corners, then the sweep's,
  then startup_gm's 40 samples, the start-up bench, and so on.

- **CI over its 1800 s bar with the redrawn core judged on its rc extraction.** The CI run of 99ed821
  (clean clone, 8 cores) took 2270 s against 1602 s for fc2c0c0. The core's configuration took 1254 s
  on its one core (77 s before): KLayout's DRC of the redrawn core 341 s (its via arrays: 28 s for
  the first drawing, 27 s alone on an idle machine for the redraw), the rc benches at three corners
  827 s (core_rc 123 to 143 s and tank_rc 77 to 136 s of ngspice a run, two rc-sized netlists in one
  deck each), its two faults 426 s (the rc fault draws and extracts a copy and reruns core_rc at
  three corners). The crossing configuration (201 s) then ran on the same core, so that core stayed
  out of the pool until 1455 s instead of 343 s, and the macro's rows ended at 1879 s against 1366 s.
  Already cut before the run: tank_rc at one VTUNE end (both took 189 s of ngspice at slow), its
  reference at 1/10 of the wiring (at 1/1000, and shorted, it had no operating point within minutes
  at slow), no plain Newton iteration before gmin stepping. Not done: the two short configurations
  side by side on two cores, a drop bench with the .op alone for the rc fault (about 40 s a corner
  against 130 s), fewer via cuts drawn as arrays where one wide cut rectangle serves.
