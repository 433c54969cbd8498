// ----------------------------------------------------------------------------
// lowifpole_ctrl_tb.sv : control block self-checking testbench in Icarus
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module lowifpole_ctrl_tb;

    localparam int  UNITS        = 3;
    localparam real REF_HALF     = 31.25;
    localparam real SCLK_HALF    = 50.0;
    localparam real DRIVE_DELAY  = 10.0;
    localparam real ANSWER_DELAY = 5.0;

    // sequence of the calibrator, whose first bit settles longer
    localparam int SETTLE_CYCLES    = 256;
    localparam int FIRST_EXTRA      = 64;
    localparam int INTEGRATE_CYCLES = 2048;
    localparam int BIT_CYCLES       = SETTLE_CYCLES + INTEGRATE_CYCLES + 1;
    localparam int FIRST_CYCLES     = BIT_CYCLES + FIRST_EXTRA;
    localparam int SEARCH_CYCLES    = 5 * BIT_CYCLES + FIRST_EXTRA + 1;
    localparam real FIRST_SETTLE_NS = 20_000.0;
    localparam int START_CYCLES     = 3;
    localparam int SQUARE_PERIOD    = 8;
    localparam int SEARCH_LIMIT     = SEARCH_CYCLES + 100;
    localparam int MESSAGE_LIMIT    = 30;

    localparam logic [4:0] RESET_CODE = 5'd16;

    typedef logic [UNITS-1:0][4:0] codes_t;

    logic rst_n;
    logic sclk    = 1'b0;
    logic sdi     = 1'b0;
    logic sen     = 1'b0;
    logic clk_ref = 1'b0;
    logic cal_en  = 1'b0;
    logic pd      = 1'b0;

    logic [UNITS-1:0] decision;
    logic [UNITS-1:0] cal_done;
    logic [UNITS-1:0] sq_i;
    logic [UNITS-1:0] sq_ib;
    logic [UNITS-1:0] sq_q;
    logic [UNITS-1:0] sq_qb;
    logic [UNITS-1:0] rst;
    logic [UNITS-1:0] clk_cmp;
    logic [4:0]       t [UNITS];

    int  passed    = 0;
    int  failed    = 0;
    int  messages  = 0;
    int  threshold = 16;
    int  cycle     = 0;
    int  en_cycle  = 0;
    bit  ref_run   = 1'b1;
    real en_time   = 0.0;
    real done_time = 0.0;

    // ---- Checks ----------------------------------------------------------------

    function automatic void fail(input string what);
        failed++;
        if (messages < MESSAGE_LIMIT)
            $display("FAIL at %0d ns: %s", $time, what);
        messages++;
    endfunction

    function automatic void check(input bit good, input string what);
        if (good)
            passed++;
        else
            fail(what);
    endfunction

    function automatic int clamp(input int value);
        return value < 0 ? 0 : value > 31 ? 31 : value;
    endfunction

    function automatic int offset_of(input int unit);
        return unit == 0 ? 0 : unit == 1 ? 4 : -4;
    endfunction

    // SAR answer of a detector that leads for codes above the threshold
    function automatic int sar_code(input int limit);
        int code;
        code = 0;
        for (int k = 4; k >= 0; k--)
            if (!(code + (1 << k) > limit))
                code += 1 << k;
        return code;
    endfunction

    function automatic int trial_of(input int limit, input int bit_index);
        int code;
        code = 0;
        for (int k = 4; k > 4 - bit_index; k--)
            if (!(code + (1 << k) > limit))
                code += 1 << k;
        return code + (1 << (4 - bit_index));
    endfunction

    // ---- Clock -----------------------------------------------------------------

    always begin
        #(REF_HALF);
        if (ref_run)
            clk_ref = ~clk_ref;
    end

    always @(posedge clk_ref)
        cycle++;

    always @(posedge cal_done[0])
        done_time = $realtime;

    // ---- Control blocks, each with its own detector and monitor ----------------

    for (genvar unit = 0; unit < UNITS; unit++) begin : units
        localparam int OFFSET = unit == 0 ? 0 : unit == 1 ? 4 : -4;

        lowifpole_ctrl #(
            .CODE_OFFSET (OFFSET)
        ) dut (
            .rst_n,
            .sclk,
            .sdi,
            .sen,
            .clk_ref,
            .cal_en,
            .pd,
            .decision (decision[unit]),
            .cal_done (cal_done[unit]),
            .sq_i     (sq_i[unit]),
            .sq_ib    (sq_ib[unit]),
            .sq_q     (sq_q[unit]),
            .sq_qb    (sq_qb[unit]),
            .rst      (rst[unit]),
            .clk_cmp  (clk_cmp[unit]),
            .t        (t[unit])
        );

        // The answer comes a little after clk_cmp rises and is held until it
        // falls. It reads x at any other time.
        always @(clk_cmp[unit]) begin
            if (clk_cmp[unit] === 1'b1)
                #(ANSWER_DELAY) decision[unit] = int'(t[unit]) > threshold;
            else
                decision[unit] = 1'bx;
        end

        // The monitor samples mid-cycle and holds every output to the cycle
        // of the search it expects, from the first square edge on. It counts
        // one failure at most a search.
        bit watching = 1'b0;
        bit clean    = 1'b1;
        int start    = 0;

        always @(negedge clk_ref) begin
            int    step;
            int    bit_index;
            int    in_bit;
            int    bit_length;
            int    settle_length;
            bit    settle;
            bit    compare;
            int    code;
            string where;

            if (!cal_en || pd) begin
                watching = 1'b0;
                idle_outputs(unit, "idle");
            end else if (!watching && sq_i[unit] === 1'b1) begin
                watching = 1'b1;
                clean    = 1'b1;
                start    = cycle;
                if (cycle - en_cycle != START_CYCLES) begin
                    fail($sformatf("unit %0d: search started %0d cycles after cal_en",
                                   unit, cycle - en_cycle));
                    clean = 1'b0;
                end
            end

            if (watching) begin
                step  = cycle - start;
                where = $sformatf("unit %0d cycle %0d of the search", unit, step);
                if (step < FIRST_CYCLES) begin
                    bit_index     = 0;
                    in_bit        = step;
                    bit_length    = FIRST_CYCLES;
                    settle_length = SETTLE_CYCLES + FIRST_EXTRA;
                end else begin
                    bit_index     = (step - FIRST_EXTRA) / BIT_CYCLES;
                    in_bit        = (step - FIRST_EXTRA) % BIT_CYCLES;
                    bit_length    = BIT_CYCLES;
                    settle_length = SETTLE_CYCLES;
                end

                if (step < SEARCH_CYCLES) begin
                    settle  = in_bit < settle_length || step == SEARCH_CYCLES - 1;
                    compare = (in_bit == bit_length - 1)
                           || (in_bit == 0 && bit_index > 0)
                           || step == SEARCH_CYCLES - 1;
                    if (in_bit == 0 && bit_index > 0)
                        code = trial_of(threshold, bit_index - 1);
                    else if (step == SEARCH_CYCLES - 1)
                        code = trial_of(threshold, 4);
                    else
                        code = trial_of(threshold, bit_index);

                    if (clean && (sq_i[unit] !== ((step % SQUARE_PERIOD) < 4)
                            || sq_q[unit] !== (((step + 6) % SQUARE_PERIOD) < 4)
                            || sq_ib[unit] !== ~sq_i[unit] || sq_qb[unit] !== ~sq_q[unit])) begin
                        fail($sformatf("%s: squares %b%b%b%b", where, sq_i[unit],
                                       sq_ib[unit], sq_q[unit], sq_qb[unit]));
                        clean = 1'b0;
                    end
                    if (clean && (rst[unit] !== settle || clk_cmp[unit] !== compare)) begin
                        fail($sformatf("%s: rst %b clk_cmp %b, expected %b %b", where,
                                       rst[unit], clk_cmp[unit], settle, compare));
                        clean = 1'b0;
                    end
                    if (clean && (t[unit] !== code[4:0] || cal_done[unit] !== 1'b0)) begin
                        fail($sformatf("%s: t %0d cal_done %b, expected %0d 0", where,
                                       t[unit], cal_done[unit], code));
                        clean = 1'b0;
                    end
                end else begin
                    watching = 1'b0;
                    idle_outputs(unit, "after the search");
                    check(cal_done[unit] === 1'b1,
                          $sformatf("unit %0d: cal_done low after the search", unit));
                    check(step == SEARCH_CYCLES,
                          $sformatf("unit %0d: search of %0d cycles", unit, step));
                    if (clean)
                        passed++;
                end
            end
        end
    end

    // ---- Port helpers ----------------------------------------------------------

    function automatic void idle_outputs(input int unit, input string when);
        if (sq_i[unit] !== 1'b0 || sq_ib[unit] !== 1'b1 || sq_q[unit] !== 1'b0
                || sq_qb[unit] !== 1'b1 || rst[unit] !== 1'b1 || clk_cmp[unit] !== 1'b0)
            fail($sformatf("unit %0d %s: sq %b%b%b%b rst %b clk_cmp %b", unit, when,
                           sq_i[unit], sq_ib[unit], sq_q[unit], sq_qb[unit], rst[unit],
                           clk_cmp[unit]));
    endfunction

    task automatic expect_codes(input string when, input codes_t code, input logic done);
        for (int unit = 0; unit < UNITS; unit++) begin
            check(t[unit] === code[unit],
                  $sformatf("%s: unit %0d t %0d, expected %0d", when, unit, t[unit],
                            code[unit]));
            check(cal_done[unit] === done,
                  $sformatf("%s: unit %0d cal_done %b, expected %b", when, unit,
                            cal_done[unit], done));
        end
    endtask

    task automatic expect_code(input string when, input int code, input logic done);
        expect_codes(when, {UNITS{code[4:0]}}, done);
    endtask

    task automatic expect_idle(input string when);
        int held;
        held = failed;
        for (int unit = 0; unit < UNITS; unit++)
            idle_outputs(unit, when);
        check(failed == held, {when, ": outputs static"});
    endtask

    task automatic write_code(input logic [4:0] code, input int clocks = 5);
        for (int k = 0; k < clocks; k++) begin
            sclk = 1'b0;
            sdi  = k < 5 ? code[4 - k] : 1'b0;
            #(SCLK_HALF);
            sclk = 1'b1;
            #(SCLK_HALF);
        end
        sclk = 1'b0;
        sen  = 1'b1;
        #(2 * SCLK_HALF);
        sen  = 1'b0;
        #(SCLK_HALF);
    endtask

    // cal_en and pd change mid-cycle, away from the rising edges
    task automatic mid_cycle();
        @(negedge clk_ref);
        #(DRIVE_DELAY);
    endtask

    task automatic start_search(input int limit);
        threshold = limit;
        mid_cycle();
        cal_en   = 1'b1;
        en_cycle = cycle;
        en_time  = $realtime;
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge clk_ref);
        mid_cycle();
    endtask

    task automatic finish_search(input string when);
        int cycles;
        cycles = START_CYCLES + 1;
        repeat (cycles) @(posedge clk_ref);
        while (cal_done !== {UNITS{1'b1}} && cycles < SEARCH_LIMIT) begin
            @(posedge clk_ref);
            cycles++;
        end
        check(cal_done === {UNITS{1'b1}}, {when, ": cal_done rises"});
        mid_cycle();
    endtask

    function automatic codes_t result_codes(input int limit);
        codes_t code;
        for (int unit = 0; unit < UNITS; unit++)
            code[unit] = 5'(clamp(sar_code(limit) + offset_of(unit)));
        return code;
    endfunction

    // whole search, cal_en held a while after cal_done and then dropped
    task automatic calibrate(input int limit, input string when);
        codes_t code;
        start_search(limit);
        finish_search(when);
        code = result_codes(limit);
        $display("%s: t %0d %0d %0d, expected %0d %0d %0d", when, t[0], t[1], t[2],
                 code[0], code[1], code[2]);
        expect_codes(when, code, 1'b1);
        wait_cycles(20);
        expect_idle({when, ", cal_en still high"});
        cal_en = 1'b0;
        wait_cycles(4);
        expect_codes({when, ", cal_en low"}, code, 1'b1);
    endtask

    // ---- Cases -----------------------------------------------------------------

    initial begin
        codes_t code;
        codes_t held;
        real search_us;
        int  rises [$];
        int  falls [$];
        int  cmp_rises [$];
        int  sq_i_rises [$];
        int  sq_q_rises [$];

        // reset, from x so that the flops see an edge
        #1;
        rst_n = 1'b0;
        #(3 * REF_HALF);
        rst_n = 1'b1;
        wait_cycles(4);
        expect_code("after reset", RESET_CODE, 1'b0);
        expect_idle("after reset");

        // idle with clk_ref running
        wait_cycles(200);
        expect_idle("idle");

        // figures of one search, from the edges of unit 0
        threshold = 21;
        start_search(21);
        fork
            begin : edges
                forever begin
                    @(posedge clk_ref);
                    #(DRIVE_DELAY);
                    if (rst[0] !== 1'b1 && rises.size() == falls.size())
                        falls.push_back(cycle);
                    if (rst[0] === 1'b1 && falls.size() > rises.size())
                        rises.push_back(cycle);
                    if (clk_cmp[0] === 1'b1 && (cmp_rises.size() == 0
                            || cmp_rises[$] < cycle - 2))
                        cmp_rises.push_back(cycle);
                    if (sq_i[0] === 1'b1 && (sq_i_rises.size() == 0
                            || sq_i_rises[$] < cycle - 4))
                        sq_i_rises.push_back(cycle);
                    if (sq_q[0] === 1'b1 && (sq_q_rises.size() == 0
                            || sq_q_rises[$] < cycle - 4))
                        sq_q_rises.push_back(cycle);
                end
            end
            finish_search("figures");
        join_any
        disable edges;
        search_us = (done_time - en_time) / 1000.0;
        $display("search_us = %.2f", search_us);
        check(search_us > 724.0 && search_us < 725.0,
              $sformatf("search takes %.2f us, expected 724.6", search_us));
        check(falls.size() == 5 && rises.size() == 5 && cmp_rises.size() == 5,
              $sformatf("%0d integration windows and %0d comparisons, expected 5",
                        falls.size(), cmp_rises.size()));
        for (int k = 0; k < falls.size() && k < rises.size(); k++) begin
            check(falls[k] - (k == 0 ? sq_i_rises[0] : rises[k - 1])
                      == SETTLE_CYCLES + (k == 0 ? FIRST_EXTRA : 0),
                  $sformatf("bit %0d settles %0d cycles", 4 - k,
                            falls[k] - (k == 0 ? sq_i_rises[0] : rises[k - 1])));
            check(cmp_rises[k] - falls[k] == INTEGRATE_CYCLES,
                  $sformatf("bit %0d integrates %0d cycles", 4 - k, cmp_rises[k] - falls[k]));
            check(rises[k] - cmp_rises[k] == 1,
                  $sformatf("bit %0d rst rises %0d cycles after clk_cmp", 4 - k,
                            rises[k] - cmp_rises[k]));
        end
        $display("first_settle_cycles = %0d", falls[0] - sq_i_rises[0]);
        $display("settle_cycles = %0d", falls[1] - rises[0]);
        check((falls[0] - sq_i_rises[0]) * 2 * REF_HALF >= FIRST_SETTLE_NS,
              $sformatf("first bit settles %.1f ns, under the mode change's 20 us",
                        (falls[0] - sq_i_rises[0]) * 2 * REF_HALF));
        $display("integrate_cycles = %0d", cmp_rises[0] - falls[0]);
        check(sq_i_rises.size() > 100, "squares run through the search");
        for (int k = 1; k < sq_i_rises.size(); k++)
            if (sq_i_rises[k] - sq_i_rises[k - 1] != SQUARE_PERIOD)
                fail($sformatf("sq_i period of %0d cycles", sq_i_rises[k] - sq_i_rises[k - 1]));
        check(sq_q_rises.size() == sq_i_rises.size() && sq_q_rises[0] - sq_i_rises[0] == 2,
              $sformatf("sq_q lags sq_i by %0d of %0d cycles", sq_q_rises[0] - sq_i_rises[0],
                        SQUARE_PERIOD));
        code = result_codes(21);
        expect_codes("figures", code, 1'b1);
        cal_en = 1'b0;
        wait_cycles(4);

        // every threshold, with both ends and beyond them
        for (int limit = -1; limit <= 32; limit++)
            calibrate(limit, $sformatf("threshold %0d", limit));

        // serial write after cal_done, a bad frame, then a second calibration
        write_code(5'd7);
        expect_code("serial write after cal_done", 7, 1'b1);
        write_code(5'd3, 4);
        expect_code("four clocks after the write", 7, 1'b1);
        calibrate(12, "calibration after a serial write");
        write_code(5'd3, 6);
        code = result_codes(12);
        expect_codes("six clocks after calibration", code, 1'b1);

        // pd mid-search, then a new search from the MSB once pd falls
        write_code(5'd7);
        start_search(25);
        wait_cycles(2 * BIT_CYCLES + 1000);
        pd = 1'b1;
        #1;
        expect_code("pd mid-search", 7, 1'b0);
        expect_idle("pd mid-search");
        wait_cycles(100);
        expect_code("pd held", 7, 1'b0);
        pd = 1'b0;
        en_cycle = cycle;
        finish_search("search after pd");
        code = result_codes(25);
        expect_codes("search after pd", code, 1'b1);
        cal_en = 1'b0;
        wait_cycles(4);

        // cal_en dropped mid-search: the last calibration stays
        start_search(3);
        wait_cycles(BIT_CYCLES + 300);
        cal_en = 1'b0;
        #1;
        expect_codes("cal_en dropped mid-search", code, 1'b0);
        expect_idle("cal_en dropped mid-search");
        wait_cycles(50);
        calibrate(3, "search after cal_en dropped");

        // cal_en dropped with clk_ref stopped
        held = result_codes(3);
        start_search(30);
        wait_cycles(3 * BIT_CYCLES + 2100);
        ref_run = 1'b0;
        #(4 * REF_HALF);
        cal_en = 1'b0;
        #1;
        expect_codes("cal_en dropped, clk_ref stopped", held, 1'b0);
        expect_idle("cal_en dropped, clk_ref stopped");
        ref_run = 1'b1;
        wait_cycles(10);

        // serial write during a search, which the search then replaces
        start_search(9);
        wait_cycles(1000);
        write_code(5'd27);
        finish_search("serial write during a search");
        code = result_codes(9);
        expect_codes("serial write during a search", code, 1'b1);
        cal_en = 1'b0;
        wait_cycles(4);

        // serial write during a search that is then aborted
        start_search(20);
        wait_cycles(1000);
        write_code(5'd27);
        wait_cycles(1000);
        pd = 1'b1;
        #1;
        expect_code("serial write, then pd", 27, 1'b0);
        cal_en = 1'b0;
        pd     = 1'b0;
        wait_cycles(4);
        expect_code("serial write, then pd", 27, 1'b0);

        // pd pulse while idle after a calibration
        calibrate(14, "calibration ahead of a pd pulse");
        pd = 1'b1;
        wait_cycles(20);
        pd = 1'b0;
        wait_cycles(20);
        code = result_codes(14);
        expect_codes("pd pulse while idle", code, 1'b1);

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

    // ---- Time-out --------------------------------------------------------------

    initial begin
        #(100_000_000.0);
        $display("time-out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish(0);
    end

endmodule
