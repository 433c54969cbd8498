// ----------------------------------------------------------------------------
// lowifpole_trim.sv : serial trim register of the filter
// ----------------------------------------------------------------------------

module lowifpole_trim (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sdi,
    input  logic       sen,
    output logic [4:0] t,
    output logic       frame_full
);

    localparam logic [4:0] RESET_CODE   = 5'd16;
    localparam logic [2:0] FRAME_CLOCKS = 3'd5;
    localparam logic [2:0] COUNT_FULL   = 3'd7;

    logic [4:0] shift;
    logic [2:0] count;
    logic       frame_end;
    logic       frame_seen;

    // Every rising edge of sen ends a frame by setting frame_end unlike
    // frame_seen. The first clock after it restarts the count, so a frame that
    // fails to latch does not spoil the next one. frame_end is not toggled,
    // because a second sen edge with no clock between would then reopen the
    // old frame and let its count go on.
    wire frame_open = (frame_seen == frame_end);
    assign frame_full = frame_open && count == FRAME_CLOCKS;

    // shift and count, sclk domain
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shift      <= '0;
            count      <= '0;
            frame_seen <= 1'b0;
        end else begin
            shift <= {shift[3:0], sdi};
            if (!frame_open) begin
                frame_seen <= frame_end;
                count      <= 3'd1;
            end else if (count != COUNT_FULL) begin
                count <= count + 3'd1;
            end
        end
    end

    // latch, sen domain
    always_ff @(posedge sen or negedge rst_n) begin
        if (!rst_n) begin
            t         <= RESET_CODE;
            frame_end <= 1'b0;
        end else begin
            if (frame_full)
                t <= shift;
            frame_end <= ~frame_seen;
        end
    end

endmodule
