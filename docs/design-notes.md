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

## Benches

- **Open: the sweep's operating point fails at slow.** At ss, -40 C, 1.08 V the DC operating point
  of the macro with its bench loads does not converge (dynamic and true gmin stepping and source
  stepping all fail, and ngspice goes on from NaN), so the sweep gives no figure at slow. Without
  the two LO stand-in buffers the same operating point converges in 1 s, and an operating point
  alone converged at reltol = 1e-3 through source stepping; the sweep's full deck at reltol = 1e-3
  still failed. Cause, as far as it is known: the stand-ins' DC-coupled, self-biased
  common-source stages at cold. Not fixed yet; the rows that the sweep serves stand in
  signoff/pending for the slow corner. The benches that start from a VDD ramp need no operating
  point and run at slow.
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
