// ----------------------------------------------------------------------------
// lowifpole_trim_tb.sv : trim register replay of a stimulus file
// ----------------------------------------------------------------------------

`timescale 1ns/1ns

module lowifpole_trim_tb;

    localparam int TICK_NS = 50;

    logic       rst_n = 1'b1;
    logic       sclk  = 1'b0;
    logic       sdi   = 1'b0;
    logic       sen   = 1'b0;
    logic [4:0] t;
    logic       frame_full;

    lowifpole_trim dut (.*);

    string  stimulus;
    int     file;
    int     tick;
    int     items;
    logic   [3:0] row;

    // One row a tick (rst_n sclk sdi sen), t printed at the end of every tick
    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus))
            $fatal(1, "no +stimulus=FILE");
        file = $fopen(stimulus, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", stimulus);

        tick = 0;
        while (!$feof(file)) begin
            items = $fscanf(file, "%b\n", row);
            if (items != 1)
                $fatal(1, "unreadable row after tick %0d", tick);
            {rst_n, sclk, sdi, sen} = row;
            #(TICK_NS);
            $display("tick %0d %b", tick, t);
            tick++;
        end
        $fclose(file);
        $display("ticks = %0d", tick);
        $finish(0);
    end

endmodule
