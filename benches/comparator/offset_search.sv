// ============================================================================
// offset_search.sv  binary search of the comparator trip for the offset bench
// ============================================================================

`timescale 1ns / 1ps

module offset_search (
    input  logic [1:0] pins_in,
    output logic [9:0] pins_out
);

    // d_cosim maps the first node of its list to the most significant bit
    logic clk, comp;
    assign clk  = pins_in[1];
    assign comp = pins_in[0];

    // ---- search ------------------------------------------------------------
    // comp is 1 while the input lies below the trip, so a kept bit raises the
    // next trial. The word starts at mid-range and is final after ten strobes.
    // The start value is set after time zero, since d_cosim passes only
    // changes to the simulator.
    logic [9:0] word = 10'b00_0000_0000;
    logic [3:0] bit_index = 4'd9;
    logic       armed = 1'b0;
    logic       strobed = 1'b0;

    initial #1 word = 10'b10_0000_0000;

    // Edges before the first whole clock period carry no decision: the
    // bridge's first value can read as an edge, and comp is undefined
    // before the latch has strobed once.
    always @(posedge clk)
        armed <= 1'b1;

    always @(negedge clk)
        if (armed) strobed <= 1'b1;

    always @(posedge clk)
        if (strobed && bit_index != 4'd15) begin
            word[bit_index] <= comp;
            if (bit_index != 4'd0)
                word[bit_index - 4'd1] <= 1'b1;
            bit_index <= bit_index - 4'd1;
        end

    assign pins_out = word;

endmodule
