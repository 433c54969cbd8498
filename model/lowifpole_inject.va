// ----------------------------------------------------------------------------
// lowifpole_inject.va : input hold gates and injection inverters
// ----------------------------------------------------------------------------

`include "disciplines.vams"

module lowifpole_inject_va(inip, inin, inqp, inqn, sq_i, sq_ib, sq_q, sq_qb,
                           inj_ip, inj_in, inj_qp, inj_qn, cal_en, wide, wide_en,
                           vdd, vss);

inout inip, inin, inqp, inqn, sq_i, sq_ib, sq_q, sq_qb;
inout inj_ip, inj_in, inj_qp, inj_qn, cal_en, wide, wide_en, vdd, vss;
electrical inip, inin, inqp, inqn, sq_i, sq_ib, sq_q, sq_qb;
electrical inj_ip, inj_in, inj_qp, inj_qn, cal_en, wide, wide_en, vdd, vss;

// ============================================================================
// Parameters
// ============================================================================

parameter real bit_width = 0.02 from (0:inf);     // smooth threshold at vdd/2

// transmission gates across each input pair
parameter real r_on      = 300 from (0:inf);
parameter real g_off     = 1e-12 from [0:inf);
parameter real c_hold    = 5e-15 from [0:inf);    // off-state load of each input pin

// inverters on the injection pins
parameter real r_driver  = 5e3 from (0:inf);      // output resistance
parameter real c_driver  = 2e-15 from [0:inf);    // own drain load
parameter real c_square  = 2e-15 from [0:inf);    // gate load on each square

// mode gate, wide_en = wide and not cal_en
parameter real r_mode    = 10e3 from (0:inf);     // NOR output resistance
parameter real c_mode    = 20e-15 from [0:inf);   // wide_en wire and switch inverters
parameter real c_wide    = 1e-15 from [0:inf);    // gate load on wide

analog function real bit_value;
    input v, v_supply;
    real v, v_supply;
    bit_value = 0.5 * (1 + tanh((v - v_supply / 2) / bit_width));
endfunction

real hold, supply, mode;

`define INVERTER(input_pin, output_pin) \
    I(output_pin, vss) <+ (V(output_pin, vss) \
                           - supply * (1 - bit_value(V(input_pin, vss), supply))) / r_driver; \
    I(output_pin, vss) <+ c_driver * ddt(V(output_pin, vss)); \
    I(input_pin, vss)  <+ c_square * ddt(V(input_pin, vss));

analog begin
    supply = V(vdd, vss);

    // input hold
    hold = bit_value(V(cal_en, vss), supply);
    I(inip, inin) <+ (hold / r_on + g_off) * V(inip, inin);
    I(inqp, inqn) <+ (hold / r_on + g_off) * V(inqp, inqn);
    I(inip, vss)  <+ c_hold * ddt(V(inip, vss));
    I(inin, vss)  <+ c_hold * ddt(V(inin, vss));
    I(inqp, vss)  <+ c_hold * ddt(V(inqp, vss));
    I(inqn, vss)  <+ c_hold * ddt(V(inqn, vss));

    // mode gate
    mode = bit_value(V(wide, vss), supply) * (1 - hold);
    I(wide_en, vss) <+ (V(wide_en, vss) - supply * mode) / r_mode;
    I(wide_en, vss) <+ c_mode * ddt(V(wide_en, vss));
    I(wide, vss)    <+ c_wide * ddt(V(wide, vss));

    // inputs crossed, so inj_ip follows sq_i and inj_qp follows sq_q
    `INVERTER(sq_ib, inj_ip)
    `INVERTER(sq_i, inj_in)
    `INVERTER(sq_qb, inj_qp)
    `INVERTER(sq_q, inj_qn)
end

endmodule
