// ============================================================================
// reset_tb.sv  unknown sequencer outputs through reset and release
// ============================================================================

`timescale 1ns / 1ps

module reset_tb;

    localparam integer PERIOD_NS    = 1000;
    localparam integer STOPPED_NS   = 10000;
    localparam integer LOW_CYCLES   = 3;
    localparam integer WATCH_CYCLES = 20;

    // ---- converter ---------------------------------------------------------
    logic       clk = 1'b0;
    logic       en;
    logic       comp, model_comp;
    logic       sample, az, bias_en, ladder_en, drdy;
    logic [3:0] dp, dl;
    logic [7:0] dout;
    real        vin  = 0.5;
    real        vref = 1.0;

    // comp is unknown while en is low, and the model's once en is high
    assign comp = (en === 1'b1) ? model_comp : 1'bx;

    coeladder_seq sequencer (
        .clk, .en, .comp, .sample, .az, .bias_en, .ladder_en,
        .dp, .dl, .dout, .drdy
    );

    coeladder_analog_model analog (
        .vin, .vref, .clk, .sample, .az, .bias_en, .ladder_en,
        .dp, .dl, .comp (model_comp)
    );

    // ---- clock -------------------------------------------------------------
    logic clock_on = 1'b0;

    always begin
        #(PERIOD_NS / 2);
        if (clock_on) clk = ~clk;
    end

    // ---- unknown bits ------------------------------------------------------
    integer unknown = 0;
    integer samples = 0;

    task automatic count_unknown(input string where, input string name,
                                 input logic [7:0] value, input integer width);
        integer found;
        found = 0;
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) found++;
        if (found > 0) begin
            unknown += found;
            $display("%0d ns  %s, %s has %0d unknown bits", $time, where, name, found);
        end
    endtask

    task automatic sample_outputs(input string where);
        samples++;
        count_unknown(where, "sample",    sample,    1);
        count_unknown(where, "az",        az,        1);
        count_unknown(where, "bias_en",   bias_en,   1);
        count_unknown(where, "ladder_en", ladder_en, 1);
        count_unknown(where, "dp",        dp,        4);
        count_unknown(where, "dl",        dl,        4);
        count_unknown(where, "dout",      dout,      8);
        count_unknown(where, "drdy",      drdy,      1);
    endtask

    // ---- sequence ----------------------------------------------------------
    integer drdy_rises = 0;

    always @(posedge drdy) drdy_rises++;

    initial begin
        // en goes from unknown to low after time 0, so its falling edge is seen
        #1 en = 1'b0;

        // en low, clock stopped
        for (int t = 0; t < STOPPED_NS / PERIOD_NS; t++) begin
            #(PERIOD_NS);
            sample_outputs("en low, clk stopped");
        end

        // en low, clock running
        clock_on = 1'b1;
        repeat (2 * LOW_CYCLES) begin
            @(clk);
            #1 sample_outputs("en low, clk running");
        end

        // release, then one whole conversion and its park
        #(PERIOD_NS / 4 - 1);
        en = 1'b1;
        #1 sample_outputs("at release");
        for (int edge_count = 1; edge_count <= 2 * WATCH_CYCLES; edge_count++) begin
            @(clk);
            #1 sample_outputs($sformatf("edge %0d after release", edge_count));
        end

        // A run that never reached drdy has not covered a conversion.
        if (drdy_rises != 1)
            $fatal(1, "reset_tb: %0d drdy pulses after release, expected 1", drdy_rises);

        $display("reset_tb: %0d samples of 21 output bits", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
