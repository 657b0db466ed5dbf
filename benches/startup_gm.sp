Hurvo startup_gm: negative conductance of the gain cell against the tank loss, by .op and .ac
* ----------------------------------------------------------------------------
* startup_gm.sp: negative conductance over tank loss, .op and .ac
* ----------------------------------------------------------------------------
* Steps, at each setting (band 0 over VTUNE 0.20 to 0.90 V, the ends of band 3):
*   1. .op and .ac with IREF 50 uA: f0 where Im(Y) rises through zero, and G_on there.
*   2. .op and .ac with IREF 10 nA (the gain cell all but off): the tank loss G_off at that f0.
*   3. The ratio (G_off - G_on) / G_off; the weakest over the settings is printed once, with its
*      setting, the tail's headroom at its operating point and the loads' loss.
* The core and coil at one band and tuning setting: .op, then .ac with a differential current injected
* into the tank; Y = I / (V(LOP) - V(LON)). The oscillation frequency f0 is where Im(Y) crosses zero with
* the gain cell on (IREF = 50 uA): there G_on = Re(Y) is the tank loss less the cell's negative conductance.
* The same .op and .ac with the reference all but off (IREF 10 nA: a 0.4 uA tail, next to no gain in the
* cell, while every bias node keeps a defined DC state, which at IREF = 0 rests on leakage) give the tank
* loss G_off at that f0. At 1 nA one slow sample's operating point (seed 25, band 0, VTUNE 0.55 V) was
* found only by the transient fallback; the 0.4 uA tail's residual gm reads G_off about 0.3 % low, so
* the ratio about 0.2 % high (that point: 2.4638 against 2.4593 at 1 nA). Ratio = (G_off - G_on) / G_off = negative conductance / tank loss.
* Settings: band 0 over VTUNE 0.20 to 0.90 V on a 0.05 V grid (the weakest start-up lies inside the
* turbo's transition, not at the tuning ends), and the ends of band 3 (0.20 V, 0.90 V). Prints the
* weakest ratio once, its setting, and the headroom at slow at that operating point: V(TAIL), the
* tail mirror's Vsd and the turbo tails' Vsd (the smaller of two).
* Only bench sources are varied (VTUNE, BAND pins, IREF). One run is one mismatch sample.
*
* Tank loads: the real blocks that hang on the tank in the chip and on the bench, the cells of
* signoff/hurvo.toml at the corner and sample: the test buffer on LOP and its dummy on LON (hurvo_buf),
* the detector (hurvo_det) with the tester's 10 pF on DET and DETREF, the macro level's estimated
* wires (spice/wireloads.spice) and the LO stand-ins (one hurvo_buf a node on their own supply VDDLO,
* outputs unloaded as in the whole bench; benches/loads.spice, which also holds the loop filter's
* last pole on VTUNE). Their loss takes about 3 % of the coil's and counts in the tank loss G_off, so
* against the ratio. Each load takes the tank through its own 0 V source; its loss at f0 is Re(V
* conj(I)) summed over its two nodes over |V(LOP) - V(LON)|^2; at the weakest setting the bench
* prints the loads' sum (g_loads_us) and its share of G_off (loads_pct_of_loss).
* TEST_EN high: the test buffer and its dummy take 35.1 / 38.4 / 37.6 uS differential at f0 with
* their header on against 10.5 / 11.0 / 11.6 uS with it off (slow / typical / fast; core_gm's .ac of
* the same loads, band 0, VTUNE 0.55 V), so the test mode is the weaker start-up case.
* The divider is left out, with 3.8 fF on the buffer's output in its place (the largest .ac
* capacitance at its clock pin, 2.89 to 3.80 fF over the corners and states): with TEST_EN high and
* its clock held by the buffer's DC output its TSPC nodes rest on leakage, and at slow the buffer and
* divider alone found no operating point, not even ngspice's transient one (docs/design-notes.md).
* The tank does not see the divider: at typical and fast, where that operating point converged, the
* test buffer's input conductance was the same to 5 digits with the divider (and the counter's clock
* pin on DIV8) as with the buffer's 3 fF wire alone.

.include "$ROOT/models/coil.spice"
.include "$ROOT/spice/wireloads.spice"
.include "$ROOT/benches/loads.spice"

vdd VDD 0 dc {vdd}
vlo VDDLO 0 dc {vdd}
vten TEST_EN 0 dc {vdd}
iref IREF 0 dc 50u
vtsrc vts 0 dc 0.55
vb1 BAND1 0 dc 0
vb0 BAND0 0 dc 0
* PON1, PON2 (power-on settle phases) tied to VSS: the settled state
xcore LOP LON VTUNE BAND1 BAND0 IREF 0 0 VDD 0 hurvo_core
xcoil LOP LON hurvo_coil
* the loads, each behind its own 0 V source from the tank
vmbp LOP lbp 0
vmbn LON lbn 0
xbuf lbp bufo TEST_EN VDD 0 hurvo_buf
xbufd lbn bufod TEST_EN VDD 0 hurvo_buf
* the divider's clock pin in place of the divider (see above)
cdiv bufo 0 3.8f
vmdp LOP ldp 0
vmdn LON ldn 0
xdet ldp ldn DET DETREF VDD 0 hurvo_det
* wires of the macro's level (the divider's output wire goes with the divider)
xwl LOP LON bufo 0 DET DETREF 0 hurvo_top_wl
* the bench: LO stand-ins, the tester's 10 pF, the loop filter's last pole (2 kOhm, 20 pF) on VTUNE
vmlp LOP llp 0
vmln LON lln 0
xld llp lln DET DETREF VTUNE vts VDDLO 0 hurvo_bench_loads
* differential test current, +1 A (AC) into LOP
iac LON LOP dc 0 ac 1

