Hurvo test path: hurvo_buf -> hurvo_div8 -> counter clock pin (kit inverter) -> hurvo_test in d_cosim
* ----------------------------------------------------------------------------
* testpath.sp: buffer, divide-by-8 and counter from a tank stand-in
* ----------------------------------------------------------------------------
* Steps:
*   1. Supplies ramp from 0 in 1 ns (the TSPC latches start clean); a 2.44 GHz, 0.7 V peak sine
*      drives the buffer's input like a tank node; RST_N is released at 50 ns.
*   2. The counter counts DIV8 over its window; the run ends at 1.1 us.
*   3. Measures: CODE and DONE at 1.09 us, 8 x the DIV8 frequency over the window, and the
*      buffer's and the divider's supply currents over the window.
* The buffer's IN is driven through 300 Ohm into a parallel LC resonant at 2.44 GHz (1 pF), so the
* source impedance at f0 is 300 Ohm and the buffer's input capacitance detunes it as on the tank.
* hurvo_div8 drives the counter's clock pin (sg13g2_inv_1); its output enters hurvo_test through an
* adc_bridge.
* Figures: code (the counter's CODE when DONE is high), f_mhz (8 x the DIV8 frequency from its
* edges over the counting window), code_err_counts = code - f x 50 ns, done_flag, and the buffer's
* and the divider's supply currents averaged over the window.
.include "$ROOT/spice/hurvo_div8.spice"
* the kit's sg13g2_inv_1 comes from the configuration's spice.include

.param fin=2.44e9 vin_pk=0.7 vin_cm=0.55 rsrc=300 ctank=1e-12

* supplies: separate sources so that the buffer's and the divider's currents read apart
* (ramped from 0 so that the operating point is the unpowered one: the TSPC latches start clean)
VDDB vddb 0 pwl(0 0 1n {vdd})
VDDD vddd 0 pwl(0 0 1n {vdd})
VDDL vddl 0 pwl(0 0 1n {vdd})
VTEN ten 0 pwl(0 0 1n {vdd})
* the logic threshold, for the measures
VHALF vhalf 0 {vdd/2}

* tank-node stimulus
VCM cm 0 {vin_cm}
VSIG src cm sin(0 {vin_pk} {fin})
RSRC src lop {rsrc}
LTANK lop cm {1/(4*9.8696044*fin*fin*ctank)}
CTANK lop cm {ctank}

* test path
XBUF lop bout ten vddb 0 hurvo_buf
XDIV bout div8 ten vddd 0 hurvo_div8
XCK ckin div8 vddl 0 sg13g2_inv_1

* tester: 50 MHz clock with 0.5 ns edges (rising at 5 ns + k x 20 ns), RST_N released at 50 ns
VCLK clk50 0 pulse(0 {vdd} 5n 0.5n 0.5n 9.5n 20n)
VRST rstn 0 pwl(0 0 50n 0 50.5n {vdd})

* logic: adc_bridge into d_cosim (Icarus), dac_bridge back out for CODE and DONE
AADC [clk50 rstn ckin] [clk50_d rstn_d ckin_d] adc_thr
.model adc_thr adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
ATEST [clk50_d rstn_d ckin_d] [c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d done_d] hurvo_test_cosim
.model hurvo_test_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/hurvo_test.vvp"])
ADAC [c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d done_d] [c7 c6 c5 c4 c3 c2 c1 c0 done] dac_rail
.model dac_rail dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(div8) v(vhalf) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(done) i(VDDB) i(VDDD)
tran 5p 1.1u
* the counting window opens 26 CLK50 cycles after RST_N (565 ns) and closes at 965 ns
meas tran t_a when v(div8)=v(vhalf) rise=1 td=570n
meas tran t_b when v(div8)=v(vhalf) rise=101 td=570n
let f_mhz = 8*100/(t_b - t_a)/1e6
meas tran d_end find v(done) at=1.09u
meas tran b7 find v(c7) at=1.09u
meas tran b6 find v(c6) at=1.09u
meas tran b5 find v(c5) at=1.09u
meas tran b4 find v(c4) at=1.09u
meas tran b3 find v(c3) at=1.09u
meas tran b2 find v(c2) at=1.09u
meas tran b1 find v(c1) at=1.09u
meas tran b0 find v(c0) at=1.09u
let thr = v(vhalf)[0]
let done_flag = d_end gt thr
let code = 128*(b7 gt thr) + 64*(b6 gt thr) + 32*(b5 gt thr) + 16*(b4 gt thr) + 8*(b3 gt thr) + 4*(b2 gt thr) + 2*(b1 gt thr) + (b0 gt thr)
let code_err_counts = code - f_mhz*1e6*50e-9
meas tran ibuf avg i(VDDB) from=565n to=965n
meas tran idiv avg i(VDDD) from=565n to=965n
let ibuf_ma = -ibuf*1e3
let idiv_ma = -idiv*1e3
print done_flag code f_mhz code_err_counts ibuf_ma idiv_ma
.endc
.end
