Hurvo selfbias: start-up of the power-on sequencer, the test buffer, the detector and the tail settle from a VDD ramp
* ----------------------------------------------------------------------------
* selfbias.sp: power-on start-up of the self-biased blocks
* ----------------------------------------------------------------------------
* Steps:
*   1. Run 1: VDD ramps 0 to VDD in 20 ns, IREF from t = 0, 600 ns with the tank damped (VCO held off).
*   2. Run 2: the same with IREF 300 ns after the ramp starts, 800 ns.
*   3. Measures of each run: the sequencer's phases PON1 and PON2, each block's supply current
*      against its copy on a steady supply, DETREF, and the tail mirror's gate settle.
*
* The macro's blocks wired as in spice/hurvo.spice (drawn core, hurvo_seq, coil, hurvo_buf on LOP
* feeding hurvo_div8 and its dummy on LON, hurvo_det, wire loads), each block's supply through its
* own 0 V ammeter from the macro's VDD. Centre setting as in the whole bench: band 2, VTUNE 0.55 V
* behind the loop filter's last pole, TEST_EN high, the LO stand-ins and the tester's 10 pF loads.
* VDD ramps 0 to VDD in 20 ns (reaches 90 % at 18 ns) through the package's 0.2 Ohm; IREF sinks
* 50 uA from t = 0. A second run (IREF late) brings IREF 300 ns after the ramp starts.
*
* Bias, not oscillation: 30 Ohm across the tank (10 x the loaded tank's loss of 1/300 Ohm, against
* a start-up ratio of a few) holds the VCO off (under 1 uV of swing at every corner), so that each
* bias is seen alone and the run takes minutes, not the quarter-hour of a 2.4 GHz transient. The oscillating
* start-up is the startup and whole benches' (t90, the tail at the counting window).
*
* DC references: a copy of hurvo_buf and one of hurvo_det on a steady bench supply from t = 0,
* inputs on a 0.55 V bench source. Both blocks take the tank through cap_cmim, so their DC state
* does not depend on the core: each copy holds its block's DC operating point at this corner,
* computed in the transient's own initial point. (A .op of the whole macro in these surroundings
* fails gmin and source stepping at slow, so it cannot be the reference.)
*
* The tail's settle drive is not a feedback amplifier (hurvo_tail, PON1): the replica MRP is a
* diode (a 1/gm conductance) fed by a current copy (MNS), and the T switch joins it to the mirror
* gate PG, so the network that PON1 drives is conductances and capacitors, with real poles only.
* Two loops close through active devices, both weak (hand estimates at typical): PG -> RF
* (120 kOhm) -> RB (1/gm of MRB, about 0.7 kOhm) -> MC2 -> MND -> MNS -> y = PG, gain about
* 1/(gm_MRB RF) x 32/40 = +0.005 (positive, far below 1); and MT's gate-drain overlap (about 1 pF
* against 210 pF on PG) from the tail node, a Miller path of about -0.01. During PON2 the diode MRB alone drives PG through the bypass switch.
* So the drive's stability is shown by its step response: the undershoot of PG below its settled
* value, as a fraction of the step that the settle makes (tail_overshoot_pct).
*
* Figures (times in ns from the start of the VDD ramp unless named; "settle" = the last time the
* quantity is outside its band):
*   seq_pon1_start_ns, seq_pon1_width_ns, seq_pon2_width_ns, seq_pon2_end_ns: PON1 and PON2 at VDD/2
*   seq_pon1_pulses, seq_pon2_pulses: rising edges of each phase (each run)
*   seq_pon_final_mv: the larger |V(PON1)|, |V(PON2)| over the last 50 ns (each run)
*   seq_pon_idle_mv: the same from 40 ns (VDD up) until IREF arrives (late run); seq_late_pon1_start_ns and
*     seq_late_pon2_end_ns: from IREF's arrival (late run)
*   buf_settle_ns (each buffer): supply current within 2 % of the reference copy's
*   buf_err_pct (each buffer), det_err_pct: supply current over the last 50 ns against the copy's
*   det_settle_ns: the detector's supply current within 2 % of the copy's
*   detref_settle_ns: V(DETREF) within 2 mV of the copy's (the zero-swing pin behind 10 pF)
*   tail_overshoot_pct: PG's undershoot below its value over the last 20 ns, in % of its step
*   tail_settle_ns: PG within 1 mV (about 3 % of the tail current) of its value over the last 20 ns
*   tail_gate_offset_mv: V(PG) - V(RB) over the last 20 ns (the filter holds PG; RB is its target)
.include "$ROOT/spice/wireloads.spice"
.include "$ROOT/spice/hurvo_div8.spice"
.include "$ROOT/benches/loads.spice"

