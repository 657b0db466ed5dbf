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
