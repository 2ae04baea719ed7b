// ============================================================================
// model_tb.sv  sequencer and analog model, code records
// ============================================================================

`timescale 1ns / 1ps

module model_tb;

    // ---- run settings --------------------------------------------------------
    string  parameters;
    string  mode;
    string  out;
    string  levels_path;
    integer draws;
    integer ramp_points;
    integer sine_points;
    integer sine_cycles;
    integer first_seed;
    real    vref_level;

    // ---- converter -----------------------------------------------------------
    logic       clk = 1'b0;
    logic       en  = 1'b0;
    logic       comp;
    logic       sample, az, bias_en, ladder_en, drdy;
    logic [3:0] dp, dl;
    logic [7:0] dout;
    real        vin = 0.0;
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

    // ---- one conversion ------------------------------------------------------
    // vin is set as sample rises at cycle 0, well ahead of az falling at
    // cycle 5, and the code is read half a cycle after drdy rises.
    task automatic convert(input real level, output integer code);
        @(posedge sample);
        vin = level;
        @(posedge drdy);
        @(negedge clk);
        code = dout;
    endtask

    // ---- records -------------------------------------------------------------
    task automatic ramp_record(input integer file, input integer draw);
        real    lsb, level;
        integer code;
        lsb = vref / 256.0;
        for (int k = 0; k < ramp_points; k++) begin
            level = lsb * (-2.0 + 259.0 * k / ramp_points);
            convert(level, code);
            $fdisplay(file, "%0d %0d", draw, code);
        end
    endtask

    task automatic sine_record(input integer file, input integer draw);
        real    lsb, level;
        integer code;
        lsb = vref / 256.0;
        for (int k = 0; k < sine_points; k++) begin
            level = lsb * (127.5 + 127.5 * $sin(6.283185307179586 * sine_cycles * k / sine_points));
            convert(level, code);
            $fdisplay(file, "%0d %0d", draw, code);
        end
    endtask

    // ---- main ----------------------------------------------------------------
    initial begin
        integer ramp_file, sine_file, level_file, list_file, code;
        real    level;

        if (!$value$plusargs("parameters=%s", parameters)) parameters = "";
        if (!$value$plusargs("mode=%s", mode))             mode = "draws";
        if (!$value$plusargs("out=%s", out))               out = ".";
        if (!$value$plusargs("draws=%d", draws))           draws = 200;
        if (!$value$plusargs("ramp_points=%d", ramp_points)) ramp_points = 8192;
        if (!$value$plusargs("sine_points=%d", sine_points)) sine_points = 1024;
        if (!$value$plusargs("sine_cycles=%d", sine_cycles)) sine_cycles = 127;
        if (!$value$plusargs("seed=%d", first_seed))       first_seed = 1;
        if (!$value$plusargs("vref=%f", vref_level))       vref_level = 1.0;
        vref = vref_level;

        if (parameters != "") analog.load_parameters(parameters);

        repeat (3) @(posedge clk);
        en = 1'b1;

        if (mode == "draws") begin
            ramp_file = $fopen({out, "/ramp.codes"}, "w");
            sine_file = $fopen({out, "/sine.codes"}, "w");
            if (ramp_file == 0 || sine_file == 0) $fatal(1, "model_tb: cannot write in %s", out);
            $fdisplay(ramp_file, "# coeladder ramp draws=%0d points=%0d", draws, ramp_points);
            $fdisplay(sine_file, "# coeladder sine draws=%0d points=%0d cycles=%0d",
                      draws, sine_points, sine_cycles);
            for (int draw = 0; draw < draws; draw++) begin
                analog.draw_mismatch(first_seed + draw);
                analog.set_noise(1'b0);
                ramp_record(ramp_file, draw);
                analog.set_noise(1'b1);
                sine_record(sine_file, draw);
            end
            $fclose(ramp_file);
            $fclose(sine_file);
        end else if (mode == "levels") begin
            // One level a line, in LSB; each is converted back-to-back.
            // The transistor transient it is compared with has no noise.
            analog.set_noise(1'b0);
            if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "model_tb: +levels= is missing");
            list_file  = $fopen(levels_path, "r");
            level_file = $fopen({out, "/levels.codes"}, "w");
            if (list_file == 0)  $fatal(1, "model_tb: cannot read %s", levels_path);
            if (level_file == 0) $fatal(1, "model_tb: cannot write in %s", out);
            while ($fscanf(list_file, "%f\n", level) == 1) begin
                convert(vref * level / 256.0, code);
                $fdisplay(level_file, "%0g %0d", level, code);
            end
            if (!$feof(list_file)) $fatal(1, "model_tb: %s: unreadable line", levels_path);
            $fclose(list_file);
            $fclose(level_file);
        end else
            $fatal(1, "model_tb: unknown mode %s", mode);

        $finish;
    end

endmodule
