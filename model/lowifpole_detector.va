// ----------------------------------------------------------------------------
// lowifpole_detector.va : chopped phase detector of the f0 calibration
// ----------------------------------------------------------------------------

`include "disciplines.vams"

module lowifpole_detector_va(sense_p, sense_n, dummy_p, dummy_n, chop, chop_b, rst,
                             clk_cmp, en, decision, bias, vdd, vss);

inout sense_p, sense_n, dummy_p, dummy_n, chop, chop_b, rst, clk_cmp, en, decision;
inout bias, vdd, vss;
electrical sense_p, sense_n, dummy_p, dummy_n, chop, chop_b, rst, clk_cmp, en, decision;
electrical bias, vdd, vss;

// differential integrator voltage, int_p - int_n, held as a node
electrical integral;

// ============================================================================
// Parameters
// ============================================================================

parameter real bit_width   = 0.02 from (0:inf);   // smooth threshold at vdd/2

// input pair and its bias
parameter real gm          = 10e-6 from (0:inf);  // differential, I_p - I_n over V_p - V_n
parameter real i_tail      = 2e-6 from (0:inf);   // differential current at full steer
parameter real v_offset    = 0.0;                 // input offset, ahead of the chopper
parameter real v_bias_on   = 0.15 from (0:inf);   // bias level that starts the pair
parameter real i_supply    = 4e-6 from [0:inf);   // from vdd while enabled
parameter real c_sense     = 20e-15 from [0:inf); // gate load on each sense and dummy pin

// chopper
parameter real chop_width  = 0.05 from (0:inf);
parameter real c_chop      = 5e-15 from [0:inf);

// integrating pair, 10 pF a side
parameter real c_int       = 10e-12 from (0:inf);
parameter real g_reset     = 100e-6 from (0:inf);
parameter real g_leak      = 1e-12 from (0:inf);
parameter real v_swing     = 0.4 from (0:inf);
parameter real swing_width = 5e-3 from (0:inf);
parameter real g_swing     = 1e-3 from (0:inf);

// comparator
parameter real v_comparator = 0.0;                // offset on the integral
parameter real cmp_width    = 1e-3 from (0:inf);
parameter real r_out        = 1e3 from (0:inf);
parameter real c_control    = 2e-15 from [0:inf); // rst, clk_cmp, en, bias

analog function real bit_value;
    input v, v_supply;
    real v, v_supply;
    bit_value = 0.5 * (1 + tanh((v - v_supply / 2) / bit_width));
endfunction

// w ln(1 + exp(x/w)) without overflow
analog function real soft_ramp;
    input x, w;
    real x, w;
    soft_ramp = max(x, 0.0) + w * ln(1 + exp(-abs(x) / w));
endfunction

real supply, on, reset, pair, sign, limit;

analog begin
    supply = V(vdd, vss);
    on = bit_value(V(en, vss), supply)
         * 0.5 * (1 + tanh((V(bias, vss) - v_bias_on) / bit_width));
    reset = bit_value(V(rst, vss), supply);

    // pair, chopper and integrating capacitors:
    // c_int dv/dt = -sign(chop) i_pair - (g_reset + g_leak) v - i_swing(v)
    // The pair is PMOS, so a rise of sense_p takes current from the drain
    // that chop high puts on int_p.
    pair = on * i_tail * tanh(gm * (V(sense_p, sense_n) + v_offset) / i_tail);
    sign = tanh(V(chop, chop_b) / chop_width);
    limit = g_swing * (soft_ramp(V(integral) - v_swing, swing_width)
                       - soft_ramp(-V(integral) - v_swing, swing_width));
    I(integral) <+ sign * pair;
    I(integral) <+ (reset * g_reset + g_leak) * V(integral) + limit;
    I(integral) <+ c_int * ddt(V(integral));

    // comparator, high for a lead (int_p above int_n), low while disabled
    I(decision, vss) <+ (V(decision, vss)
                         - on * supply * 0.5 * (1 + tanh((V(integral) + v_comparator)
                                                         / cmp_width))) / r_out;

    I(vdd, vss) <+ on * i_supply;

    // gate loads
    I(sense_p, vdd) <+ c_sense * ddt(V(sense_p, vdd));
    I(sense_n, vdd) <+ c_sense * ddt(V(sense_n, vdd));
    I(dummy_p, vdd) <+ c_sense * ddt(V(dummy_p, vdd));
    I(dummy_n, vdd) <+ c_sense * ddt(V(dummy_n, vdd));
    I(chop, vss)    <+ c_chop * ddt(V(chop, vss));
    I(chop_b, vss)  <+ c_chop * ddt(V(chop_b, vss));
    I(rst, vss)     <+ c_control * ddt(V(rst, vss));
    I(clk_cmp, vss) <+ c_control * ddt(V(clk_cmp, vss));
    I(en, vss)      <+ c_control * ddt(V(en, vss));
    I(bias, vss)    <+ c_control * ddt(V(bias, vss));
end

endmodule
