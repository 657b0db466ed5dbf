Hurvo core_gm: negative conductance of the drawn core over the coil's loss, by .op and .ac
* ----------------------------------------------------------------------------
* core_gm.sp: the drawn core's negative conductance over the coil's loss
* ----------------------------------------------------------------------------
* Steps (band 0, VTUNE 0.55 V; with TEST_EN high, then low):
*   1. .op and .ac of the extracted core, the coil and the loads: f0 where Im(Y) rises through
*      zero, and G_on there.
*   2. The coil's copy alone: its loss G_coil at that f0; each load's loss at f0.
*   3. gm_ratio = (G_coil - G_on) / G_coil, printed with f0 and the conductances.
* The extracted core (signoff supplies hurvo_core, capacitance only) with the coil model across LOP and
* LON, band 0, VTUNE 0.55 V, and the real loads that hang on the tank (below). A differential AC
* current into the tank gives Y = I / (V(LOP) - V(LON)). f0 is where Im(Y) rises through zero; G_on =
* Re(Y) there is the coil's loss plus the core's own net conductance plus the loads' loss. A copy of
* the coil, alone on a 1 V AC source, gives the coil's loss G_coil = Re(I) at the same frequencies.
* Prints gm_ratio = (G_coil - G_on) / G_coil, the core's net negative conductance over the coil's loss
* (the core's own losses, varactors, MIMs and switches, and the loads' loss count against it), f0 and
* both conductances. Same .op and .ac method as benches/startup_gm.sp, at one setting.
*
* Loads, as in the macro (spice/hurvo.spice) and on its bench (benches/loads.spice): the test buffer
* on LOP and its dummy on LON (hurvo_buf, TEST_EN high), the detector (hurvo_det) with the tester's
* 10 pF on DET and DETREF, the top level's estimated wires (spice/wireloads.spice) and the LO
* stand-ins (one hurvo_buf a node on their own supply VDDLO, outputs unloaded as in the whole bench).
* This configuration lists the core alone as a cell, so the deck includes the loads' leaf netlists
* from build/xschem/ (`make netlist`); the sign-off simulates them at the corner like the core.
* Each load takes the tank through its own 0 V source; its loss at f0 is Re(V conj(I)) summed over
* its two nodes, over |V(LOP) - V(LON)|^2 (the power that it takes from the differential drive).
*
* TEST_EN high: the test buffer and its dummy take the larger loss. Their differential conductance
* at f0 is 35.1 / 38.4 / 37.6 uS with the header on against 10.5 / 11.0 / 11.6 uS with it off (slow /
* typical / fast; g_buf_us and g_buf_ten_low_us below), and the detector, wires and stand-ins do not
* depend on it.
* A second .op and .ac with TEST_EN low print the same figures under *_ten_low names, as a check
* that the state chosen stays the worse one.
*
* The divider is left out and the buffer's output carries 3.8 fF in its place: with TEST_EN high
* and its clock held by the buffer's DC output, hurvo_div8 has no reliable DC state (its TSPC nodes
* rest on leakage: at slow, buffer and divider alone failed gmin and source stepping and ngspice's
* transient operating point, docs/design-notes.md). 3.8 fF is the largest capacitance seen at its
* clock pin by .ac at 2.2 to 2.6 GHz (2.89 to 3.80 fF over the corners, clock held low or high,
* TEN low or high, where its operating point converged). At typical and fast, where buffer and
* divider converged with TEST_EN high, the test buffer's input conductance came out the same to 5
* digits with the divider (and the counter's clock pin on DIV8) as with the buffer's 3 fF wire alone.

.include "$ROOT/build/xschem/hurvo_buf.spice"
.include "$ROOT/build/xschem/hurvo_det.spice"
.include "$ROOT/spice/wireloads.spice"
.include "$ROOT/benches/loads.spice"

vdd VDD 0 dc {vdd}
vlo VDDLO 0 dc {vdd}
vten TEST_EN 0 dc {vdd}
iref IREF 0 dc 50u
vtsrc vts 0 dc 0.55
vb1 BAND1 0 dc 0
vb0 BAND0 0 dc 0
* PON1, PON2 (the power-on settle phases, from outside the core) at VSS: the settled state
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
* the coil's copy, for its loss alone
vcoil cp 0 dc 0 ac 1
xcoil2 cp 0 hurvo_coil

.control
set num_threads=1
* two passes: TEST_EN high (the row's figure), then TEST_EN low (the check, *_ten_low)
foreach pass 1 0
  if $pass = 0
    alter vten dc = 0
    set sfx = "_ten_low"
  else
    set sfx = ""
  end
  op
  ac lin 461 1.5e9 3.8e9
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
* the coil's loss at f0: Re of its admittance, I = -i(vcoil) for 1 V
  let ycr = real(-i(vcoil))
* each load's loss: Re(V conj(I)) at its two nodes over |V(LOP) - V(LON)|^2
  let vpr = real(v(lop))
  let vpi = imag(v(lop))
  let vnr = real(v(lon))
  let vni = imag(v(lon))
  let vd2 = (vpr - vnr)^2 + (vpi - vni)^2
  let gbv = (vpr*real(i(vmbp)) + vpi*imag(i(vmbp)) + vnr*real(i(vmbn)) + vni*imag(i(vmbn)))/vd2
  let gdv = (vpr*real(i(vmdp)) + vpi*imag(i(vmdp)) + vnr*real(i(vmdn)) + vni*imag(i(vmdn)))/vd2
  let glv = (vpr*real(i(vmlp)) + vpi*imag(i(vmlp)) + vnr*real(i(vmln)) + vni*imag(i(vmln)))/vd2
  let gcoil = -1e9
  let gbuf = -1e9
  let gdet = -1e9
  let glo = -1e9
  let jm = jz - 1
  set jzs = "$&jz"
  set jms = "$&jm"
  if jz > 0
    let gcoil = ycr[$jms] + u*(ycr[$jzs] - ycr[$jms])
    let gbuf = gbv[$jms] + u*(gbv[$jzs] - gbv[$jms])
    let gdet = gdv[$jms] + u*(gdv[$jzs] - gdv[$jms])
    let glo = glv[$jms] + u*(glv[$jzs] - glv[$jms])
  end
  if (f0 > 0) & (gon < 1e8) & (gcoil > 0)
    let ratio = (gcoil - gon)/gcoil
    let f0m = f0/1e6
    let gonm = gon*1e3
    let gcoilm = gcoil*1e3
    let gbufu = gbuf*1e6
    let gdetu = gdet*1e6
    let glou = glo*1e6
    let gloadu = (gbuf + gdet + glo)*1e6
    let share = 100*(gbuf + gdet + glo)/gcoil
    echo "gm_ratio$sfx = $&ratio"
    echo "f0_mhz$sfx = $&f0m"
    echo "g_on_ms$sfx = $&gonm"
    echo "g_coil_ms$sfx = $&gcoilm"
    echo "g_buf_us$sfx = $&gbufu"
    echo "g_det_us$sfx = $&gdetu"
    echo "g_lo_us$sfx = $&glou"
    echo "g_loads_us$sfx = $&gloadu"
    echo "loads_pct_of_coil$sfx = $&share"
  else
    echo "core_gm: no rising zero of Im(Y) in 1.5 to 3.8 GHz: no figure"
  end
end
.endc
.end
