// ----------------------------------------------------------------------------
// lowifpole_bias.va : reference, trim DAC and bias diodes
// ----------------------------------------------------------------------------

`include "disciplines.vams"

module lowifpole_bias_va(iref, t4, t3, t2, t1, t0, pd, vbp, vbn_buf, vdd, vss);

inout iref, t4, t3, t2, t1, t0, pd, vbp, vbn_buf, vdd, vss;
electrical iref, t4, t3, t2, t1, t0, pd, vbp, vbn_buf, vdd, vss;

// ============================================================================
// Parameters
// ============================================================================

// reference diode stack on iref: I(v_iref)
parameter real ref_centre = 0.7;
parameter real ref_scale  = 0.2 from (0:inf);
parameter real ref_c0 = -13.0;
parameter real ref_c1 = 3.0;
parameter real ref_c2 = 0.0;
parameter real ref_c3 = 0.0;
parameter real ref_c4 = 0.0;
parameter real ref_c5 = 0.0;
parameter real ref_c6 = 0.0;

// vbp diode, PMOS: I(v_source_gate)
parameter real vbp_centre = 0.5;
parameter real vbp_scale  = 0.15 from (0:inf);
parameter real vbp_c0 = -13.0;
parameter real vbp_c1 = 3.0;
parameter real vbp_c2 = 0.0;
parameter real vbp_c3 = 0.0;
parameter real vbp_c4 = 0.0;
parameter real vbp_c5 = 0.0;
parameter real vbp_c6 = 0.0;

// vbn_buf diode: I(v_vbn_buf)
parameter real vbn_centre = 0.4;
parameter real vbn_scale  = 0.1 from (0:inf);
parameter real vbn_c0 = -13.0;
parameter real vbn_c1 = 3.0;
parameter real vbn_c2 = 0.0;
parameter real vbn_c3 = 0.0;
parameter real vbn_c4 = 0.0;
parameter real vbn_c5 = 0.0;
parameter real vbn_c6 = 0.0;

// DAC, I_DAC = I_iref (dac_offset + dac_step code), ideally 1 and 1/16
parameter real dac_offset = 1.0;
parameter real dac_step   = 0.0625;
parameter real bit_width  = 0.02 from (0:inf);    // smooth threshold at vdd/2

// power-down switches on vbp and vbn_buf
parameter real g_off      = 1e-4 from (0:inf);

// fixed branches as multiples of I_iref
parameter real vbn_ratio  = 1.0 from [0:inf);     // into the vbn_buf diode
parameter real aux_ratio  = 0.125 from [0:inf);   // vdd to vss, the rest

parameter real c_iref     = 0.0 from [0:inf);
parameter real c_vbp      = 0.0 from [0:inf);
parameter real c_vbn      = 0.0 from [0:inf);

// ============================================================================
// Curves
// ============================================================================

`include "lowifpole_curve.vams"

analog function real curve_1d;
    input x, c0, c1, c2, c3, c4, c5, c6;
    real x, c0, c1, c2, c3, c4, c5, c6;
    curve_1d = fitted_current(x, 0.0, c0, c1, c2, c3, c4, c5, c6, 0.0, 0.0, 0.0, 0.0, 0.0, 1.0);
endfunction

analog function real bit_value;
    input v, v_supply;
    real v, v_supply;
    bit_value = 0.5 * (1 + tanh((v - v_supply / 2) / bit_width));
endfunction

real off, i_ref, code, i_dac;

analog begin
    // power-down opens the reference, so every current below follows it off
    off = bit_value(V(pd, vss), V(vdd, vss));

    // reference
    i_ref = (1 - off) * curve_1d((V(iref, vss) - ref_centre) / ref_scale,
                                 ref_c0, ref_c1, ref_c2, ref_c3, ref_c4, ref_c5, ref_c6)
            * drain_factor(V(iref, vss), $vt);
    I(iref, vss) <+ i_ref;

    // trim code
    code = 16 * bit_value(V(t4, vss), V(vdd, vss)) + 8 * bit_value(V(t3, vss), V(vdd, vss))
         + 4 * bit_value(V(t2, vss), V(vdd, vss)) + 2 * bit_value(V(t1, vss), V(vdd, vss))
         + bit_value(V(t0, vss), V(vdd, vss));

    // DAC into the vbp diode
    i_dac = i_ref * (dac_offset + dac_step * code);
    I(vbp, vss) <+ i_dac * drain_factor(V(vbp, vss), $vt);
    I(vdd, vbp) <+ curve_1d((V(vdd, vbp) - vbp_centre) / vbp_scale,
                            vbp_c0, vbp_c1, vbp_c2, vbp_c3, vbp_c4, vbp_c5, vbp_c6)
                   * drain_factor(V(vdd, vbp), $vt);

    // vbn_buf chain
    I(vdd, vbn_buf) <+ vbn_ratio * i_ref * drain_factor(V(vdd, vbn_buf), $vt);
    I(vbn_buf, vss) <+ curve_1d((V(vbn_buf, vss) - vbn_centre) / vbn_scale,
                                vbn_c0, vbn_c1, vbn_c2, vbn_c3, vbn_c4, vbn_c5, vbn_c6)
                       * drain_factor(V(vbn_buf, vss), $vt);

    // rest of the supply current
    I(vdd, vss) <+ aux_ratio * i_ref * drain_factor(V(vdd, vss), $vt);

    // power-down switches
    I(vdd, vbp)     <+ off * g_off * V(vdd, vbp);
    I(vbn_buf, vss) <+ off * g_off * V(vbn_buf, vss);

    I(iref, vss)    <+ c_iref * ddt(V(iref, vss));
    I(vbp, vss)     <+ c_vbp * ddt(V(vbp, vss));
    I(vbn_buf, vss) <+ c_vbn * ddt(V(vbn_buf, vss));
end

endmodule
