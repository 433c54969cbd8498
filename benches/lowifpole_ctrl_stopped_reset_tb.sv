// ----------------------------------------------------------------------------
// lowifpole_ctrl_stopped_reset_tb.sv : reset test with clk_ref stopped
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module lowifpole_ctrl_stopped_reset_tb;

    localparam logic [4:0] RESET_CODE   = 5'd16;
    localparam logic [4:0] OTHER_CODE   = 5'd5;
    localparam real        HALF_PERIOD  = 50.0;
    localparam real        PULSE_START  = 5.0;
    localparam real        PULSE_LENGTH = 200.0;

    // Every input is set in its declaration, so it holds a known level from
    // time zero with no edge to mark it. clk_ref never runs, as in a system
    // that trims by the serial port alone.
    logic       rst_n    = 1'b1;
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
        rst_n = 1'b1;
        #(HALF_PERIOD);
        look("released, clk_ref stopped", RESET_CODE, 1'b0);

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
