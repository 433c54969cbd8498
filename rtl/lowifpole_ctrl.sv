// ----------------------------------------------------------------------------
// lowifpole_ctrl.sv : trim register and f0 calibrator
// ----------------------------------------------------------------------------

module lowifpole_ctrl #(
    parameter int CODE_OFFSET = 0
) (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sdi,
    input  logic       sen,
    input  logic       clk_ref,
    input  logic       cal_en,
    input  logic       pd,
    input  logic       decision,
    output logic       cal_done,
    output logic       sq_i,
    output logic       sq_ib,
    output logic       sq_q,
    output logic       sq_qb,
    output logic       rst,
    output logic       clk_cmp,
    output logic [4:0] t
);

    logic [4:0] serial_code;
    logic [4:0] cal_code;
    logic [4:0] trial;
    logic       frame_full;
    logic       searching;
    logic       serial_mark;
    logic       cal_mark;

    // ---- Reset ----------------------------------------------------------------

    // reset_n is an always_comb variable, not a net, because always_comb runs
    // once at time zero after the flops wait on it. reset_n then falls from x
    // at time zero, so an rst_n level held from time zero clears every flop
    // it resets even with no clock running.
    logic reset_n;

    always_comb reset_n = rst_n;

    lowifpole_trim trim (
        .rst_n      (reset_n),
        .sclk,
        .sdi,
        .sen,
        .t          (serial_code),
        .frame_full
    );

    lowifpole_cal #(
        .CODE_OFFSET (CODE_OFFSET)
    ) cal (
        .rst_n       (reset_n),
        .clk_ref,
        .cal_en,
        .pd,
        .decision,
        .serial_mark,
        .searching,
        .trial,
        .cal_code,
        .cal_mark,
        .cal_done,
        .sq_i,
        .sq_ib,
        .sq_q,
        .sq_qb,
        .rst,
        .clk_cmp
    );

    // ---- Later of the two codes -----------------------------------------------

    // The marks cross between sen and clk_ref. Each is read only on the edge
    // that loads its own side's code, and changes only on the other side's
    // load, so a serial write must not coincide with the end of a search.
    always_ff @(posedge sen or negedge reset_n) begin
        if (!reset_n)
            serial_mark <= 1'b0;
        else if (frame_full)
            serial_mark <= cal_mark;
    end

    assign t = searching                 ? trial
             : (serial_mark == cal_mark) ? serial_code
             :                             cal_code;

endmodule
