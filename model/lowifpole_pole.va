// ----------------------------------------------------------------------------
// lowifpole_pole.va : complex pole, I and Q node pairs
// ----------------------------------------------------------------------------

`include "disciplines.vams"

module lowifpole_pole_va(inip, inin, inqp, inqn, oip, oin, oqp, oqn,
                         cip, cin, cqp, cqn, inj_ip, inj_in, inj_qp, inj_qn,
                         vbp, wide, vdd, vss);

inout inip, inin, inqp, inqn, oip, oin, oqp, oqn, cip, cin, cqp, cqn;
inout inj_ip, inj_in, inj_qp, inj_qn, vbp, wide, vdd, vss;
electrical inip, inin, inqp, inqn, oip, oin, oqp, oqn, cip, cin, cqp, cqn;
electrical inj_ip, inj_in, inj_qp, inj_qn, vbp, wide, vdd, vss;
electrical gip, gin, gqp, gqn;
electrical fixed_ip, fixed_in, fixed_qp, fixed_qn, switched_ip, switched_in, switched_qp, switched_qn;

// ============================================================================
// Parameters
// ============================================================================

// window of the node device curves, x = (v_gate - load_centre)/load_scale
parameter real load_centre = 0.4;
parameter real load_scale  = 0.2 from (0:inf);
parameter real load_ymax   = 0.16 from (0:inf);

// M_RE, diode: I(v)
parameter real re_c0 = -13.0;
parameter real re_c1 = 3.0;
parameter real re_c2 = 0.0;
parameter real re_c3 = 0.0;
parameter real re_c4 = 0.0;
parameter real re_c5 = 0.0;
parameter real re_c6 = 0.0;

// M_NEG, gate on the opposite node: I(v_gate, v_drain - v_gate)
parameter real neg_c0 = -13.0;
parameter real neg_c1 = 3.0;
parameter real neg_c2 = 0.0;
parameter real neg_c3 = 0.0;
parameter real neg_c4 = 0.0;
parameter real neg_c5 = 0.0;
parameter real neg_c6 = 0.0;
parameter real neg_a0 = 0.3;
parameter real neg_a1 = 0.0;
parameter real neg_a2 = 0.0;
parameter real neg_b0 = 0.0;
parameter real neg_b1 = 0.0;

// M_IM, gate on the other channel's node: I(v_gate, v_drain - v_gate)
parameter real im_c0 = -13.0;
parameter real im_c1 = 3.0;
parameter real im_c2 = 0.0;
parameter real im_c3 = 0.0;
parameter real im_c4 = 0.0;
parameter real im_c5 = 0.0;
parameter real im_c6 = 0.0;
parameter real im_a0 = 0.3;
parameter real im_a1 = 0.0;
parameter real im_a2 = 0.0;
parameter real im_b0 = 0.0;
parameter real im_b1 = 0.0;

// M_IN, PMOS from vdd: I(v_source_gate, v_source_drain - in_reference)
parameter real in_centre    = 0.5;
parameter real in_scale     = 0.1 from (0:inf);
parameter real in_reference = 0.8;
parameter real in_ymax      = 0.3 from (0:inf);
parameter real in_c0 = -12.0;
parameter real in_c1 = 1.5;
parameter real in_c2 = 0.0;
parameter real in_c3 = 0.0;
parameter real in_c4 = 0.0;
parameter real in_c5 = 0.0;
parameter real in_c6 = 0.0;
parameter real in_a0 = 0.1;
parameter real in_a1 = 0.0;
parameter real in_a2 = 0.0;
parameter real in_b0 = 0.0;
parameter real in_b1 = 0.0;

// node and coupling network, from admittances at f_p
parameter real c_node       = 4.0e-12 from (0:inf);   // node to vss
parameter real c_pair       = 0.0;                    // between the nodes of a channel
parameter real c_cross      = 0.0 from [0:inf);       // c port to vss, M_IM gate
parameter real c_excess     = 0.0;                    // M_IM excess phase, as transcapacitance
parameter real c_input      = 2.0e-12 from (0:inf);   // coupling MIM, input pin to gate
parameter real c_gate       = 0.5e-12 from [0:inf);   // gate to vdd
parameter real c_gate_drain = 0.0 from [0:inf);       // gate to node
parameter real c_forward    = 0.0;                    // M_IN gate to drain current, transcapacitance
parameter real c_plate      = 0.0 from [0:inf);       // input pin to vss
parameter real r_bias       = 600e3 from (0:inf);     // rppd, vbp to gate

// split node MIM: C_fix through R_x, C_sw through the mode switch
parameter real c_fix        = 0.0 from [0:inf);
parameter real r_x          = 1.0e3 from (0:inf);
parameter real c_switched   = 0.0 from [0:inf);
parameter real r_on         = 100 from (0:inf);
parameter real c_open       = 0.0 from [0:inf);       // switch drain to vss, open
parameter real g_open       = 1e-12 from (0:inf);     // leakage of the open switch
parameter real mode_width   = 0.02 from (0:inf);      // smooth threshold of wide at vdd/2

// change of the node and gate capacitances with the code, per volt of the
// controlling gate away from the reset code's level, held at the window edges
parameter real node_reference  = 0.3;                 // node level at the reset code
parameter real gate_reference  = 0.45;                // M_IN source-gate voltage there
parameter real c_node_slope    = 0.0;
parameter real c_pair_slope    = 0.0;
parameter real c_cross_slope   = 0.0;
parameter real c_excess_slope  = 0.0;
parameter real c_gate_slope    = 0.0;
parameter real c_forward_slope = 0.0;

// calibration stimulus, injection pin to gate; zero where a pole has none
(* type = "instance" *) parameter real c_inject = 0.0 from [0:inf);

// mismatch, relative offsets of each node, set on the instance
(* type = "instance" *) parameter real mismatch_in_ip  = 0.0;
(* type = "instance" *) parameter real mismatch_in_in  = 0.0;
(* type = "instance" *) parameter real mismatch_in_qp  = 0.0;
(* type = "instance" *) parameter real mismatch_in_qn  = 0.0;
(* type = "instance" *) parameter real mismatch_re_ip  = 0.0;
(* type = "instance" *) parameter real mismatch_re_in  = 0.0;
(* type = "instance" *) parameter real mismatch_re_qp  = 0.0;
(* type = "instance" *) parameter real mismatch_re_qn  = 0.0;
(* type = "instance" *) parameter real mismatch_neg_ip = 0.0;
(* type = "instance" *) parameter real mismatch_neg_in = 0.0;
(* type = "instance" *) parameter real mismatch_neg_qp = 0.0;
(* type = "instance" *) parameter real mismatch_neg_qn = 0.0;
(* type = "instance" *) parameter real mismatch_im_ip  = 0.0;
(* type = "instance" *) parameter real mismatch_im_in  = 0.0;
(* type = "instance" *) parameter real mismatch_im_qp  = 0.0;
(* type = "instance" *) parameter real mismatch_im_qn  = 0.0;
(* type = "instance" *) parameter real mismatch_c_ip   = 0.0;
(* type = "instance" *) parameter real mismatch_c_in   = 0.0;
(* type = "instance" *) parameter real mismatch_c_qp   = 0.0;
(* type = "instance" *) parameter real mismatch_c_qn   = 0.0;

// mismatch, threshold offsets of each node's devices (V), set on the instance
(* type = "instance" *) parameter real mismatch_vt_in_ip = 0.0;
(* type = "instance" *) parameter real mismatch_vt_in_in = 0.0;
(* type = "instance" *) parameter real mismatch_vt_in_qp = 0.0;
(* type = "instance" *) parameter real mismatch_vt_in_qn = 0.0;
(* type = "instance" *) parameter real mismatch_vt_re_ip = 0.0;
(* type = "instance" *) parameter real mismatch_vt_re_in = 0.0;
(* type = "instance" *) parameter real mismatch_vt_re_qp = 0.0;
(* type = "instance" *) parameter real mismatch_vt_re_qn = 0.0;
(* type = "instance" *) parameter real mismatch_vt_neg_ip = 0.0;
(* type = "instance" *) parameter real mismatch_vt_neg_in = 0.0;
(* type = "instance" *) parameter real mismatch_vt_neg_qp = 0.0;
(* type = "instance" *) parameter real mismatch_vt_neg_qn = 0.0;
(* type = "instance" *) parameter real mismatch_vt_im_ip = 0.0;
(* type = "instance" *) parameter real mismatch_vt_im_in = 0.0;
(* type = "instance" *) parameter real mismatch_vt_im_qp = 0.0;
(* type = "instance" *) parameter real mismatch_vt_im_qn = 0.0;

// ============================================================================
// Device curves
// ============================================================================

`include "lowifpole_curve.vams"

