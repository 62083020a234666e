// DUITRA channel model

`include "disciplines.vams"
`include "constants.vams"

// Preamplifier
// Charge on in is integrated onto CF by an amplifier of gain a0 and one pole. The Krummenacher
// pair returns I_K tanh((V(out) - v_base)/(2 n U_T)) into in through the mirror's pole, and the
// bench's leakage is drawn out of in. The output follows the amplifier up to a smooth ceiling.
module duitra_preamp(in, out);
    inout in, out;
    electrical in, out;
    electrical amplifier, mirror;

    parameter real a0 = 1e4 from (1:inf);               // open-loop gain, V/V
    parameter real f_pole = 1e4 from (0:inf);           // dominant pole, Hz
    parameter real cf = 9e-15 from (0:inf);             // feedback capacitance, F
    parameter real c_in = 1e-13 from [0:inf);           // amplifier input capacitance, F
    parameter real v_in = 0.5;                          // input operating point, V
    parameter real v_base = 0.6;                        // output baseline without leakage, V
    parameter real i_k = 5e-10 from (0:inf);            // Krummenacher return current, A
    parameter real n = 1.3 from (0:inf);                // slope factor of the Krummenacher pair
    parameter real f_mirror = 3e5 from (0:inf);         // Krummenacher mirror pole, Hz
    parameter real v_ceiling = 0.5 from (0:inf);        // output ceiling above the baseline, V
    parameter real clip_order = 16 from [2:inf);        // sharpness of the ceiling, a shape constant

    real drive, swing, krummenacher;

    analog begin
        // input node
        I(in) <+ c_in*ddt(V(in));
        I(in, out) <+ cf*ddt(V(in, out));

        // amplifier with its pole, and the output's ceiling
        // What the state would swing past the ceiling is fed back with the full gain, so the
        // state stays at the ceiling and never winds up.
        drive = -a0*(V(in) - v_in);
        swing = V(amplifier)/pow(1 + pow(max(V(amplifier), 0)/v_ceiling, clip_order)
                                   + pow(max(-V(amplifier), 0)/v_base, clip_order), 1/clip_order);
        I(amplifier) <+ V(amplifier) - drive + a0*(V(amplifier) - swing);
        I(amplifier) <+ ddt(V(amplifier))/(`M_TWO_PI*f_pole);
        V(out) <+ v_base + swing;

        // Krummenacher pair through its mirror pole
        krummenacher = tanh((V(out) - v_base)/(2*n*$vt));
        I(mirror) <+ V(mirror) - krummenacher;
        I(mirror) <+ ddt(V(mirror))/(`M_TWO_PI*f_mirror);
        I(in) <+ -i_k*V(mirror);
    end
endmodule

// Discriminator
// The input's excess over the trimmed threshold, centred on code 16, passes one pole and a tanh
// stage of gain g, and hit crosses half supply where the filtered excess changes sign.
module duitra_discriminator(inp, vth, code4, code3, code2, code1, code0, hit, vdd, vss);
    input inp, vth, code4, code3, code2, code1, code0;
    output hit;
    inout vdd, vss;
    electrical inp, vth, code4, code3, code2, code1, code0, hit, vdd, vss;
    electrical excess;

    parameter real g = 1e4 from (0:inf);                // gain at the trip point, V/V
    parameter real f_pole = 1e6 from (0:inf);           // pole ahead of the decision, Hz
    parameter real v_os = 0;                            // trip point above vth at code 16, V
    parameter real k_trim = 1e-3;                       // trip point step per code, V

    real supply, code;

    analog begin
        // code from the bit levels, each as a share of the supply
        // The floor only keeps the shares finite while a solver starts from zero volts.
        supply = max(V(vdd, vss), 1e-3);
        code = (16*V(code4, vss) + 8*V(code3, vss) + 4*V(code2, vss) + 2*V(code1, vss) + V(code0, vss))/supply;

        // excess through the pole
        I(excess) <+ V(excess) - (V(inp) - V(vth) - v_os - k_trim*(code - 16));
        I(excess) <+ ddt(V(excess))/(`M_TWO_PI*f_pole);

        // logic level
        V(hit, vss) <+ supply/2*(1 + tanh(2*g*V(excess)/supply));
    end
endmodule