.param late=0 tir=300n
* supply through the package, the LO stand-ins' own supply
vsup vsp 0 pwl(0 0 20n {vdd})
rsup vsp VDD 0.2
vlo VDDLO 0 pwl(0 0 20n {vdd})
* bench pins: IREF sunk from the pin (present from t = 0, or from tir in the late run)
iref IREF 0 pwl(0 {50u*(1-late)} {tir} {50u*(1-late)} {tir+2n} 50u)
vts VTSRC 0 dc 0.55
rb1 vsp BAND1 1k
rb0 BAND0 0 1k
rte vsp TEST_EN 1k

* the macro (spice/hurvo.spice), one ammeter a block
vacore VDD vdd_core 0
vaseq VDD vdd_seq 0
vabuf VDD vdd_buf 0
vabufd VDD vdd_bufd 0
vadiv VDD vdd_div 0
vadet VDD vdd_det 0
xcore LOP LON VTUNE BAND1 BAND0 IREF pon1 pon2 vdd_core 0 hurvo_core
xseq  IREF pon1 pon2 vdd_seq 0 hurvo_seq
xcoil LOP LON hurvo_coil
xbuf  LOP bufo  TEST_EN vdd_buf 0 hurvo_buf
xbufd LON bufod TEST_EN vdd_bufd 0 hurvo_buf
xdiv  bufo DIV8 TEST_EN vdd_div 0 hurvo_div8
xdet  LOP LON DET DETREF vdd_det 0 hurvo_det
xwl   LOP LON bufo DIV8 DET DETREF 0 hurvo_top_wl
* surroundings: LO stand-ins, tester loads, loop filter pole; the counter's clock pin on DIV8
xld LOP LON DET DETREF VTUNE VTSRC VDDLO 0 hurvo_bench_loads
xck ckin DIV8 VDDLO 0 sg13g2_inv_1
* holds the VCO off (see above)
rdamp LOP LON 30

* DC references on a steady supply
vrefb vddrb 0 dc {vdd}
vrefd vddrd 0 dc {vdd}
vcmr cmr 0 dc 0.55
xbufr cmr bufr vddrb vddrb 0 hurvo_buf
xdetr cmr cmr detr detrr vddrd 0 hurvo_det
cdr1 detr 0 10p
cdr2 detrr 0 10p

* KLU: the sparse solver for these transients (no .noise here)
.options klu

.control
set num_threads=1
save v(vsp) v(pon1) v(pon2) i(vabuf) i(vabufd) i(vadet) i(vrefb) i(vrefd) v(detref) v(detrr) v(xcore.pg) v(xcore.rb) v(vtune)

