Hurvo core_rc: core_gm, the supply loop's drops and the supply current on the core's rc extraction
* ----------------------------------------------------------------------------
* core_rc.sp: the deck of the core_rc bench (benches/core_rc.py gm fills the @...@ fields)
* ----------------------------------------------------------------------------
* Two circuits side by side in one deck (they share only ground), at core_gm's setting: band 0,
* VTUNE 0.55 V behind the loop filter's last pole (2 kOhm, 20 pF), IREF 50 uA, PON1 = PON2 = 0 (the
* settled state), the coil across LOP and LON, and the real loads that hang on the tank, as in the
* macro (spice/hurvo.spice) and on its bench (benches/loads.spice): the test buffer on LOP and its
* dummy on LON (hurvo_buf, TEST_EN high), the detector (hurvo_det) with the tester's 10 pF on DET and
* DETREF, the top level's estimated wires (spice/wireloads.spice) and the LO stand-ins (one hurvo_buf
* a node on their own supply VDDLO). The configuration lists the core alone as a cell, so the deck
* includes the loads' leaf netlists from build/xschem/ (`make netlist`).
* TEST_EN high: the test buffer and its dummy take the larger loss (their differential conductance at
* f0 was 35.1 / 38.4 / 37.6 uS with the header on against 10.5 / 11.0 / 11.6 uS off, slow / typical /
* fast, on the capacitance-only core), and the detector, wires and stand-ins do not depend on it.
* The divider is left out and the buffer's output carries 3.8 fF in its place: with TEST_EN high and
* its clock held by the buffer's DC output, hurvo_div8 has no reliable DC state (its TSPC nodes rest
* on leakage; at slow its operating point failed, docs/design-notes.md). 3.8 fF is the largest
* capacitance seen at its clock pin by .ac at 2.2 to 2.6 GHz over the corners.
* core_gm = (G_coil - G_on) / G_coil at f0, where Im(Y) rises through zero: G_on = Re(Y) there is the
* coil's loss plus the core's own net conductance plus the loads' loss; G_coil = Re(Y) of a copy of
* the coil alone. Each load's loss at f0 is Re(V conj(I)) at its two nodes over |V(LOP) - V(LON)|^2.
*   _r  on the core's rc extraction (hurvo_core, from the sign-off): core_gm, the operating point's
*       drops in the tail mirror's loop, and the core's supply current (vmr, between the supply and
*       the core's VDD pin alone; the loads have their own feed from vdd_r).
*   _c  on the capacitance-only extraction (hurvo_core_c: the macro's netlist under another name):
*       the core's supply current with the same deck and bias, and core_gm on c beside the rc one.
* Each circuit has its own supply, reference and 1 A differential AC current into its tank (Y = I /
* (V(LOP) - V(LON))); a copy of the coil alone on 1 V AC gives the coil's loss. The .op is the
* operating point of the drops and currents; the .ac solves the same point again. A failed .op ends
* the run (benches/core_rc.py reads the log): it is never replaced by a transient one.
.include @HEADER@
.include @NETLIST@
.include @CNETLIST@
.include @ROOT@/build/xschem/hurvo_buf.spice
.include @ROOT@/build/xschem/hurvo_det.spice
.include @ROOT@/spice/wireloads.spice
.include @ROOT@/benches/loads.spice

* on rc, each load behind its own 0 V source from the tank (for its loss)
vdd_r VDD_r 0 dc {vdd}
vmr VDD_r VDDC_r 0
vlo_r VDDLO_r 0 dc {vdd}
vten_r TEST_EN_r 0 dc {vdd}
iref_r IREF_r 0 dc 50u
vts_r vts_r 0 dc 0.55
xcore_r LOP_r LON_r VTUNE_r 0 0 IREF_r 0 0 VDDC_r 0 hurvo_core
xcoil_r LOP_r LON_r hurvo_coil
vmbp_r LOP_r lbp_r 0
vmbn_r LON_r lbn_r 0
xbuf_r lbp_r bufo_r TEST_EN_r VDD_r 0 hurvo_buf
xbufd_r lbn_r bufod_r TEST_EN_r VDD_r 0 hurvo_buf
cdiv_r bufo_r 0 3.8f
vmdp_r LOP_r ldp_r 0
vmdn_r LON_r ldn_r 0
xdet_r ldp_r ldn_r DET_r DETREF_r VDD_r 0 hurvo_det
xwl_r LOP_r LON_r bufo_r 0 DET_r DETREF_r 0 hurvo_top_wl
vmlp_r LOP_r llp_r 0
vmln_r LON_r lln_r 0
xld_r llp_r lln_r DET_r DETREF_r VTUNE_r vts_r VDDLO_r 0 hurvo_bench_loads
iac_r LON_r LOP_r dc 0 ac 1

* the same on the capacitance-only extraction
vdd_c VDD_c 0 dc {vdd}
vmc VDD_c VDDC_c 0
vlo_c VDDLO_c 0 dc {vdd}
vten_c TEST_EN_c 0 dc {vdd}
iref_c IREF_c 0 dc 50u
vts_c vts_c 0 dc 0.55
xcore_c LOP_c LON_c VTUNE_c 0 0 IREF_c 0 0 VDDC_c 0 hurvo_core_c
xcoil_c LOP_c LON_c hurvo_coil
xbuf_c LOP_c bufo_c TEST_EN_c VDD_c 0 hurvo_buf
xbufd_c LON_c bufod_c TEST_EN_c VDD_c 0 hurvo_buf
cdiv_c bufo_c 0 3.8f
xdet_c LOP_c LON_c DET_c DETREF_c VDD_c 0 hurvo_det
xwl_c LOP_c LON_c bufo_c 0 DET_c DETREF_c 0 hurvo_top_wl
xld_c LOP_c LON_c DET_c DETREF_c VTUNE_c vts_c VDDLO_c 0 hurvo_bench_loads
iac_c LON_c LOP_c dc 0 ac 1

* the coil's copy, for its loss alone
vcoil cp 0 dc 0 ac 1
xcoil2 cp 0 hurvo_coil

* The operating point starts at gmin stepping (noopiter): the plain Newton iteration from the
* starting values never converged on the rc netlist (3,000 MOS, 17,000 resistors), and its failed
* iterations took half the .op's time (typical, one rc core: 36 s with it, 18 s without; the same
* point). Gmin and source stepping stay as they are, and a point that they cannot find still fails.
.option noopiter
.control
set num_threads=1
op
* the core's supply currents (A, from the supply into the core's VDD pin)
let icore_r = i(vmr)
let icore_c = i(vmc)
print icore_r icore_c
* the loop's device terminals on rc (benches/core_rc.py lists them)
@PROBES@
rusage time
ac lin @NPTS@ @FSTART@ @FSTOP@
let yr_r = real(1/(v(lop_r) - v(lon_r)))
let yi_r = imag(1/(v(lop_r) - v(lon_r)))
let yr_c = real(1/(v(lop_c) - v(lon_c)))
let yi_c = imag(1/(v(lop_c) - v(lon_c)))
let ycoil = real(-i(vcoil))
* the loads' loss on rc: Re(V conj(I)) at their two nodes over |V(LOP) - V(LON)|^2
let vpr = real(v(lop_r))
let vpi = imag(v(lop_r))
let vnr = real(v(lon_r))
let vni = imag(v(lon_r))
let vd2 = (vpr - vnr)^2 + (vpi - vni)^2
let gbuf = (vpr*real(i(vmbp_r)) + vpi*imag(i(vmbp_r)) + vnr*real(i(vmbn_r)) + vni*imag(i(vmbn_r)))/vd2
let gdet = (vpr*real(i(vmdp_r)) + vpi*imag(i(vmdp_r)) + vnr*real(i(vmdn_r)) + vni*imag(i(vmdn_r)))/vd2
let glo = (vpr*real(i(vmlp_r)) + vpi*imag(i(vmlp_r)) + vnr*real(i(vmln_r)) + vni*imag(i(vmln_r)))/vd2
let gloads = gbuf + gdet + glo
set wr_singlescale
set wr_vecnames
wrdata @OUT@ yr_r yi_r yr_c yi_c ycoil gloads
rusage time
.endc
.end
