// ----------------------------------------------------------------------------
// lowifpole_ctrl_stopped_reset_tb.sv : reset tests with the clocks stopped
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// HELD_FROM_ZERO 0 pulses rst_n low from 5 ns for 200 ns. HELD_FROM_ZERO 1
// declares rst_n low, as a power-on reset, and holds it to 205 ns, so that
// no input has an edge at time zero.
module lowifpole_ctrl_stopped_reset_tb #(
    parameter bit HELD_FROM_ZERO = 1'b0
);

    localparam logic [4:0] RESET_CODE   = 5'd16;
    localparam logic [4:0] OTHER_CODE   = 5'd5;
    localparam real        HALF_PERIOD  = 50.0;
    localparam real        PULSE_START  = 5.0;
    localparam real        PULSE_LENGTH = 200.0;

    // Every input is set in its declaration, so it holds a known level from
    // time zero with no edge to mark it. clk_ref never runs, as in a system
    // that trims by the serial port alone, and sclk only for the frame.
    logic       rst_n    = !HELD_FROM_ZERO;
    logic       sclk     = 1'b0;
    logic       sdi      = 1'b0;
    logic       sen      = 1'b0;
    logic       clk_ref  = 1'b0;
    logic       cal_en   = 1'b0;
    logic       pd       = 1'b0;
    logic       decision = 1'b0;
    logic       cal_done;
    logic       sq_i;
    logic       sq_ib;
    logic       sq_q;
    logic       sq_qb;
    logic       rst;
    logic       clk_cmp;
    logic [4:0] t;

    int unknowns = 0;
    int errors   = 0;

    lowifpole_ctrl dut (.*);

    // ---- Helpers ---------------------------------------------------------------

    `include "lowifpole_ctrl_reset_tasks.svh"

    // ---- Sequence --------------------------------------------------------------

    initial begin
        #(PULSE_START);
        rst_n = 1'b0;
        #(PULSE_LENGTH);
        look("in reset, clocks stopped", RESET_CODE, 1'b0);
        rst_n = 1'b1;
        #(HALF_PERIOD);
        look("released, clocks stopped", RESET_CODE, 1'b0);

        // a frame, looked at halfway and after sen
        for (int k = 0; k < 3; k++)
            clock_bit(OTHER_CODE[4 - k]);
        look("within a frame", RESET_CODE, 1'b0);

        for (int k = 3; k < 5; k++)
            clock_bit(OTHER_CODE[4 - k]);
        pulse_sen();
        look("code written", OTHER_CODE, 1'b0);

        report();
    end

endmodule
