* ----------------------------------------------------------------------------
* loads.spice: the benches' surroundings of the macro
* ----------------------------------------------------------------------------
* Bench surroundings of the hurvo macro, shared by the benches (not part of the IP).
*   - the radio's LO buffer stand-in on each tank node: one more hurvo_buf each, on its own bench
*     supply VDDLO, so that its current is not counted in the macro's power;
*   - the tester's 10 pF on DET and DETREF;
*   - the loop filter's last pole on VTUNE: 2 kOhm from the bench's tuning source with 20 pF at the pin;
*   - hurvo_bench_iref, the reference output on IREF of the benches that run .noise (below).
.subckt hurvo_bench_loads LOP LON DET DETREF VTUNE VTSRC VDDLO VSS
xlop LOP lobp VDDLO VDDLO VSS hurvo_buf
xlon LON lobn VDDLO VDDLO VSS hurvo_buf
cdet DET VSS 10p
cdref DETREF VSS 10p
rvt VTSRC VTUNE 2k
cvt VTUNE VSS 20p
.ends hurvo_bench_loads

* The bench's reference output on IREF for the benches that run .noise: the sweep, and through it the
* model bench's Leeson point (both take their pins from benches/macro.py PINS), so that the phase-noise
* estimate sees a real device's noise on IREF in place of an ideal source's none. A cascoded NMOS
* mirror of the kit, as the chip's bias block would hand the macro its 50 uA, fed at IN from the
* bench's ideal 50 uA; OUT sinks the copy from IREF. Its DC output is within 1 % of 50 uA at the IREF
* pin's voltage (0.57 V slow to 0.97 V fast) at every corner (the sweep prints it a point: 50.09,
* 50.00 and 50.27 uA at typical, slow and fast); its output noise is about 2.9 pA/rtHz at 1 MHz.
* The transient and gm benches (whole, power, startup, startup_gm, core_gm, selfbias) keep their ideal
* source: their figures are noiseless transients or DC/AC, and a bench mirror's mismatch would add
* to startup_gm's 40 samples.
.subckt hurvo_bench_iref IN OUT VSS
* RC: rppd 0.5 x 8 um, about 4.2 kOhm: 0.21 V at 50 uA between the cascodes' gates (IN) and the
*     mirror's (G) puts each mirror device's drain at 0.33 to 0.40 V (a self-biased cascode, no
*     second bias); at slow the output stays within 0.3 % down to 0.15 V below the IREF pin's voltage
xrc IN G VSS rppd w=0.5e-6 l=8e-6 m=1 b=0
* M1, M2: 10 um / 4 um (2 fingers), Vgs 0.54 to 0.57 V: moderate to strong inversion for matching
*     and a low gm (its noise goes as gm); L 4 um for flicker noise (flicker meets white noise near
*     200 kHz) and output resistance; the input's noise is mirrored into OUT beside the output's own
xm1 A G VSS VSS sg13_lv_nmos w=10u l=4u ng=2
xm2 B G VSS VSS sg13_lv_nmos w=10u l=4u ng=2
* M3, M4: 20 um / 1 um (4 fingers): cascodes that hold M2's drain within 0.03 V of M1's over the
*     IREF pin's range, for the 1 % (a plain mirror at L 4 um read 2.7 % high at typical and 4.4 %
*     at fast from the drain voltages alone); M1 and M2 degenerate their noise
xm3 G IN A VSS sg13_lv_nmos w=20u l=1u ng=4
xm4 OUT IN B VSS sg13_lv_nmos w=20u l=1u ng=4
.ends hurvo_bench_iref
