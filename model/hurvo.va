// ----------------------------------------------------------------------------
// hurvo.va: behavioural model of the LC VCO macro, for OpenVAF
// ----------------------------------------------------------------------------
// The tank's resonance carries the frequency:
//   f0 = 1 / (2 pi sqrt(L C)),  C = C0 + CB0 (1 - b0) + CB1 (1 - b1) + Cvar(VTUNE)
// where a band bit at 1 removes its MIM capacitor (code 0 lowest band, 3 highest) and the MOS
// varactors fall from CV to 0 along a tanh C-V law centred at VC with width VW.
// The amplitude, the tank's loss and noise give Leeson's estimate at 1 MHz (OFFSET) and its FM
// terms (tuning-path noise through Kvco, tail noise through pushing). Parameters come from the
// model bench's fit at one corner (benches/model.py); the defaults are its fit at the typical corner
// (tt, 1.2 V, 27 C, extracted core).
//
// Use (ngspice 45): `pre_osdi build/model/hurvo.osdi` in .control, `.model hurvo_vco_m hurvo_vco
// [PARAM=value ...]` and `N1 vtune band1 band0 lop lon div8 vdd vss hurvo_vco_m`; figures are read
// as @n1[f0], @n1[kvco], @n1[pn] .... With VDD - VSS well below VON the VCO is stopped: the
// amplitude goes smoothly to 0 and DIV8 rests at VSS.
//
// Continuous time only: the phase is the integral of (f0 - FREF) on an internal node plus the
// reference phase FREF t, so the integrated node stays small against the solver's tolerances.

`include "constants.vams"
`include "disciplines.vams"