analog function real diode_current;
    input v, offset;
    real v, offset;
    diode_current = fitted_current((v - offset - load_centre) / load_scale, 0.0,
                                   re_c0, re_c1, re_c2, re_c3, re_c4, re_c5, re_c6,
                                   0.0, 0.0, 0.0, 0.0, 0.0, load_ymax);
endfunction

analog function real negative_current;
    input v_gate, v_drain, offset;
    real v_gate, v_drain, offset;
    negative_current = fitted_current((v_gate - offset - load_centre) / load_scale, v_drain - v_gate,
                                      neg_c0, neg_c1, neg_c2, neg_c3, neg_c4, neg_c5, neg_c6,
                                      neg_a0, neg_a1, neg_a2, neg_b0, neg_b1, load_ymax);
endfunction

analog function real rotation_current;
    input v_gate, v_drain, offset;
    real v_gate, v_drain, offset;
    rotation_current = fitted_current((v_gate - offset - load_centre) / load_scale, v_drain - v_gate,
                                      im_c0, im_c1, im_c2, im_c3, im_c4, im_c5, im_c6,
                                      im_a0, im_a1, im_a2, im_b0, im_b1, load_ymax);
endfunction

analog function real input_current;
    input v_source_gate, v_source_drain, offset;
    real v_source_gate, v_source_drain, offset;
    input_current = fitted_current((v_source_gate - offset - in_centre) / in_scale,
                                   v_source_drain - in_reference,
                                   in_c0, in_c1, in_c2, in_c3, in_c4, in_c5, in_c6,
                                   in_a0, in_a1, in_a2, in_b0, in_b1, in_ymax);
