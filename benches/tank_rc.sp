Hurvo tank_rc: the passive tank's loss on the core's rc extraction against its capacitance-only one
* ----------------------------------------------------------------------------
* tank_rc.sp: the deck of the tank_rc bench (benches/core_rc.py tank fills the @...@ fields)
* ----------------------------------------------------------------------------
* Two passive tanks side by side in one deck (they share only ground): the core with its gain cell
* off (IREF 10 nA, as benches/sweep.py runs it: every bias node keeps a defined DC state) and the
* coil across LOP and LON, nothing else; band 0, and VTUNE at @VTS@ V, one .ac each
* (benches/core_rc.py TANK_VTS says why).
*   _pr on the core's rc extraction (hurvo_core, from the sign-off)
*   _pc on the rc netlist with its wiring resistors divided by 10 (hurvo_core_rs, layout/rc_scaled.py):
*       the same devices and capacitance; benches/core_rc.py extrapolates what the whole wiring adds
* Each has its own supply, reference and 1 A differential AC current into its tank (Y = I / (V(LOP) -
* V(LON))). No .op of its own: each .ac solves its operating point, and a failed one ends the run
* (benches/core_rc.py reads the log).
.include @HEADER@
.include @NETLIST@
.include @CNETLIST@

vdd_pr VDD_pr 0 dc {vdd}
iref_pr IREF_pr 0 dc 10n
vt_pr VTUNE_pr 0 dc @VT_LO@
xcore_pr LOP_pr LON_pr VTUNE_pr 0 0 IREF_pr 0 0 VDD_pr 0 hurvo_core
xcoil_pr LOP_pr LON_pr hurvo_coil
iac_pr LON_pr LOP_pr dc 0 ac 1

vdd_pc VDD_pc 0 dc {vdd}
iref_pc IREF_pc 0 dc 10n
vt_pc VTUNE_pc 0 dc @VT_LO@
xcore_pc LOP_pc LON_pc VTUNE_pc 0 0 IREF_pc 0 0 VDD_pc 0 hurvo_core_rs
xcoil_pc LOP_pc LON_pc hurvo_coil
iac_pc LON_pc LOP_pc dc 0 ac 1

* The operating point starts at gmin stepping (noopiter): the plain Newton iteration from the
* starting values never converged on the rc netlist (3,000 MOS, 17,000 resistors), and its failed
* iterations took half the .op's time (typical, one rc core: 36 s with it, 18 s without; the same
* point). Gmin and source stepping stay as they are, and a point that they cannot find still fails.
.option noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* VTUNE at each setting that the bench names
foreach vt @VTS@
  alter vt_pr dc = $vt
  alter vt_pc dc = $vt
  ac lin @NPTS@ @FSTART@ @FSTOP@
  let yr_pr = real(1/(v(lop_pr) - v(lon_pr)))
  let yi_pr = imag(1/(v(lop_pr) - v(lon_pr)))
  let yr_pc = real(1/(v(lop_pc) - v(lon_pc)))
  let yi_pc = imag(1/(v(lop_pc) - v(lon_pc)))
  wrdata @OUT@.$vt yr_pr yi_pr yr_pc yi_pc
  rusage time
end
.endc
.end
