* ratings_core.spice: a small block for the device-voltage measurement's tests (hand-written)
* A leaf instantiated in a block, a kit MOS split over a continuation line, a kit resistor, a node
* on ground by name, parameters and comments in the places that the netlisters put them.
.subckt leaf a b c vss
* one NMOS of the leaf
XM1 a b c vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

.subckt blk P N G VDD VSS
xl1 P G nb VSS leaf
XMP N G VDD VDD sg13_lv_pmos w=2u
+ l=0.13u ng=1 m=1
XR P N VSS rppd w=0.5e-6 l=57e-6 m=1 b=0
xmt nb G 0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; the source on ground
.ends blk