.control
set num_threads=1
op
let vddv = v(vdd)
set vdds = "$&vddv"
set best = 1e9
set bestb = -1
set bestv = -1
set bvtail = -1
set bvsdt = -1
set bvsdturbo = -1
set bgld = -1
set bgldp = -1
set nfail = 0
* each setting is band + VTUNE: 0.20 .. 0.90 in band 0, then 3.20 and 3.90 (band 3)
foreach s 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 3.20 3.90
  let bcode = floor($s + 1e-9)
  let vtune = $s - bcode
  let b1 = floor(bcode/2 + 1e-9)
  let b0 = bcode - 2*b1
  let vb1v = b1*$vdds
  let vb0v = b0*$vdds
  alter vb1 dc = vb1v
  alter vb0 dc = vb0v
  alter vtsrc dc = vtune
  set bs = "$&bcode"
  set vs = "$&vtune"
  set vb1s = "$&vb1v"
  set vb0s = "$&vb0v"
  alter iref dc = 50u
* each .ac solves its own operating point (no separate .op: the headroom is read once, at the weakest
* setting, after the loop)
* 2.0 to 2.8 GHz on a 5 MHz grid: f0 lies at 2.2 to 2.7 GHz over the bands and corners, and a setting
* whose Im(Y) finds no rising zero inside fails the sample (no figure is printed)
  ac lin 161 2.0e9 2.8e9
  let yd = 1/(v(lop) - v(lon))
  let yi = imag(yd)
  let yr = real(yd)
  let fr = real(frequency)
* f0: first rising zero of Im(Y), interpolated; G_on = Re(Y) there
  let f0 = -1
  let gon = 1e9
  let jz = -1
  let u = 0
  let j = 1
  let n = length(yi)
  while j < n
    if (yi[j-1] < 0) & (yi[j] >= 0)
      let u = (0 - yi[j-1])/(yi[j] - yi[j-1])
      let f0 = fr[j-1] + u*(fr[j] - fr[j-1])
      let gon = yr[j-1] + u*(yr[j] - yr[j-1])
      let jz = j
      break
    end
    let j = j + 1
  end
  set f0s = "$&f0"
  set gons = "$&gon"
  set jzs = "$&jz"
  let jm = jz - 1
  set jms = "$&jm"
  set us = "$&u"
  alter iref dc = 10n
  ac lin 161 2.0e9 2.8e9
  let yd = 1/(v(lop) - v(lon))
  let yr = real(yd)
* the loads' loss: Re(V conj(I)) at their nodes over |V(LOP) - V(LON)|^2
  let vpr = real(v(lop))
  let vpi = imag(v(lop))
  let vnr = real(v(lon))
  let vni = imag(v(lon))
  let gldv = vpr*real(i(vmbp) + i(vmdp) + i(vmlp)) + vpi*imag(i(vmbp) + i(vmdp) + i(vmlp))
  let gldv = (gldv + vnr*real(i(vmbn) + i(vmdn) + i(vmln)) + vni*imag(i(vmbn) + i(vmdn) + i(vmln)))/((vpr - vnr)^2 + (vpi - vni)^2)
* tank loss at the same f0 (same frequency grid)
  let goff = -1e9
  let gld = -1e9
  if $jzs > 0
    let goff = yr[$jms] + $us*(yr[$jzs] - yr[$jms])
    let gld = gldv[$jms] + $us*(gldv[$jzs] - gldv[$jms])
  end
  if ($f0s > 0) & ($gons < 1e8) & (goff > 0)
    let ratio = (goff - $gons)/goff
    echo "startup_gm point: band $bs vtune $vs f0 $f0s Hz g_on $gons S g_off $&goff S g_loads $&gld S ratio $&ratio"
    if ratio < $best
      set best = "$&ratio"
      set bestb = "$bs"
      set bestv = "$vs"
      set bb1 = "$vb1s"
      set bb0 = "$vb0s"
      set bvt = "$vs"
      let gldu = gld*1e6
      let gldp = 100*gld/goff
      set bgld = "$&gldu"
      set bgldp = "$&gldp"
    end
  else
    echo "startup_gm: a measure failed at band $bs vtune $vs"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
end
* the headroom at the weakest setting's operating point: V(TAIL), the tail's and the turbo tails' Vsd
if $nfail = 0
  alter vb1 dc = $bb1
  alter vb0 dc = $bb0
  alter vtsrc dc = $bvt
  alter iref dc = 50u
  op
  let vtl = v(xcore.tail)
  let vsdt = $vdds - v(xcore.tail)
  let vtsmax = v(xcore.xturbo.ts1)
  if v(xcore.xturbo.ts2) > vtsmax
    let vtsmax = v(xcore.xturbo.ts2)
  end
  let vsdturbo = $vdds - vtsmax
  set bvtail = "$&vtl"
  set bvsdt = "$&vsdt"
  set bvsdturbo = "$&vsdturbo"
  echo "gm_ratio = $best"
  echo "gm_ratio_band = $bestb"
  echo "gm_ratio_vtune = $bestv"
  echo "vtail_v = $bvtail"
  echo "tail_vsd_v = $bvsdt"
  echo "turbo_vsd_v = $bvsdturbo"
  echo "g_loads_us = $bgld"
  echo "loads_pct_of_loss = $bgldp"
else
  echo "startup_gm: $nfail settings failed to measure; no figures printed"
end
.endc
.end
