* Hurvo: estimated wire loads of the drawn core, as plain capacitors to VSS.
* They stand for the routing of the core while it is a schematic; hurvo_core.spice instantiates them on
* its nets, so every bench includes this file (before hurvo_core.spice) while the core is schematic.
* Once the core is drawn and extracted, the extraction carries the real wiring and these go away.

* Tank nodes: LOP and LON run from the gain cell across the varactor and band-bit rows to the coil
* ports, about 150 um of wide Metal5/TopMetal each: 25 fF per node.
.subckt hurvo_wl_tank P N VSS
C1 P VSS 25f
C2 N VSS 25f
.ends hurvo_wl_tank

* A bias net inside the core (tail node, mirror gate, mirror reference, tuning line): 5 fF.
.subckt hurvo_wl_node A VSS
C1 A VSS 5f
.ends hurvo_wl_node

* The macro's level above the core (spice/hurvo.spice): the tank nodes run on to the test buffer
* and the detector, about 60 um each (10 fF); the buffer's output to the divider 20 um (3 fF);
* DIV8, DET and DETREF to the macro's pins, about 100 um each (15 fF).
.subckt hurvo_top_wl LOP LON BUFO DIV8 DET DETREF VSS
C1 LOP VSS 10f
C2 LON VSS 10f
C3 BUFO VSS 3f
C4 DIV8 VSS 15f
C5 DET VSS 15f
C6 DETREF VSS 15f
.ends hurvo_top_wl
