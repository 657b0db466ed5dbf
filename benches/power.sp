Hurvo power: supply power at the lowest band and lowest tuning voltage, test path running
* ----------------------------------------------------------------------------
* power.sp: supply power at band 0, VTUNE 0.2 V, test path on
* ----------------------------------------------------------------------------
* Steps:
*   1. VDD ramps from 0 in 20 ns; the tank's own noise current starts the VCO and is switched off
*      at 250 ns.
*   2. The macro's supply power and current are averaged from 300 to 400 ns, after the bias and
*      the amplitude have settled (start-up bench), with the swing over the same window.
* Band 0 (BAND1 = BAND0 = 0), VTUNE 0.2 V (turbo source full), TEST_EN high (buffer and divider
* running into the counter's clock pin), LO stand-ins on their own bench supply (not counted).
* The counter's own power comes from the OpenROAD flow, not from here (d_cosim draws none).
.include "$ROOT/spice/wireloads.spice"
.include "$ROOT/spice/hurvo_div8.spice"
.include "$ROOT/spice/hurvo.spice"
.include "$ROOT/benches/loads.spice"
vsup VDD 0 pwl(0 0 20n {vdd})
vlo VDDLO 0 pwl(0 0 20n {vdd})
iref IREF 0 dc 50u
vts VTSRC 0 dc 0.2
rb1 BAND1 0 1k
rb0 BAND0 0 1k
rte VDD TEST_EN 1k
xdut VDD 0 IREF VTUNE BAND1 BAND0 LOP LON DET DETREF TEST_EN DIV8 hurvo
xld LOP LON DET DETREF VTUNE VTSRC VDDLO 0 hurvo_bench_loads
xck ckin DIV8 VDDLO 0 sg13g2_inv_1
inz LOP LON trrandom(2 20p 0 1.17u 0)
* KLU: the sparse solver for this transient (no .noise here)
.options klu

.control
set num_threads=1
save v(lop) v(lon) v(vdd) i(vsup)
* the noise current starts the VCO; at 250 ns, with the VCO long settled (start-up bench: t90 about
* 100 ns at typical), it is switched off: its 20 ps steps are breakpoints that set a third of the
* solver's points, and nothing after start-up depends on it
stop when time > 250n
tran 5p 400n 0 5p
alter @inz[pwl] = [ 0 0 1 0 ]
delete all
resume
let pw = -v(vdd)*i(vsup)
meas tran pavg avg pw from=300n to=400n
meas tran idd avg i(vsup) from=300n to=400n
let vd = v(lop) - v(lon)
meas tran vpp pp vd from=300n to=400n
let p_mw = pavg*1e3
let idd_ma = -idd*1e3
echo "p_mw = $&p_mw"
echo "idd_ma = $&idd_ma"
echo "swing_vpp = $&vpp"
.endc
.end
