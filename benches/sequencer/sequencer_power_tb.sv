// ============================================================================
// sequencer_power_tb.sv  routed sequencer converting a slow sine
// ============================================================================

`timescale 1ns / 1ps

module sequencer_power_tb;

    // ---- run settings --------------------------------------------------------
    integer conversions;
    string  vcd_path;

    // ---- converter -----------------------------------------------------------
    logic       clk = 1'b0;
    logic       en  = 1'b0;
    logic       comp;
    logic       sample, az, bias_en, ladder_en, drdy;
    logic [3:0] dp, dl;
    logic [7:0] dout;
    real        vin  = 0.0;
    real        vref = 1.0;

    coeladder_seq sequencer (
        .clk, .en, .comp, .sample, .az, .bias_en, .ladder_en,
        .dp, .dl, .dout, .drdy
    );

    coeladder_analog_model analog (
        .vin, .vref, .clk, .sample, .az, .bias_en, .ladder_en,
        .dp, .dl, .comp
    );

    always #500 clk = ~clk;

    // ---- input -----------------------------------------------------------------
    // One period of a sine over the run, set as each conversion starts
    // sampling. The quarter-step phase keeps every level of the run distinct.
    integer started = 0;
    real    level [0:255];

    always @(posedge sample) begin
        vin = 0.5 * vref + 0.45 * vref * $sin(6.283185307179586 * (started + 0.25) / conversions);
        level[started % 256] = vin;
        started = started + 1;
    end

    // ---- codes -----------------------------------------------------------------
    // The ideal model puts code k between (k - 0.5) and (k + 0.5) LSB, so a
    // code more than one away from the rounded level means the netlist failed.
    integer finished = 0;
    integer errors   = 0;

    always @(posedge drdy) begin
        integer expected;
        @(negedge clk);
        expected = $rtoi(level[finished % 256] * 256.0 / vref + 0.5);
        if (expected > 255) expected = 255;
        if (^dout === 1'bx || dout > expected + 1 || dout + 1 < expected) begin
            errors = errors + 1;
            $display("code %0d: level %.4f V, dout %0d, expected %0d",
                     finished, level[finished % 256], dout, expected);
        end
        finished = finished + 1;
    end

    // ---- main ------------------------------------------------------------------
    // Activity is recorded from the first sampling edge to the end of the last
    // conversion, so the power-down and release are left out.
    initial begin
        if (!$value$plusargs("conversions=%d", conversions)) conversions = 12;
        if (!$value$plusargs("vcd=%s", vcd_path))             vcd_path = "sequencer.vcd";

        repeat (3) @(posedge clk);
        en = 1'b1;

        @(posedge sample);
        #1;
        $dumpfile(vcd_path);
        $dumpvars(2, sequencer);
        repeat (16 * conversions) @(posedge clk);
        #1;
        $dumpoff;
        @(negedge clk);

        $display("conversions = %0d", finished);
        $display("code_errors = %0d", errors);
        $finish;
    end

endmodule