module hurvo_vco(VTUNE, BAND1, BAND0, LOP, LON, DIV8, VDD, VSS);
    inout VTUNE, BAND1, BAND0, LOP, LON, DIV8, VDD, VSS;
    electrical VTUNE, BAND1, BAND0, LOP, LON, DIV8, VDD, VSS;
    electrical dphi;    // phase deviation from FREF t, in cycles

    // ---- tank (differential values across the coil) ----
    parameter real L      = 2.5e-9      from (0:inf);     // coil inductance (models/coil.spice)
    parameter real C0     = 1.542e-12   from (0:inf);     // fixed capacitance: gain cell, wiring, trim MIM, band bits removed
    parameter real CB0    = 0.1044e-12  from [0:inf);     // band bit 0: on minus off
    parameter real CB1    = 0.2101e-12  from [0:inf);     // band bit 1: on minus off (two units)
    parameter real CV     = 0.2546e-12  from [0:inf);     // varactor swing from low to high VTUNE
    parameter real VC     = 0.399       from (-inf:inf);  // centre of the varactors' C-V transition
    parameter real VW     = 0.413       from (0:inf);     // width of the C-V transition (tanh)
    // ---- amplitude ----
    parameter real A0     = 0.820       from [0:inf);     // differential peak amplitude at VC (V)
    parameter real A1     = -0.0173     from (-inf:inf);  // its slope against VTUNE (V/V)
    parameter real VCM    = 0.398       from [0:inf);     // tank common mode above VSS (V)
    // ---- Leeson parameters ----
    parameter real Q      = 8.24        from (0:inf);     // loaded tank quality factor at f0
    parameter real RP     = 307.7       from (0:inf);     // tank parallel loss resistance at f0 (Ohm)
    parameter real F      = 5.30        from [1:inf);     // noise factor of the active part at mid-swing
    parameter real SVT    = 7.29e-9     from [0:inf);     // tuning-path noise at the varactors at OFFSET (V/rtHz)
    parameter real KPUSH  = -53.7e9     from (-inf:inf);  // pushing df0/dItail (Hz/A)
    parameter real ITN    = 48.8e-12    from [0:inf);     // tail current noise at OFFSET (A/rtHz)
    parameter real OFFSET = 1e6         from (0:inf);     // offset of the phase-noise estimate (Hz)
    // ---- phase, supply and logic levels ----
    parameter real FREF   = 2.45e9      from (0:inf);     // reference frequency of the phase integral
    parameter real VON    = 0.60        from (0:inf);     // supply at which the oscillation is half on
    parameter real VONW   = 0.03        from (0:inf);     // width of the supply's on/off law
    parameter real VBW    = 0.05        from (0:inf);     // width of the band pins' logic threshold
    parameter real KDIV   = 40.0        from (0:inf);     // edge sharpness of DIV8 (tanh gain: about 30 ps edges)
    parameter real ROUT   = 50.0        from (0:inf);     // output resistance of LOP, LON and DIV8
    parameter real COUT   = 20e-15      from (0:inf);     // output capacitance of LOP, LON and DIV8

    // operating-point outputs (ngspice: @instance[name])
    (*desc="oscillation frequency", units="Hz"*)          real f0;
    (*desc="tuning gain df0/dVTUNE", units="Hz/V"*)       real Kvco;
    (*desc="tank capacitance", units="F"*)                 real C;
    (*desc="differential peak amplitude", units="V"*)     real A;
    (*desc="Leeson phase noise at OFFSET", units="dBc/Hz"*) real pn_leeson;
    (*desc="FM phase noise at OFFSET", units="dBc/Hz"*)   real pn_fm;
    (*desc="phase-noise estimate at OFFSET", units="dBc/Hz"*) real pn;

    real vdd, vt, b0, b1, on, dcdv, th, psig, sl, sfm, vlop, vlon, vdiv;

    analog begin
        vdd = V(VDD, VSS);
        vt  = V(VTUNE, VSS);
        // band pins read as levels against half the supply
        b0 = 0.5 * (1.0 + tanh((V(BAND0, VSS) - 0.5 * vdd) / VBW));
        b1 = 0.5 * (1.0 + tanh((V(BAND1, VSS) - 0.5 * vdd) / VBW));
        // the oscillation runs only with the supply above about VON
        on = 0.5 * (1.0 + tanh((vdd - VON) / VONW));

        // tank capacitance: fixed part, band bank, varactor C-V law
        C = C0 + CB0 * (1.0 - b0) + CB1 * (1.0 - b1) + 0.5 * CV * (1.0 - tanh((vt - VC) / VW));
        // resonance of the tank
        f0 = 1.0 / (2.0 * `M_PI * sqrt(L * C));
        // Kvco = -(f0 / 2C) dC/dVTUNE
        dcdv = -0.5 * CV / (VW * cosh((vt - VC) / VW) * cosh((vt - VC) / VW));
        Kvco = -f0 / (2.0 * C) * dcdv;
        // amplitude: linear in VTUNE about VC, off with the supply
        A = on * max(A0 + A1 * (vt - VC), 0.0);

        // Leeson: L = (2 F k T / Psig) (f0 / (2 Q df))^2, Psig = A^2 / (2 Rp)
        psig = max(A0 + A1 * (vt - VC), 1e-3) * max(A0 + A1 * (vt - VC), 1e-3) / (2.0 * RP);
        sl = 2.0 * F * `P_K * $temperature / psig * pow(f0 / (2.0 * Q * OFFSET), 2);
        // FM: L = Sf / (2 df^2), Sf = Kvco^2 Svt^2 + (KPUSH ITN)^2
        sfm = (Kvco * Kvco * SVT * SVT + KPUSH * KPUSH * ITN * ITN) / (2.0 * OFFSET * OFFSET);
        // log() is base 10 in Verilog-A
        pn_leeson = 10.0 * log(sl);
        pn_fm = 10.0 * log(max(sfm, 1e-30));
        pn = 10.0 * log(sl + sfm);

        // phase: d(dphi)/dt = f0 - FREF (cycles); at the operating point (t = 0) dphi = 0
        if ($abstime > 0.0)
            I(dphi) <+ ddt(V(dphi)) - (f0 - FREF);
        else
            I(dphi) <+ V(dphi);
        th = 2.0 * `M_PI * (FREF * $abstime + V(dphi));

        // tank outputs: VCM +/- A/2 sin(theta); DIV8: a square wave at f0/8 between the rails
        vlop = on * VCM + 0.5 * A * sin(th);
        vlon = on * VCM - 0.5 * A * sin(th);
        vdiv = on * vdd * (0.5 + 0.5 * tanh(KDIV * sin(th / 8.0)));
        I(LOP, VSS)  <+ (V(LOP, VSS) - vlop) / ROUT + COUT * ddt(V(LOP, VSS));
        I(LON, VSS)  <+ (V(LON, VSS) - vlon) / ROUT + COUT * ddt(V(LON, VSS));
        I(DIV8, VSS) <+ (V(DIV8, VSS) - vdiv) / ROUT + COUT * ddt(V(DIV8, VSS));
    end
endmodule
