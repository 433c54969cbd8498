// ----------------------------------------------------------------------------
// lowifpole_cal.sv : SAR calibrator of the filter's f0
// ----------------------------------------------------------------------------

module lowifpole_cal #(
    parameter int CODE_OFFSET = 0
) (
    input  logic       rst_n,
    input  logic       clk_ref,
    input  logic       cal_en,
    input  logic       pd,
    input  logic       decision,
    input  logic       serial_mark,
    output logic       searching,
    output logic [4:0] trial,
    output logic [4:0] cal_code,
    output logic       cal_mark,
    output logic       cal_done,
    output logic       sq_i,
    output logic       sq_ib,
    output logic       sq_q,
    output logic       sq_qb,
    output logic       rst,
    output logic       clk_cmp
);

    localparam logic [4:0]  RESET_CODE    = 5'd16;
    localparam logic [4:0]  FIRST_TRIAL   = 5'b10000;
    localparam int          CODE_MAX      = 31;
    localparam logic [11:0] SETTLE_LAST   = 12'd255;
    localparam logic [11:0] COMPARE_CYCLE = 12'd2304;

    // The first bit settles 64 cycles longer (320 cycles, 20 us). A rise of
    // cal_en with wide high switches the filter back to narrow mode, and the
    // filter needs up to 20 us to settle from that mode change.
    localparam logic [11:0] FIRST_SETTLE_LAST   = 12'd319;
    localparam logic [11:0] FIRST_COMPARE_CYCLE = 12'd2368;

    typedef enum logic [1:0] {IDLE, SEARCH, FINISH, DONE} state_t;

    state_t      state;
    state_t      state_next;
    logic [11:0] count;
    logic [11:0] count_next;
    logic [4:0]  mask;
    logic [4:0]  mask_next;
    logic [4:0]  code;
    logic [4:0]  code_next;
    logic        verdict;
    logic [3:0]  phase;
    logic [3:0]  phase_next;

    // ---- Run request ----------------------------------------------------------

    // pd or a low cal_en resets the search at once, whether or not clk_ref
    // runs, and the release is synchronised to clk_ref. The search's first
    // step therefore comes on the third rising edge of clk_ref after cal_en
    // is high with pd low.
    //
    // arm_n is an always_comb variable, not a net, because always_comb runs
    // once at time zero after the flops wait on it. arm_n then falls from x
    // at time zero, so a reset level held from time zero clears the flops
    // even with clk_ref stopped.
    logic arm_n;
    logic [1:0] arm_sync;

    always_comb arm_n = rst_n & cal_en & ~pd;

    always_ff @(posedge clk_ref or negedge arm_n) begin
        if (!arm_n)
            arm_sync <= 2'b00;
        else
            arm_sync <= {arm_sync[0], 1'b1};
    end

    wire run_n = arm_sync[1];

    // ---- Clock gate -----------------------------------------------------------

    // A latch, transparent while clk_ref is low, ahead of an AND keeps the
    // gated clock free of glitches. It runs from the search's start until the
    // result is loaded.
    logic gate_open;
    logic clk_run;
    wire  gate_enable = run_n && state != DONE;

    always_latch begin
        if (!clk_ref)
            gate_open <= gate_enable;
    end

    assign clk_run = clk_ref & gate_open;

    // ---- Sequence -------------------------------------------------------------

    function automatic logic [4:0] with_offset(input logic [4:0] value);
        int sum;
        sum = int'(value) + CODE_OFFSET;
        if (sum < 0)
            return 5'd0;
        if (sum > CODE_MAX)
            return 5'd31;
        return sum[4:0];
    endfunction

    // Each bit takes 2305 cycles: count 0 to 255 settles with rst high, 256
    // to 2303 integrates, and 2304 compares. The first bit takes 2369, with
    // its settling up to count 319. The decision of a bit is applied at
    // count 0 of the next one (or in FINISH after the last), while clk_cmp
    // is still high, so that it has a full cycle to settle in verdict.
    wire        first_bit     = mask == FIRST_TRIAL;
    wire [11:0] settle_last   = first_bit ? FIRST_SETTLE_LAST : SETTLE_LAST;
    wire [11:0] compare_cycle = first_bit ? FIRST_COMPARE_CYCLE : COMPARE_CYCLE;

    always_comb begin
        state_next = state;
        count_next = count;
        mask_next  = mask;
        code_next  = code;

        case (state)
            IDLE: begin
                state_next = SEARCH;
                count_next = '0;
                mask_next  = FIRST_TRIAL;
                code_next  = FIRST_TRIAL;
            end

            SEARCH: begin
                count_next = count + 12'd1;
                if (count == '0 && mask != FIRST_TRIAL)
                    code_next = (code & ~((mask << 1) & {5{verdict}})) | mask;
                if (count == compare_cycle) begin
                    count_next = '0;
                    if (mask == 5'b00001)
                        state_next = FINISH;
                    else
                        mask_next = mask >> 1;
                end
            end

            FINISH: begin
                state_next = DONE;
                code_next  = code & ~{4'b0000, verdict};
            end

            default: ;
        endcase
    end

    // squares, one clk_ref cycle a step of a twisted ring
    wire squares_on = state_next == SEARCH || state_next == FINISH;

    assign phase_next = squares_on ? {phase[2:0], ~phase[3]} : 4'b0000;

    always_ff @(posedge clk_run or negedge run_n) begin
        if (!run_n) begin
            state   <= IDLE;
            count   <= '0;
            mask    <= FIRST_TRIAL;
            code    <= FIRST_TRIAL;
            verdict <= 1'b0;
            phase   <= 4'b0000;
            sq_ib   <= 1'b1;
            sq_qb   <= 1'b1;
            rst     <= 1'b1;
            clk_cmp <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            mask  <= mask_next;
            code  <= code_next;

            if (state == SEARCH && count == compare_cycle)
                verdict <= decision;

            phase <= phase_next;
            sq_ib <= ~phase_next[0];
            sq_qb <= ~phase_next[2];

            // rst falls for counts 256 to 2304 (320 to 2368 in the first
            // bit), clk_cmp rises for the compare count and the cycle after it
            rst     <= !(state == SEARCH && count >= settle_last && count < compare_cycle);
            clk_cmp <= state == SEARCH && count >= compare_cycle - 12'd1;
        end
    end

    assign sq_i = phase[0];
    assign sq_q = phase[2];

    assign searching = state == SEARCH || state == FINISH;
    assign trial     = code;

    // ---- Result ---------------------------------------------------------------

    // cal_mark is set unlike serial_mark when a result is loaded, and a
    // serial write sets serial_mark equal to it, so the later of the two
    // codes is shown.
    always_ff @(posedge clk_run or negedge rst_n) begin
        if (!rst_n) begin
            cal_code <= RESET_CODE;
            cal_mark <= 1'b0;
            cal_done <= 1'b0;
        end else if (state == IDLE) begin
            cal_done <= 1'b0;
        end else if (state == FINISH) begin
            cal_code <= with_offset(code_next);
            cal_mark <= ~serial_mark;
            cal_done <= 1'b1;
        end
    end

endmodule
