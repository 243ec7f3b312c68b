// ---- fratail_vco.va: behavioural model of the fratail VCO macro (Verilog-A, OpenVAF) ----
//
// Pins as the macro's (spice/fratail.spice) less REFCLK and IBIAS: the bank code B3..B0 and PD
// read as logic levels at half the supply, VTUNE tunes, OUTP OUTN carry the buffer's outputs.
// Continuous time only (no cross, timer, transition, idtmod, absdelay): every state is an
// integral on an internal node. Parameters are fitted by scripts/model.tcl at each corner.
//
//   tank        C(V, B) = c_fix + B0 c_b0 + B1 c_b1 + B2 c_b2 + B3 c_b3
//                         + c_var (1 - tanh((V - v_c) / v_w)) / 2
//   frequency   f = 1 / (2 pi sqrt(l_tank C))
//   phase       d(phi)/dt = 2 pi f                                   (node phi, rad)
//   envelope    d(a)/dt = [a (1 - (a/amp)^2) + a_seed] / tau  awake,  -a / tau  asleep
//   outputs     OUTP, OUTN = vcm +- (a/2) sin(phi)                  (above VSS)

`include "constants.vams"
`include "disciplines.vams"

module fratail_vco(outp, outn, vtune, b3, b2, b1, b0, pd, vdd, vss);
    inout outp, outn, vtune, b3, b2, b1, b0, pd, vdd, vss;
    electrical outp, outn, vtune, b3, b2, b1, b0, pd, vdd, vss;
    electrical phi, env;

    // Instance parameters (a .model card may give them too), set by scripts/model.tcl from one
    // corner's transistors.
    // The tank: only l_tank x C sets f, so l_tank is the design's 2 nH (H) and the capacitances
    // (F) are fitted with it: c_fix at code 0 with the varactors at their least, c_bK what bank
    // bit K adds when on, c_var the varactors' swing across their C-V, centred at VTUNE = v_c
    // (V) with half-width v_w (V).
    (*type="instance"*) parameter real l_tank = 2e-9 from (0:inf);
    (*type="instance"*) parameter real c_fix = 1.64e-12 from (0:inf);
    (*type="instance"*) parameter real c_b0 = 35e-15 from [0:inf);
    (*type="instance"*) parameter real c_b1 = 70e-15 from [0:inf);
    (*type="instance"*) parameter real c_b2 = 140e-15 from [0:inf);
    (*type="instance"*) parameter real c_b3 = 280e-15 from [0:inf);
    (*type="instance"*) parameter real c_var = 0.3e-12 from [0:inf);
    (*type="instance"*) parameter real v_c = 0.75;
    (*type="instance"*) parameter real v_w = 0.25 from (0:inf);
    // The swing: amp the running peak of OUTP - OUTN (V), vcm their mean above VSS (V), tau the
    // envelope's growth time constant at small swing (s), a_seed the swing it grows from, the
    // tank's noise (V).
    (*type="instance"*) parameter real amp = 0.4 from (0:inf);
    (*type="instance"*) parameter real vcm = 0.9;
    (*type="instance"*) parameter real tau = 1e-9 from (0:inf);
    (*type="instance"*) parameter real a_seed = 1e-4 from (0:inf);
    // the pins' logic thresholds: their width (V)
    parameter real v_logic = 0.05 from (0:inf);

    // a logic level of V on a supply VS: 0 low, 1 high, smooth across VS/2
    analog function real level;
        input v, vs, w;
        real v, vs, w;
        level = 0.5 * (1.0 + tanh((v - 0.5 * vs) / w));
    endfunction

    real vs, bank, awake, c_tank, f, a;

    analog begin
        vs = V(vdd, vss);
        bank = c_b3 * level(V(b3, vss), vs, v_logic) + c_b2 * level(V(b2, vss), vs, v_logic)
             + c_b1 * level(V(b1, vss), vs, v_logic) + c_b0 * level(V(b0, vss), vs, v_logic);
        awake = 1.0 - level(V(pd, vss), vs, v_logic);

        // the tuning law: the varactors' C-V an S in VTUNE, falling as VTUNE rises
        c_tank = c_fix + bank + c_var * 0.5 * (1.0 - tanh((V(vtune, vss) - v_c) / v_w));
        f = 1.0 / (`M_TWO_PI * sqrt(l_tank * c_tank));

        // the phase: the integral of 2 pi f on node phi, zero at the operating point
        V(phi) <+ idt(`M_TWO_PI * f, 0.0);

        // the envelope on node env, zero at the operating point: awake it grows as exp(t/tau)
        // from a_seed and limits at amp (a van der Pol envelope); asleep it decays with tau
        a = V(env);
        V(env) <+ idt((awake * (a * (1.0 - (a / amp) * (a / amp)) + a_seed)
                       - (1.0 - awake) * a) / tau, 0.0);

        V(outp, vss) <+ vcm + 0.5 * a * sin(V(phi));
        V(outn, vss) <+ vcm - 0.5 * a * sin(V(phi));
    end
endmodule
