// ----------------------------------------------------------------------------
// lowifpole_buffer.va : AC-coupled source followers
// ----------------------------------------------------------------------------

`include "disciplines.vams"

module lowifpole_buffer_va(ip, in, qp, qn, outip, outin, outqp, outqn, vbn_buf, pd, vdd, vss);

inout ip, in, qp, qn, outip, outin, outqp, outqn, vbn_buf, pd, vdd, vss;
electrical ip, in, qp, qn, outip, outin, outqp, outqn, vbn_buf, pd, vdd, vss;
electrical gip, gin, gqp, gqn, bias;

// ============================================================================
// Parameters
// ============================================================================

// follower: I(v_gate - follower_body v_source, v_source - follower_reference),
// where follower_body takes up the body effect of the source at the output
parameter real follower_body      = 1.0 from [1:2];
parameter real follower_centre    = 0.4;
parameter real follower_scale     = 0.1 from (0:inf);
parameter real follower_reference = 0.6;
parameter real follower_ymax      = 0.4 from (0:inf);
parameter real follower_c0 = -13.0;
parameter real follower_c1 = 3.0;
parameter real follower_c2 = 0.0;
parameter real follower_c3 = 0.0;
parameter real follower_c4 = 0.0;
parameter real follower_c5 = 0.0;
parameter real follower_c6 = 0.0;
parameter real follower_a0 = 0.0;
parameter real follower_a1 = 0.0;
parameter real follower_a2 = 0.0;
parameter real follower_b0 = 0.0;
parameter real follower_b1 = 0.0;

// sink: I(v_vbn_buf, v_output - sink_reference)
parameter real sink_centre    = 0.4;
parameter real sink_scale     = 0.1 from (0:inf);
parameter real sink_reference = 0.6;
parameter real sink_ymax      = 0.4 from (0:inf);
parameter real sink_c0 = -13.0;
parameter real sink_c1 = 3.0;
parameter real sink_c2 = 0.0;
parameter real sink_c3 = 0.0;
parameter real sink_c4 = 0.0;
parameter real sink_c5 = 0.0;
parameter real sink_c6 = 0.0;
parameter real sink_a0 = 0.0;
parameter real sink_a1 = 0.0;
parameter real sink_a2 = 0.0;
parameter real sink_b0 = 0.0;
parameter real sink_b1 = 0.0;

// gate bias divider and gate network
parameter real r_top         = 200e3 from (0:inf);
parameter real r_bottom      = 1e6 from (0:inf);
parameter real r_gate        = 1.5e6 from (0:inf);
parameter real c_input       = 1e-12 from (0:inf);   // coupling MIM
parameter real c_plate       = 0.0 from [0:inf);     // input pin to vss
parameter real c_gate        = 0.0 from [0:inf);     // gate to vss
parameter real c_gate_source = 0.0 from [0:inf);     // gate to output
parameter real c_output      = 0.0 from [0:inf);     // output to vss
parameter real pd_width      = 0.02 from (0:inf);    // smooth threshold of pd at vdd/2

// ============================================================================
// Curves
// ============================================================================

`include "lowifpole_curve.vams"

analog function real follower_current;
    input v_gate, v_source;
    real v_gate, v_source;
    follower_current = fitted_current((v_gate - follower_body * v_source - follower_centre)
                                      / follower_scale,
                                      v_source - follower_reference,
                                      follower_c0, follower_c1, follower_c2, follower_c3,
                                      follower_c4, follower_c5, follower_c6,
                                      follower_a0, follower_a1, follower_a2,
                                      follower_b0, follower_b1, follower_ymax);
endfunction

analog function real sink_current;
    input v_gate, v_drain;
    real v_gate, v_drain;
    sink_current = fitted_current((v_gate - sink_centre) / sink_scale, v_drain - sink_reference,
                                  sink_c0, sink_c1, sink_c2, sink_c3, sink_c4, sink_c5, sink_c6,
                                  sink_a0, sink_a1, sink_a2, sink_b0, sink_b1, sink_ymax);
endfunction

// ============================================================================
// One follower
// ============================================================================

`define FOLLOWER(pin, gate, out) \
    I(pin, gate)  <+ c_input * ddt(V(pin, gate)); \
    I(pin, vss)   <+ c_plate * ddt(V(pin, vss)); \
    I(bias, gate) <+ V(bias, gate) / r_gate; \
    I(gate, vss)  <+ c_gate * ddt(V(gate, vss)); \
    I(gate, out)  <+ c_gate_source * ddt(V(gate, out)); \
    I(vdd, out)   <+ follower_current(V(gate, vss), V(out, vss)) \
                     * drain_factor(V(vdd, out), $vt); \
    I(out, vss)   <+ sink_current(V(vbn_buf, vss), V(out, vss)) \
                     * drain_factor(V(out, vss), $vt); \
    I(out, vss)   <+ c_output * ddt(V(out, vss));

real on;

analog begin
    // pd opens the divider at its top, and the gates fall to vss
    on = 0.5 * (1 - tanh((V(pd, vss) - V(vdd, vss) / 2) / pd_width));
    I(vdd, bias) <+ on * V(vdd, bias) / r_top;
    I(bias, vss) <+ V(bias, vss) / r_bottom;

    `FOLLOWER(ip, gip, outip)
    `FOLLOWER(in, gin, outin)
    `FOLLOWER(qp, gqp, outqp)
    `FOLLOWER(qn, gqn, outqn)
end

endmodule
