// ----------------------------------------------------------------------------
// lowifpole_ctrl_reset_tasks.svh : pin checks and frames of the reset tests
// ----------------------------------------------------------------------------

// Included in a testbench module after its pins, HALF_PERIOD and the counts
// unknowns and errors.

// every output bit, against its idle level and a code
task automatic look(input string when, input logic [4:0] code, input logic done);
    logic [11:0] got;
    logic [11:0] expected;
    got      = {t, cal_done, sq_i, sq_ib, sq_q, sq_qb, rst, clk_cmp};
    expected = {code, done, 1'b0, 1'b1, 1'b0, 1'b1, 1'b1, 1'b0};
    for (int k = 0; k < 12; k++)
        if ($isunknown(got[k]))
            unknowns++;
    if (!$isunknown(got) && got != expected)
        errors++;
    $display("%-32s t %b done %b sq %b%b%b%b rst %b cmp %b, expected t %b done %b",
             when, t, cal_done, sq_i, sq_ib, sq_q, sq_qb, rst, clk_cmp, code, done);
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

task automatic write_code(input logic [4:0] code);
    for (int k = 0; k < 5; k++)
        clock_bit(code[4 - k]);
    pulse_sen();
endtask

task automatic report();
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_errors = %0d", errors);
    if (unknowns != 0 || errors != 0)
        $fatal(1, "control block fails its reset test");
    $finish(0);
endtask
