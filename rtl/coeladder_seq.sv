// ============================================================================
// coeladder_seq.sv  SAR sequencer of the coeladder converter
// ============================================================================

`timescale 1ns / 1ps

module coeladder_seq (
    input  logic       clk,
    input  logic       en,
    input  logic       comp,
    output logic       sample,
    output logic       az,
    output logic       bias_en,
    output logic       ladder_en,
    output logic [3:0] dp,
    output logic [3:0] dl,
    output logic [7:0] dout,
    output logic       drdy
);

    // ---- reset release ---------------------------------------------------
    // en clears everything at once and is released two edges later, so a
    // clock that stops in the cycle where en falls still leaves the analog
    // side powered down.
    logic [1:0] release_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge en)
        if (!en) release_sync <= 2'b00;
        else     release_sync <= {release_sync[0], 1'b1};

    assign run_n = release_sync[1];

    // ---- cycle counter ---------------------------------------------------
    // The reset value 15 makes the first edge after release enter cycle 0.
    logic [3:0] cycle;
    logic [3:0] next_cycle;

    assign next_cycle = cycle + 4'd1;

    // ---- phases and trials -----------------------------------------------
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            cycle     <= 4'd15;
            sample    <= 1'b0;
            az        <= 1'b1;
            bias_en   <= 1'b0;
            ladder_en <= 1'b0;
            dp        <= 4'b0000;
            dl        <= 4'b0000;
            dout      <= 8'h00;
            drdy      <= 1'b0;
        end else begin
            cycle <= next_cycle;
            drdy  <= 1'b0;

            case (next_cycle)
                4'd0: begin
                    sample  <= 1'b1;
                    az      <= 1'b1;
                    bias_en <= 1'b1;
                    dp      <= 4'b0000;
                    dl      <= 4'b0000;
                end
                4'd4:  ladder_en <= 1'b1;
                4'd5:  az <= 1'b0;
                4'd6: begin
                    sample    <= 1'b0;
                    ladder_en <= 1'b0;
                    dp        <= 4'b1000;
                end
                4'd7:  dp <= {comp, 1'b1, 2'b00};
                4'd8:  dp <= {dp[3], comp, 1'b1, 1'b0};
                4'd9: begin
                    dp        <= {dp[3:2], comp, 1'b1};
                    ladder_en <= 1'b1;
                end
                4'd10: begin
                    dp <= {dp[3:1], comp};
                    dl <= 4'b1000;
                end
                4'd11: dl <= {comp, 1'b1, 2'b00};
                4'd12: dl <= {dl[3], comp, 1'b1, 1'b0};
                4'd13: dl <= {dl[3:2], comp, 1'b1};
                4'd14: begin
                    dl        <= {dl[3:1], comp};
                    dout      <= {dp, dl[3:1], comp};
                    drdy      <= 1'b1;
                    ladder_en <= 1'b0;
                end
                4'd15: begin
                    // Mid-scale park: the top plate then moves by at most
                    // half the range when the array meets the next input.
                    az <= 1'b1;
                    dp <= 4'b1000;
                    dl <= 4'b0000;
                end
                default: ;
            endcase
        end

endmodule