* ---- run 1: IREF present from t = 0 ----
tran 100p 600n
let n = length(time)
let idx = vector(n)
let tend = time[n-1]
let vf = v(vsp)[n-1]
let vh = vf/2
* the references draw from their sources (negative branch current)
let ib_ref = -i(vrefb)
let id_ref = -i(vrefd)
meas tran buf_ref_a avg ib_ref from=0 to=600n
meas tran det_ref_a avg id_ref from=0 to=600n
meas tran detref_ref_v avg v(detrr) from=0 to=600n
* PON1 and PON2: first and last sample above VDD/2 (the run's length where there is none), the
* width between them, and the count of rising edges
foreach p pon1 pon2
  let e = v($p) gt vh
  let anyhi = vecmax(e)
  let kl = vecmax(e*idx)
  let kf = vecmin(e*idx + (1-e)*(n-1))
  let ton_$p = time[kf]*1e9
  let toff_$p = anyhi*time[kl]*1e9 + (1-anyhi)*tend*1e9
  let w_$p = abs(anyhi*(toff_$p - ton_$p))
  let de = e[1,n-1] - e[0,n-2]
  let r_$p = floor(mean(de gt 0.5)*(n-1) + 0.5)
  let a_$p = abs(v($p))
  meas tran fmax_$p max a_$p from=550n to=600n
end
let pon_final_mv = 1e3*((fmax_pon1 gt fmax_pon2)*fmax_pon1 + (fmax_pon1 le fmax_pon2)*fmax_pon2)
echo "seq_pon1_start_ns = $&ton_pon1"
echo "seq_pon1_width_ns = $&w_pon1"
echo "seq_pon2_width_ns = $&w_pon2"
echo "seq_pon2_end_ns = $&toff_pon2"
echo "seq_pon1_pulses = $&r_pon1"
echo "seq_pon2_pulses = $&r_pon2"
echo "seq_pon_final_mv = $&pon_final_mv"
* buffers and detector against their references
foreach q vabuf vabufd
  let e = abs(i($q) - buf_ref_a) gt 0.02*buf_ref_a
  let ts = time[vecmax(e*idx)]*1e9
  meas tran iend avg i($q) from=550n to=600n
  let err = 100*abs(iend - buf_ref_a)/buf_ref_a
  echo "buf_settle_ns = $&ts"
  echo "buf_err_pct = $&err"
end
let e = abs(i(vadet) - det_ref_a) gt 0.02*det_ref_a
let ts = time[vecmax(e*idx)]*1e9
meas tran iend avg i(vadet) from=550n to=600n
let err = 100*abs(iend - det_ref_a)/det_ref_a
echo "det_settle_ns = $&ts"
echo "det_err_pct = $&err"
let e = abs(v(detref) - detref_ref_v) gt 2m
let ts = time[vecmax(e*idx)]*1e9
echo "detref_settle_ns = $&ts"
* tail: step response of the mirror gate from PON1's start
meas tran pg_end avg v(xcore.pg) from=580n to=600n
meas tran rb_end avg v(xcore.rb) from=580n to=600n
let tp1 = ton_pon1*1e-9
meas tran pg_0 find v(xcore.pg) at=$&tp1
meas tran pg_min min v(xcore.pg) from=$&tp1 to=600n
let us = pg_end - pg_min
let tail_overshoot_pct = 100*(us gt 0)*us/(pg_0 - pg_end)
let e = abs(v(xcore.pg) - pg_end) gt 1m
let tail_settle_ns = time[vecmax(e*idx)]*1e9
let tail_gate_offset_mv = 1e3*(pg_end - rb_end)
echo "tail_overshoot_pct = $&tail_overshoot_pct"
echo "tail_settle_ns = $&tail_settle_ns"
echo "tail_gate_offset_mv = $&tail_gate_offset_mv"

* ---- run 2: IREF 300 ns after the ramp starts ----
alterparam late=1
reset
tran 100p 800n
let n = length(time)
let idx = vector(n)
let tend = time[n-1]
let vf = v(vsp)[n-1]
let vh = vf/2
* the same, from IREF's arrival
foreach p pon1 pon2
  let e = v($p) gt vh
  let anyhi = vecmax(e)
  let kl = vecmax(e*idx)
  let kf = vecmin(e*idx + (1-e)*(n-1))
  let ton_$p = time[kf]*1e9 - 300
  let toff_$p = anyhi*(time[kl]*1e9 - 300) + (1-anyhi)*(tend*1e9 - 300)
  let de = e[1,n-1] - e[0,n-2]
  let r_$p = floor(mean(de gt 0.5)*(n-1) + 0.5)
  let a_$p = abs(v($p))
  meas tran fmax_$p max a_$p from=750n to=800n
  meas tran imax_$p max a_$p from=40n to=300n
end
let pon_final_mv = 1e3*((fmax_pon1 gt fmax_pon2)*fmax_pon1 + (fmax_pon1 le fmax_pon2)*fmax_pon2)
let pon_idle_mv = 1e3*((imax_pon1 gt imax_pon2)*imax_pon1 + (imax_pon1 le imax_pon2)*imax_pon2)
echo "seq_late_pon1_start_ns = $&ton_pon1"
echo "seq_late_pon2_end_ns = $&toff_pon2"
echo "seq_pon1_pulses = $&r_pon1"
echo "seq_pon2_pulses = $&r_pon2"
echo "seq_pon_final_mv = $&pon_final_mv"
echo "seq_pon_idle_mv = $&pon_idle_mv"
.endc
.end
