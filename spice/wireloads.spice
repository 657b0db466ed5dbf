* ----------------------------------------------------------------------------
* wireloads.spice: estimated wire loads of the level above the core
* ----------------------------------------------------------------------------
* The level is spice/hurvo.spice; its loads are plain capacitors to VSS, while it is not drawn.
* The drawn core carries its own wiring in its extraction (layout/hurvo_core.tcl), so it has no
* estimate here.

* The tank nodes run on to the test buffer and the detector, about 60 um each (10 fF); the buffer's
* output to the divider 20 um (3 fF); DIV8, DET and DETREF to the macro's pins, about 100 um each
* (15 fF).
.subckt hurvo_top_wl LOP LON BUFO DIV8 DET DETREF VSS
C1 LOP VSS 10f
C2 LON VSS 10f
C3 BUFO VSS 3f
C4 DIV8 VSS 15f
C5 DET VSS 15f
C6 DETREF VSS 15f
.ends hurvo_top_wl
