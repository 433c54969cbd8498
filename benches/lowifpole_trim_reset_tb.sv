// ----------------------------------------------------------------------------
// lowifpole_trim_reset_tb.sv : trim register reset test in Icarus
// ----------------------------------------------------------------------------

`timescale 1ns/1ns

module lowifpole_trim_reset_tb;

    localparam logic [4:0] RESET_CODE  = 5'd16;
    localparam logic [4:0] OTHER_CODE  = 5'd5;
    localparam int         HALF_PERIOD = 50;

    // inputs stay x until driven, as at power-up
    logic       rst_n;
    logic       sclk;
    logic       sdi;
    logic       sen;
    logic [4:0] t;
    logic       frame_full;

    int unknowns = 0;
    int errors   = 0;

    lowifpole_trim dut (.*);

    // ---- Helpers ---------------------------------------------------------------

    task automatic look(input string when, input logic [4:0] expected);
        for (int k = 0; k < 5; k++)
            if ($isunknown(t[k]))
                unknowns++;
        if (!$isunknown(t) && t != expected)
            errors++;
        $display("%-28s t %b, expected %b", when, t, expected);
    endtask

    task automatic clock_bit(input logic bit_value);
        sclk = 1'b0;
        sdi  = bit_value;
        #(HALF_PERIOD);
        sclk = 1'b1;
        #(HALF_PERIOD);
    endtask

    task automatic pulse_sen();
        sclk = 1'b0;
        sen  = 1'b1;
        #(2 * HALF_PERIOD);
        sen  = 1'b0;
        #(HALF_PERIOD);
    endtask

    // ---- Sequence --------------------------------------------------------------

    initial begin
        // reset asserted while every other input is still x
        #(HALF_PERIOD);
        rst_n = 1'b0;
        #(HALF_PERIOD);
        look("reset, inputs x", RESET_CODE);

        // clocks and sen during reset
        for (int k = 0; k < 5; k++)
            clock_bit(OTHER_CODE[4 - k]);
        pulse_sen();
        look("reset, port toggled", RESET_CODE);

        rst_n = 1'b1;
        #(HALF_PERIOD);
        look("reset released", RESET_CODE);

        // a written code, then reset in the middle of a frame
        for (int k = 0; k < 5; k++)
            clock_bit(OTHER_CODE[4 - k]);
        pulse_sen();
        look("code written", OTHER_CODE);

        clock_bit(1'b1);
        clock_bit(1'b0);
        rst_n = 1'b0;
        #(HALF_PERIOD);
        look("reset within a frame", RESET_CODE);

        rst_n = 1'b1;
        sclk  = 1'b0;
        #(HALF_PERIOD);
        look("released within a frame", RESET_CODE);

        // the rest of that frame must not latch
        for (int k = 0; k < 3; k++)
            clock_bit(1'b1);
        pulse_sen();
        look("rest of the frame", RESET_CODE);

        $display("reset_unknowns = %0d", unknowns);
        $display("reset_errors = %0d", errors);
        if (unknowns != 0 || errors != 0)
            $fatal(1, "trim register fails its reset test");
        $finish(0);
    end

endmodule
