// ----------------------------------------------------------------------------
// lowifpole_ctrl_reset_tb.sv : control block reset test in Icarus
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module lowifpole_ctrl_reset_tb;

    localparam logic [4:0] RESET_CODE   = 5'd16;
    localparam logic [4:0] OTHER_CODE   = 5'd5;
    localparam logic [4:0] CAL_CODE     = 5'd9;
    localparam real        HALF_PERIOD  = 50.0;
    localparam real        REF_HALF     = 31.25;
    localparam int         SEARCH_LIMIT = 12000;

    // inputs stay x until driven, as at power-up
    logic       rst_n;
    logic       sclk;
    logic       sdi;
    logic       sen;
    logic       clk_ref;
    logic       cal_en;
    logic       pd;
    logic       decision;
    logic       cal_done;
    logic       sq_i;
    logic       sq_ib;
    logic       sq_q;
    logic       sq_qb;
    logic       rst;
    logic       clk_cmp;
    logic [4:0] t;

    int  unknowns = 0;
    int  errors   = 0;
    bit  ref_on   = 1'b0;
    bit  detector = 1'b0;

    lowifpole_ctrl dut (.*);

    // ---- Clock and detector ----------------------------------------------------

    always begin
        wait (ref_on);
        clk_ref = 1'b0;
        #(REF_HALF);
        clk_ref = 1'b1;
        #(REF_HALF);
    end

    // lead above CAL_CODE, x while clk_cmp is low
    always @(clk_cmp) begin
        if (detector && clk_cmp === 1'b1)
            #5 decision = t > CAL_CODE;
        else
            decision = 1'bx;
    end

    // ---- Helpers ---------------------------------------------------------------

    `include "lowifpole_ctrl_reset_tasks.svh"

    task automatic calibrate();
        int cycles;
        cal_en = 1'b1;
        cycles = 0;
        while (cal_done !== 1'b1 && cycles < SEARCH_LIMIT) begin
            @(posedge clk_ref);
            cycles++;
        end
        #(HALF_PERIOD);
    endtask

    // ---- Sequence --------------------------------------------------------------

    initial begin
        // reset asserted while every other input is still x
        #(HALF_PERIOD);
        rst_n = 1'b0;
        #(HALF_PERIOD);
        look("reset, inputs x", RESET_CODE, 1'b0);

        // every input toggled during reset
        ref_on = 1'b1;
        cal_en = 1'b1;
        pd     = 1'b0;
        for (int k = 0; k < 5; k++)
            clock_bit(OTHER_CODE[4 - k]);
        pulse_sen();
        decision = 1'b1;
        #(20 * REF_HALF);
        look("reset, inputs toggled", RESET_CODE, 1'b0);

        cal_en = 1'b0;
        #(HALF_PERIOD);
        rst_n = 1'b1;
        #(4 * REF_HALF);
        look("reset released", RESET_CODE, 1'b0);

        // a written code, then reset in the middle of a frame
        write_code(OTHER_CODE);
        look("code written", OTHER_CODE, 1'b0);

        clock_bit(1'b1);
        clock_bit(1'b0);
        rst_n = 1'b0;
        #(HALF_PERIOD);
        look("reset within a frame", RESET_CODE, 1'b0);

        rst_n = 1'b1;
        sclk  = 1'b0;
        #(HALF_PERIOD);
        look("released within a frame", RESET_CODE, 1'b0);

        // the rest of that frame must not latch
        for (int k = 0; k < 3; k++)
            clock_bit(1'b1);
        pulse_sen();
        look("rest of the frame", RESET_CODE, 1'b0);

        // reset in the integration window of the first bit
        write_code(OTHER_CODE);
        cal_en = 1'b1;
        repeat (1000) @(posedge clk_ref);
        rst_n = 1'b0;
        #(HALF_PERIOD);
        look("reset within a search", RESET_CODE, 1'b0);

        cal_en = 1'b0;
        #(HALF_PERIOD);
        rst_n = 1'b1;
        #(4 * REF_HALF);
        look("released after a search", RESET_CODE, 1'b0);

        // reset after a whole calibration
        detector = 1'b1;
        calibrate();
        cal_en = 1'b0;
        #(HALF_PERIOD);
        look("calibrated", CAL_CODE, 1'b1);

        rst_n = 1'b0;
        #(HALF_PERIOD);
        look("reset after calibration", RESET_CODE, 1'b0);

        rst_n = 1'b1;
        #(4 * REF_HALF);
        look("released after calibration", RESET_CODE, 1'b0);

        report();
    end

endmodule
