* ----------------------------------------------------------------------------
* hurvo.spice: the whole macro, hand-written above the blocks
* ----------------------------------------------------------------------------
* Blocks:
*   hurvo_core  drawn core: gain cell, varactors, band bits, tail mirror with fast settle, turbo source
*   hurvo_seq   power-on settle sequencer (outside the drawn core): PON1, PON2 to the core's tail
*   hurvo_coil  lumped tank coil (models/coil.spice), outside the drawn core
*   hurvo_buf   test buffer on LOP feeding the divider, and its matching dummy on LON (output unloaded)
*   hurvo_div8  divide-by-8 (three TSPC stages) to the DIV8 pin
*   hurvo_det   source-coupled amplitude detector to the DET and DETREF test pins
* Estimated wire loads of this level come from spice/wireloads.spice (hurvo_top_wl), which benches
* include while the blocks are schematic.
*
* Pins: VDD VSS supply; IREF (bench sinks 50 uA); VTUNE 0.2..0.9 V; BAND1 BAND0 (a 1 removes that
* bit's capacitor); LOP LON tank nodes (the LO); DET DETREF detector and its zero-swing replica;
* TEST_EN powers the test buffer; DIV8 = f0/8 to the test counter.
.subckt hurvo VDD VSS IREF VTUNE BAND1 BAND0 LOP LON DET DETREF TEST_EN DIV8
xcore LOP LON VTUNE BAND1 BAND0 IREF pon1 pon2 VDD VSS hurvo_core
xseq  IREF pon1 pon2 VDD VSS hurvo_seq
xcoil LOP LON hurvo_coil
xbuf  LOP bufo  TEST_EN VDD VSS hurvo_buf
xbufd LON bufod TEST_EN VDD VSS hurvo_buf
xdiv  bufo DIV8 TEST_EN VDD VSS hurvo_div8
xdet  LOP LON DET DETREF VDD VSS hurvo_det
xwl   LOP LON bufo DIV8 DET DETREF VSS hurvo_top_wl
.ends hurvo
