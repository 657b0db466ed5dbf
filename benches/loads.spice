* Bench surroundings of the hurvo macro, shared by the benches (not part of the IP).
*   - the radio's LO buffer stand-in on each tank node: one more hurvo_buf each, on its own bench
*     supply VDDLO, so that its current is not counted in the macro's power;
*   - the tester's 10 pF on DET and DETREF;
*   - the loop filter's last pole on VTUNE: 2 kOhm from the bench's tuning source with 20 pF at the pin.
.subckt hurvo_bench_loads LOP LON DET DETREF VTUNE VTSRC VDDLO VSS
xlop LOP lobp VDDLO VDDLO VSS hurvo_buf
xlon LON lobn VDDLO VDDLO VSS hurvo_buf
cdet DET VSS 10p
cdref DETREF VSS 10p
rvt VTSRC VTUNE 2k
cvt VTUNE VSS 20p
.ends hurvo_bench_loads