endfunction

// Charge of a capacitance that grows by one farad per volt from v0 and stops
// growing outside low..high, less its linear part
analog function real slope_charge;
    input v, v0, low, high;
    real v, v0, low, high, vc;
    begin
        vc = min(max(v, low), high);
        slope_charge = 0.5 * (vc - v0) * (vc - v0) + (vc - v0) * (v - vc);
    end
endfunction

// ============================================================================
// One node
// ============================================================================
// C dv/dt = i_in(v_g) - I_RE(v) - I_NEG(v_opposite, v) - I_IM(v_cross, v)

real narrow, load_low, load_high, in_low, in_high;

`define NODE(pin, gate, node, opposite, cross, inject, fixed, switched, m_in, m_re, m_neg, m_im, m_c, vt_in, vt_re, vt_neg, vt_im) \
    I(vdd, node)  <+ (1 + m_in) * input_current(V(vdd, gate), V(vdd, node), vt_in) \
                     * drain_factor(V(vdd, node), $vt); \
    I(node, vss)  <+ (1 + m_re) * diode_current(V(node, vss), vt_re) \
                     * drain_factor(V(node, vss), $vt); \
    I(node, vss)  <+ (1 + m_neg) * negative_current(V(opposite, vss), V(node, vss), vt_neg) \
                     * drain_factor(V(node, vss), $vt); \
    I(node, vss)  <+ (1 + m_im) * rotation_current(V(cross, vss), V(node, vss), vt_im) \
                     * drain_factor(V(node, vss), $vt); \
    I(node, vss)  <+ (1 + m_c) * ddt(c_node * V(node, vss) \
                     + c_node_slope * slope_charge(V(node, vss), node_reference, load_low, load_high)); \
    I(node, fixed) <+ (1 + m_c) * c_fix * ddt(V(node, fixed)); \
    I(fixed, vss) <+ V(fixed, vss) / r_x; \
    I(node, switched) <+ (1 + m_c) * c_switched * ddt(V(node, switched)); \
    I(switched, vss) <+ (narrow / r_on + g_open) * V(switched, vss); \
    I(switched, vss) <+ c_open * ddt(V(switched, vss)); \
    I(node, vss)  <+ -ddt(c_excess * V(cross, vss) \
                     + c_excess_slope * slope_charge(V(cross, vss), node_reference, load_low, load_high)); \
    I(cross, vss) <+ ddt(c_cross * V(cross, vss) \
                     + c_cross_slope * slope_charge(V(cross, vss), node_reference, load_low, load_high)); \
    I(pin, gate)  <+ c_input * ddt(V(pin, gate)); \
    I(inject, gate) <+ c_inject * ddt(V(inject, gate)); \
    I(pin, vss)   <+ c_plate * ddt(V(pin, vss)); \
    I(gate, vdd)  <+ c_gate * ddt(V(gate, vdd)); \
    I(vdd, gate)  <+ c_gate_slope * ddt(slope_charge(V(vdd, gate), gate_reference, in_low, in_high)); \
    I(gate, node) <+ c_gate_drain * ddt(V(gate, node)); \
    I(node, vss)  <+ -c_forward * ddt(V(gate, vss)); \
    I(node, vss)  <+ c_forward_slope * ddt(slope_charge(V(vdd, gate), gate_reference, in_low, in_high)); \
    I(vbp, gate)  <+ V(vbp, gate) / r_bias;

analog begin
    load_low  = load_centre - load_scale;
    load_high = load_centre + load_scale;
    in_low    = in_centre - in_scale;
    in_high   = in_centre + in_scale;

    // switch gate, the inverse of wide
    narrow = 0.5 * (1 - tanh((V(wide, vss) - 0.5 * V(vdd, vss)) / mode_width));

    `NODE(inip, gip, oip, oin, cip, inj_ip, fixed_ip, switched_ip, mismatch_in_ip, mismatch_re_ip, mismatch_neg_ip, mismatch_im_ip, mismatch_c_ip,
          mismatch_vt_in_ip, mismatch_vt_re_ip, mismatch_vt_neg_ip, mismatch_vt_im_ip)
    `NODE(inin, gin, oin, oip, cin, inj_in, fixed_in, switched_in, mismatch_in_in, mismatch_re_in, mismatch_neg_in, mismatch_im_in, mismatch_c_in,
          mismatch_vt_in_in, mismatch_vt_re_in, mismatch_vt_neg_in, mismatch_vt_im_in)
    `NODE(inqp, gqp, oqp, oqn, cqp, inj_qp, fixed_qp, switched_qp, mismatch_in_qp, mismatch_re_qp, mismatch_neg_qp, mismatch_im_qp, mismatch_c_qp,
          mismatch_vt_in_qp, mismatch_vt_re_qp, mismatch_vt_neg_qp, mismatch_vt_im_qp)
    `NODE(inqn, gqn, oqn, oqp, cqn, inj_qn, fixed_qn, switched_qn, mismatch_in_qn, mismatch_re_qn, mismatch_neg_qn, mismatch_im_qn, mismatch_c_qn,
          mismatch_vt_in_qn, mismatch_vt_re_qn, mismatch_vt_neg_qn, mismatch_vt_im_qn)

    // coupling between the two nodes of each channel, which follows their
    // common level. Written as one charge, because a capacitance times
    // ddt() became an implicit equation that stopped the transient at its
    // first point.
    I(oip, oin) <+ ddt((c_pair + c_pair_slope * (min(max(0.5 * V(oip, vss) + 0.5 * V(oin, vss),
                                                         load_low), load_high) - node_reference))
                       * V(oip, oin));
    I(oqp, oqn) <+ ddt((c_pair + c_pair_slope * (min(max(0.5 * V(oqp, vss) + 0.5 * V(oqn, vss),
                                                         load_low), load_high) - node_reference))
                       * V(oqp, oqn));
end

endmodule
