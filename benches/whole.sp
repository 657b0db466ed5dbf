Hurvo whole circuit: VCO, test buffer, divide-by-8 and the test counter in d_cosim, centre setting
* ----------------------------------------------------------------------------
* whole.sp: the whole macro in its production test, one run
* ----------------------------------------------------------------------------
* Steps:
*   1. VDD ramps from 0 in 20 ns through the package's 0.2 Ohm; RST_N falls at 1 ns and rises at
*      20 ns; the tank's own noise current starts the VCO and is switched off at 250 ns.
*   2. The counter waits 26 CLK50 cycles, counts DIV8 edges over 20 cycles (about 545 to 945 ns)
*      and raises DONE at about 986 ns; the run ends at 1 us.
*   3. Measures: CODE 5 ns after DONE rises; f0 from 800 differential zero crossings from 560 ns;
*      the swing over 560 to 940 ns; the tail mirror's gate and the supply current at the window's
*      open and close.
* The macro as the chip uses it in production test: band 2 (BAND1 = 1, BAND0 = 0), VTUNE 0.55 V
* through the loop filter's last pole (2 kOhm, 20 pF), IREF sunk by the bench (50 uA), TEST_EN
* high, the LO stand-ins on LOP and LON, the tester's 10 pF on DET and DETREF, and DIV8 into the
* counter's clock pin (the kit's sg13g2_inv_1), whose output enters hurvo_test (Icarus, d_cosim)
* through an adc_bridge.
* Figures: code (CODE once DONE is high), f0_mhz (the tank's own frequency inside the window),
* code_err_counts = code - f0 x 50 ns, swing_vpp (differential peak to peak inside the window),
* and the tail mirror's gate shift and the supply current at the window's open and close (the
* power-on settle must be over before the window opens).
.include "$ROOT/spice/wireloads.spice"
.include "$ROOT/spice/hurvo_div8.spice"
.include "$ROOT/spice/hurvo.spice"
.include "$ROOT/benches/loads.spice"

* supply: ramps 0 to VDD in 20 ns through the package's 0.2 Ohm; the LO stand-ins' own supply
vsup vsp 0 pwl(0 0 20n {vdd})
rsup vsp VDD 0.2
vlo VDDLO 0 pwl(0 0 20n {vdd})
* bench pins: IREF sunk from the pin, VTUNE source behind the loop filter's last pole, static pins
* driven through 1 kOhm from the ramping supply
iref IREF 0 dc 50u
vts VTSRC 0 dc 0.55
rb1 vsp BAND1 1k
rb0 BAND0 0 1k
rte vsp TEST_EN 1k
xdut VDD 0 IREF VTUNE BAND1 BAND0 LOP LON DET DETREF TEST_EN DIV8 hurvo
xld LOP LON DET DETREF VTUNE VTSRC VDDLO 0 hurvo_bench_loads
* the tank's own noise current, 4kT/Rp at Rp = 300 Ohm (seeded; 20 ps steps, sigma 1.17 uA)
inz LOP LON trrandom(2 20p 0 1.17u 0)

* the test counter: its clock pin (kit inverter) on DIV8, then Icarus through d_cosim
xck ckin DIV8 VDD 0 sg13g2_inv_1
vhalf vhalf 0 {vdd/2}
* tester: 50 MHz clock with 0.5 ns edges through 50 Ohm; RST_N idles high, falls at 1 ns (the
* reset asserted while VDD ramps) and rises at 20 ns. The falling edge matters: the logic in
* d_cosim sees a level that is low from t = 0 as no event, and the DIV8 domain, whose reset
* synchroniser also takes DIV8 edges, would then start unknown if DIV8 first rises after 20 ns
vclk clks 0 pulse(0 {vdd} 5n 0.5n 0.5n 9.5n 20n)
rclk clks clk50 50
vrst rsts 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 20n 0 20.5n {vdd})
rrst rsts rstn 50
aadc [clk50 rstn ckin] [clk50_d rstn_d ckin_d] adc_thr
.model adc_thr adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
atest [clk50_d rstn_d ckin_d] [c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d done_d] hurvo_test_cosim
.model hurvo_test_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/hurvo_test.vvp"])
adac [c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d done_d] [c7 c6 c5 c4 c3 c2 c1 c0 done] dac_rail
.model dac_rail dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* KLU: the sparse solver for this transient (no .noise here)
.options klu

