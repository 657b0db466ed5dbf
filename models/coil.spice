* ----------------------------------------------------------------------------
* coil.spice: lumped model of the tank's differential spiral coil
* ----------------------------------------------------------------------------
* Outside the drawn core.
* L = 2.5 nH differential; series R = 3.83 Ohm gives Q = w L / R = 10.0 at 2.44 GHz
* (Q rises with frequency as w L / R); 30 fF winding capacitance across the ends.
* The kit has no inductor model, so this stands as the coil in every bench.
.subckt hurvo_coil P N
L1 P m {2.5n}
R1 m N 3.83
C1 P N 30f
.ends hurvo_coil
