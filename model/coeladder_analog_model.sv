// ============================================================================
// coeladder_analog_model.sv  real-number model of coeladder_analog
// ============================================================================
//
// The top plate follows charge conservation. With w_g the weight of group g
// on the top plate and V_g the voltage on its bottom plates,
//
//     V_x - V_az = sum over g of w_g * (V_g(trial) - V_g(az fall))
//
// which, with the sampling state of the sequencer, is the transfer equation
// of the converter. A bit is kept (comp = 1) while V_x - V_az stays below the
// comparator's offset and noise, both referred to the top plate by w_s.
//
// The parameters but the comp delay are measured at the corner of a run
// (benches/model/model_params.py writes them) and loaded by load_parameters(). The
// defaults are the ideal converter. draw_mismatch() spreads the unit
// capacitors and ladder units by the kit's mismatch figures with a fixed seed.

`timescale 1ns / 1ps

module coeladder_analog_model (
    input  real        vin,
    input  real        vref,
    input  logic       clk,
    input  logic       sample,
    input  logic       az,
    input  logic       bias_en,
    input  logic       ladder_en,
    input  logic [3:0] dp,
    input  logic [3:0] dl,
    output logic       comp
);

    // ---- groups ----------------------------------------------------------
    localparam int B7 = 0, B6 = 1, B5 = 2, B4 = 3, TERM = 4;
    localparam int B3 = 5, B2 = 6, B1 = 7, B0 = 8, HALF = 9;
    localparam int GROUPS = 10;

    function automatic int units(input int g);
        case (g)
            B7:      return 8;
            B6:      return 4;
            B5:      return 2;
            default: return 1;
        endcase
    endfunction

    // ---- kit mismatch per unit -------------------------------------------
    // cmim: 1 %um on area over a 7 x 7 um unit. rhigh: 5 %um on sheet
    // resistance and 0.01 um^1.5 on width, over a 108 um unit whose drawn
    // 1 um narrows to 0.92 um in the kit's model.
    localparam real CMIM_SIGMA   = 0.01 / 7.0;
    localparam real RHIGH_WIDTH  = 0.92;
    localparam real RHIGH_LENGTH = 108.0;
    localparam real RHIGH_SIGMA  = $sqrt((0.05 / $sqrt(RHIGH_WIDTH * RHIGH_LENGTH)) ** 2
                                         + (0.01 / $sqrt(RHIGH_LENGTH) / RHIGH_WIDTH) ** 2);

    localparam int LADDER_UNITS = 14;

    // ---- measured parameters (ideal defaults) -------------------------------
    real weight_measured [GROUPS];
    real tap_measured    [1:5];
    real ladder_load_s;                 // ladder conductance seen from vref
    real ref_source_ohm;                // vref source resistance
    real offset_v;                      // comparator offset after auto-zero, input-referred
    real noise_decision_v;              // decision noise, input-referred, from .noise
    real noise_frozen_v;                // noise frozen at az fall, input-referred, from .noise
    real resolve_ns;                    // strobe to comp, a fixed assumption (see below)

    // ---- this draw ---------------------------------------------------------
    bit  noise_on;
    real weight [GROUPS];
    real tap    [1:5];
    integer noise_state;

    // ---- state -------------------------------------------------------------
    real frozen_sum;
    real frozen_noise;

    initial begin
        weight_measured = '{8.0/21, 4.0/21, 2.0/21, 1.0/21, 1.0/21,
                            1.0/21, 1.0/21, 1.0/21, 1.0/21, 1.0/21};
        tap_measured    = '{1.0/2, 1.0/4, 1.0/8, 1.0/16, 1.0/32};
        ladder_load_s    = 0.0;
        ref_source_ohm   = 100.0;
        offset_v         = 0.0;
        noise_decision_v = 0.0;
        noise_frozen_v   = 0.0;
        // Not measured at the corner: a fixed assumption above the resolve
        // bench's strobe-to-comp time at ss, the slowest corner (23.3 ns with
        // the latch extracted). comp is read 500 ns after the strobe, so no
        // code depends on it.
        resolve_ns       = 25.0;
        noise_state      = 1;
        noise_on         = 1'b1;
        frozen_sum       = 0.0;
        frozen_noise     = 0.0;
        comp             = 1'b0;
        draw_mismatch(0);
    end

    // ---- gaussian draws ------------------------------------------------------
    // Box-Muller on the simulator's seeded generator, one stream for the
    // mismatch of a draw and one for the comparator noise.
    integer mismatch_state;

    function automatic real normal(input integer uniform1, input integer uniform2);
        real u1, u2;
        u1 = ($unsigned(uniform1) + 1.0) / 4294967297.0;
        u2 = ($unsigned(uniform2) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    function automatic real mismatch_gauss();
        return normal($random(mismatch_state), $random(mismatch_state));
    endfunction

    function automatic real noise_gauss();
        return normal($random(noise_state), $random(noise_state));
    endfunction

    // ---- R-2R tap ratios from the ladder's units -------------------------------
    // Units 0 to 4 are the series units n0-n1 to n4-n5, 5 to 12 the shunt
    // pairs at n1 to n4, 13 the termination at n5. Equal units give 2^-k.
    real ladder_unit  [0:LADDER_UNITS-1];
    real ladder_ratio [1:5];

    task automatic ladder_taps();
        real below [1:5];
        real node;
        below[5] = ladder_unit[13];
        for (int k = 4; k >= 1; k--)
            below[k] = 1.0 / (1.0 / (ladder_unit[k] + below[k+1])
                              + 1.0 / (ladder_unit[3 + 2*k] + ladder_unit[4 + 2*k]));
        node = 1.0;
        for (int k = 1; k <= 5; k++) begin
            node = node * below[k] / (ladder_unit[k-1] + below[k]);
            ladder_ratio[k] = node;
        end
    endtask

    // ---- mismatch draw ---------------------------------------------------------
    // seed 0 keeps the measured values. Only ratios of weights set the codes,
    // so the small change of C_T with a draw is left out.
    task automatic draw_mismatch(input integer seed);
        real spread;

        mismatch_state = seed;
        for (int g = 0; g < GROUPS; g++) begin
            spread = 0.0;
            for (int u = 0; u < units(g); u++)
                spread += (seed == 0) ? 0.0 : CMIM_SIGMA * mismatch_gauss();
            weight[g] = weight_measured[g] * (1.0 + spread / units(g));
        end

        for (int u = 0; u < LADDER_UNITS; u++)
            ladder_unit[u] = 1.0 + ((seed == 0) ? 0.0 : RHIGH_SIGMA * mismatch_gauss());
        ladder_taps();
        for (int k = 1; k <= 5; k++)
            tap[k] = tap_measured[k] * ladder_ratio[k] * (2.0 ** k);

        noise_state = seed + 7919;
    endtask

    // ---- noise on or off --------------------------------------------------------
    // Off for a static transfer, where the noise would only scatter the
    // code density.
    task automatic set_noise(input bit on);
        noise_on = on;
    endtask

    // ---- parameter file ----------------------------------------------------------
    // One "name value" pair a line, as benches/model/model_params.py writes them.
    task automatic load_parameters(input string path);
        integer file, count;
        string  name;
        real    value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "coeladder_analog_model: cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count != 2) $fatal(1, "coeladder_analog_model: %s: unreadable line", path);
            case (name)
                "w_b7":             weight_measured[B7]   = value;
                "w_b6":             weight_measured[B6]   = value;
                "w_b5":             weight_measured[B5]   = value;
                "w_b4":             weight_measured[B4]   = value;
                "w_term":           weight_measured[TERM] = value;
                "w_b3":             weight_measured[B3]   = value;
                "w_b2":             weight_measured[B2]   = value;
                "w_b1":             weight_measured[B1]   = value;
                "w_b0":             weight_measured[B0]   = value;
                "w_half":           weight_measured[HALF] = value;
                "ratio_n1":         tap_measured[1]       = value;
                "ratio_n2":         tap_measured[2]       = value;
                "ratio_n3":         tap_measured[3]       = value;
                "ratio_n4":         tap_measured[4]       = value;
                "ratio_n5":         tap_measured[5]       = value;
                "ladder_load_s":    ladder_load_s         = value;
                "ref_source_ohm":   ref_source_ohm        = value;
                "offset_v":         offset_v              = value;
                "noise_decision_v": noise_decision_v      = value;
                "noise_frozen_v":   noise_frozen_v        = value;
                "resolve_ns":       resolve_ns            = value;
                default: $fatal(1, "coeladder_analog_model: %s: unknown parameter %s", path, name);
            endcase
        end
        $fclose(file);
        draw_mismatch(0);
    endtask

    // ---- reference and taps ------------------------------------------------------
    // The ladder draws its current through the reference source while it is on.
    function automatic real ref_node();
        return ladder_en ? vref / (1.0 + ref_source_ohm * ladder_load_s) : vref;
    endfunction

    function automatic real tap_node(input int k);
        return ladder_en ? tap[k] * ref_node() : 0.0;
    endfunction

    // ---- bottom plates ---------------------------------------------------------
    // sample has priority over the trial bits, as in dac_drive.
    function automatic real plate(input int g);
        case (g)
            B7:   return sample ? vin : (dp[3] ? ref_node() : 0.0);
            B6:   return sample ? vin : (dp[2] ? ref_node() : 0.0);
            B5:   return sample ? vin : (dp[1] ? ref_node() : 0.0);
            B4:   return sample ? vin : (dp[0] ? ref_node() : 0.0);
            TERM: return sample ? vin : 0.0;
            B3:   return sample ? 0.0 : (dl[3] ? tap_node(1) : 0.0);
            B2:   return sample ? 0.0 : (dl[2] ? tap_node(2) : 0.0);
            B1:   return sample ? 0.0 : (dl[1] ? tap_node(3) : 0.0);
            B0:   return sample ? 0.0 : (dl[0] ? tap_node(4) : 0.0);
            HALF: return sample ? tap_node(5) : 0.0;
            default: return 0.0;
        endcase
    endfunction

    function automatic real plate_sum();
        real sum;
        sum = 0.0;
        for (int g = 0; g < GROUPS; g++)
            sum += weight[g] * plate(g);
        return sum;
    endfunction

    function automatic real sampling_weight();
        return weight[B7] + weight[B6] + weight[B5] + weight[B4] + weight[TERM];
    endfunction

    // ---- auto-zero -----------------------------------------------------------------
    // Opening az freezes the top-plate charge, and with it the noise of the
    // auto-zero loop.
    always @(negedge az) begin
        frozen_sum   = plate_sum();
        frozen_noise = noise_on ? noise_frozen_v * noise_gauss() : 0.0;
    end

    // ---- decision --------------------------------------------------------------------
    // The latch strobes on the falling edge and holds comp while clk is high.
    real top;
    real threshold;

    always @(negedge clk)
        if (bias_en && !az) begin
            top       = plate_sum() - frozen_sum;
            threshold = sampling_weight() * (offset_v + frozen_noise
                                             + (noise_on ? noise_decision_v * noise_gauss() : 0.0));
            comp <= #(resolve_ns) (top < threshold);
        end

    always @(negedge bias_en)
        comp <= 1'b0;

endmodule