.control
set num_threads=1
save v(lop) v(lon) v(vhalf) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(done) i(vsup) v(xdut.xcore.pg)
* the noise current starts the VCO; at 250 ns, more than 100 ns past the slowest start-up seen on
* the start-up bench, it is switched off (its 20 ps steps are breakpoints that set a third of the
* solver's points, and a noiseless transient gains nothing from it once the VCO runs)
stop when time > 250n
* The trapezoidal rule, and the truncation-error tolerance trtol at ngspice's default 7 as in every
* bench without XSPICE devices: ngspice lowers it to 1 wherever an XSPICE 'A' device is present,
* for the code models' own integration, and the bridges and d_cosim here hold none. In a 300 ns cut
* of this deck (typical, no noise source) that takes 115,635 iterations against 260,695 for gear at
* trtol 1, and reads f0 0.16 % below a run at a 1 ps step (gear at trtol 1 with the noise source:
* 0.04 % below); CODE counts the cycles of the same simulated waveform whose f0 it is compared with.
option method=trap
set xtrtol=7
tran 10p 1u
alter @inz[pwl] = [ 0 0 1 0 ]
delete all
resume
let vd = v(lop) - v(lon)
* the tank's frequency inside the counting window: 800 whole cycles from 560 ns
meas tran t_a when vd=0 rise=1 td=560n
meas tran t_b when vd=0 rise=801 td=560n
let f0_mhz = 800/(t_b - t_a)/1e6
meas tran swing_vpp pp vd from=560n to=940n
meas tran t_done when v(done)=v(vhalf) rise=1
* CODE read 5 ns after DONE rises (DONE must rise inside the run, about 985 ns)
let t_read = t_done + 5n
meas tran b7 find v(c7) at=$&t_read
meas tran b6 find v(c6) at=$&t_read
meas tran b5 find v(c5) at=$&t_read
meas tran b4 find v(c4) at=$&t_read
meas tran b3 find v(c3) at=$&t_read
meas tran b2 find v(c2) at=$&t_read
meas tran b1 find v(c1) at=$&t_read
meas tran b0 find v(c0) at=$&t_read
let thr = v(vhalf)[0]
let code = 128*(b7 gt thr) + 64*(b6 gt thr) + 32*(b5 gt thr) + 16*(b4 gt thr) + 8*(b3 gt thr) + 4*(b2 gt thr) + 2*(b1 gt thr) + (b0 gt thr)
let code_err_counts = code + 0*t_done - f0_mhz*1e6*50e-9
* the tail mirror's gate and the supply current at the window's open and close (the settle is over)
meas tran vg_open avg v(xdut.xcore.pg) from=540n to=560n
meas tran vg_close avg v(xdut.xcore.pg) from=925n to=945n
meas tran idd_open avg i(vsup) from=540n to=560n
meas tran idd_close avg i(vsup) from=925n to=945n
let idd_open_ma = -idd_open*1e3
let idd_close_ma = -idd_close*1e3
let tailg_shift_mv = (vg_close - vg_open)*1e3
echo "code = $&code"
echo "f0_mhz = $&f0_mhz"
echo "code_err_counts = $&code_err_counts"
echo "swing_vpp = $&swing_vpp"
echo "idd_open_ma = $&idd_open_ma"
echo "idd_close_ma = $&idd_close_ma"
echo "tailg_shift_mv = $&tailg_shift_mv"
.endc
.end
