Hurvo core_gm: negative conductance of the drawn core over the coil's loss, by .op and .ac
* The extracted core (signoff supplies hurvo_core, capacitance only) with the coil model across LOP and
* LON, band 0, VTUNE 0.55 V. A differential AC current into the tank gives Y = I / (V(LOP) - V(LON)).
* f0 is where Im(Y) rises through zero; G_on = Re(Y) there is the coil's loss plus the core's own net
* conductance. A copy of the coil, alone on a 1 V AC source, gives the coil's loss G_coil = Re(I) at the
* same frequencies. Prints gm_ratio = (G_coil - G_on) / G_coil, the core's net negative conductance
* over the coil's loss (the core's own losses, varactors, MIMs and switches, count against it), f0 and
* both conductances. Same .op and .ac method as benches/startup_gm.sp, at one setting, no other loads.

vdd VDD 0 dc {vdd}
iref IREF 0 dc 50u
vtsrc vts 0 dc 0.55
rvt vts VTUNE 2k
cvt VTUNE 0 20p
vb1 BAND1 0 dc 0
vb0 BAND0 0 dc 0
* PON1, PON2 (the power-on settle phases, from outside the core) at VSS: the settled state
xcore LOP LON VTUNE BAND1 BAND0 IREF 0 0 VDD 0 hurvo_core
xcoil LOP LON hurvo_coil
* differential test current, +1 A (AC) into LOP
iac LON LOP dc 0 ac 1
* the coil's copy, for its loss alone
vcoil cp 0 dc 0 ac 1
xcoil2 cp 0 hurvo_coil

.control
set num_threads=1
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
let gcoil = -1e9
let jm = jz - 1
set jzs = "$&jz"
set jms = "$&jm"
if jz > 0
  let gcoil = ycr[$jms] + u*(ycr[$jzs] - ycr[$jms])
end
if (f0 > 0) & (gon < 1e8) & (gcoil > 0)
  let ratio = (gcoil - gon)/gcoil
  let f0m = f0/1e6
  let gonm = gon*1e3
  let gcoilm = gcoil*1e3
  echo "gm_ratio = $&ratio"
  echo "f0_mhz = $&f0m"
  echo "g_on_ms = $&gonm"
  echo "g_coil_ms = $&gcoilm"
else
  echo "core_gm: no rising zero of Im(Y) in 1.5 to 3.8 GHz: no figure"
end
.endc
.end
