* Hurvo start-up: time to 90 % of the settled amplitude from a VDD ramp, worst over the settings
* Band 0 over VTUNE on a 0.05 V grid through the turbo source's transition, and the ends of bands 0
* and 3. The supply ramps from 0 to VDD in 20 ns; the tank's own noise current (4kT/Rp at
* Rp = 300 Ohm, seeded trrandom, 10 ps steps) starts the oscillation: no kick. Each setting writes
* v(VDD) and v(LOP)-v(LON) for benches/startup_post.py, which prints t90_ns for each (a run that
* never starts prints its length).
.include "$ROOT/spice/wireloads.spice"
.include "$ROOT/spice/hurvo_core.spice"
.include "$ROOT/spice/hurvo_div8.spice"
.include "$ROOT/spice/hurvo.spice"
.include "$ROOT/benches/loads.spice"
.param vt=0.55 b1=0 b0=0
vsup VDD 0 pwl(0 0 20n {vdd})
vlo VDDLO 0 {vdd}
iref IREF 0 dc 50u
vts VTSRC 0 {vt}
vb1 b1s 0 pwl(0 0 20n {b1*vdd})
rb1 b1s BAND1 1k
vb0 b0s 0 pwl(0 0 20n {b0*vdd})
rb0 b0s BAND0 1k
rte TEST_EN 0 1k
xdut VDD 0 IREF VTUNE BAND1 BAND0 LOP LON DET DETREF TEST_EN DIV8 hurvo
xld LOP LON DET DETREF VTUNE VTSRC VDDLO 0 hurvo_bench_loads
xck ckin DIV8 VDD 0 sg13g2_inv_1
inz LOP LON trrandom(2 10p 0 1.66u 0)
.control
set num_threads=1
save v(vdd) v(lop) v(lon)
* band 0 (both bits 0) over VTUNE
foreach v 0.20 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.90
  alterparam vt = $v
  reset
  tran 10p 600n 0 10p
  wrdata su_b0_v$v v(vdd) v(lop)-v(lon)
  destroy all
end
* band 3 (both bits 1) at the ends of the range
alterparam b1 = 1
alterparam b0 = 1
foreach v 0.20 0.90
  alterparam vt = $v
  reset
  tran 10p 600n 0 10p
  wrdata su_b3_v$v v(vdd) v(lop)-v(lon)
  destroy all
end
.endc
.end
