// ============================================================================
// sequencer_tb.sv  self-checking testbench of the sequencer and model
// ============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real    VREF       = 1.0;
    localparam integer PERIOD_NS  = 1000;
    localparam integer CYCLES     = 16;
    localparam integer READ_LIMIT = 48;

    // ---- converter ---------------------------------------------------------
    logic       clk = 1'b0;
    logic       en;
    logic       comp;
    logic       sample, az, bias_en, ladder_en, drdy;
    logic [3:0] dp, dl;
    logic [7:0] dout;
    real        vin  = 0.0;
    real        vref = VREF;

    coeladder_seq sequencer (
        .clk, .en, .comp, .sample, .az, .bias_en, .ladder_en,
        .dp, .dl, .dout, .drdy
    );

    coeladder_analog_model analog (
        .vin, .vref, .clk, .sample, .az, .bias_en, .ladder_en,
        .dp, .dl, .comp
    );

    // ---- clock -------------------------------------------------------------
    // Clearing clock_on holds clk at its level; a restart stays on the 500 ns grid.
    logic   clock_on = 1'b1;
    integer edges    = 0;

    always begin
        #(PERIOD_NS / 2);
        if (clock_on) clk = ~clk;
    end

    always @(clk) edges++;

    // ---- failures ----------------------------------------------------------
    integer failures = 0;
    logic   checking = 1'b0;

    task automatic fail(input string reason);
        failures++;
        $display("%0d ns  %s", $time, reason);
    endtask

    function automatic string bits(input logic [7:0] value, input integer width);
        string text;
        text = "";
        for (int i = width - 1; i >= 0; i--)
            case (value[i])
                1'b0:    text = {text, "0"};
                1'b1:    text = {text, "1"};
                1'bz:    text = {text, "z"};
                default: text = {text, "x"};
            endcase
        return text;
    endfunction

    task automatic compare(input string where, input string name,
                           input logic [7:0] actual, input logic [7:0] expected,
                           input integer width);
        if (actual !== expected)
            fail($sformatf("%s, %s %s, expected %s", where, name,
                           bits(actual, width), bits(expected, width)));
    endtask

    // ---- reference sequence ------------------------------------------------
    // The third rising edge after en rises enters cycle 0, behind the release
    // synchroniser. Each conversion takes the next code of the plan, or
    // mid-scale when the plan is empty, and vin is set to that code's centre.
    integer     plan [$];
    integer     release_edges = 0;
    logic       running       = 1'b0;
    integer     cycle         = 15;
    integer     code          = 0;
    integer     started       = 0;
    logic [7:0] last_code     = 8'h00;
    event       cycle_entered;

    always @(negedge en) begin
        running       = 1'b0;
        release_edges = 0;
        last_code     = 8'h00;
    end

    always @(posedge clk)
        if (en !== 1'b1) begin
            running       = 1'b0;
            release_edges = 0;
            last_code     = 8'h00;
        end else if (release_edges < 2)
            release_edges++;
        else begin
            cycle   = running ? (cycle + 1) % CYCLES : 0;
            running = 1'b1;
            if (cycle == 0) begin
                code = (plan.size() > 0) ? plan.pop_front() : 128;
                vin  = VREF * code / 256.0;
                started++;
            end
            if (cycle == 14) last_code = code;
            -> cycle_entered;
        end

    // Trial pattern of one nibble: the bits above the trial hold the result.
    function automatic logic [3:0] trial(input logic [3:0] result, input integer step);
        logic [3:0] kept;
        kept = 4'b1111 << (4 - step);
        return (result & kept) | (4'b1000 >> step);
    endfunction

    // ---- output checks -----------------------------------------------------
    task automatic check_reset(input string where);
        compare(where, "sample",    sample,    1'b0,    1);
        compare(where, "az",        az,        1'b1,    1);
        compare(where, "bias_en",   bias_en,   1'b0,    1);
        compare(where, "ladder_en", ladder_en, 1'b0,    1);
        compare(where, "dp",        dp,        4'b0000, 4);
        compare(where, "dl",        dl,        4'b0000, 4);
        compare(where, "dout",      dout,      8'h00,   8);
        compare(where, "drdy",      drdy,      1'b0,    1);
    endtask

    task automatic check_cycle();
        string      where;
        logic [7:0] result;
        logic [3:0] expected_dp, expected_dl;

        if (!running) begin
            check_reset("in reset");
            return;
        end

        where  = $sformatf("cycle %0d of code %0d", cycle, code);
        result = code;

        if (cycle <= 5)       expected_dp = 4'b0000;
        else if (cycle <= 9)  expected_dp = trial(result[7:4], cycle - 6);
        else if (cycle <= 14) expected_dp = result[7:4];
        else                  expected_dp = 4'b1000;

        if (cycle <= 9)       expected_dl = 4'b0000;
        else if (cycle <= 13) expected_dl = trial(result[3:0], cycle - 10);
        else if (cycle == 14) expected_dl = result[3:0];
        else                  expected_dl = 4'b0000;

        compare(where, "sample",    sample,    cycle <= 5,                   1);
        compare(where, "az",        az,        cycle <= 4 || cycle == 15,    1);
        compare(where, "bias_en",   bias_en,   1'b1,                         1);
        compare(where, "ladder_en", ladder_en, cycle == 4 || cycle == 5 ||
                                               (cycle >= 9 && cycle <= 13),  1);
        compare(where, "dp",        dp,        expected_dp,                  4);
        compare(where, "dl",        dl,        expected_dl,                  4);
        compare(where, "dout",      dout,      last_code,                    8);
        compare(where, "drdy",      drdy,      cycle == 14,                  1);
    endtask

    // Outputs change on rising edges and on en, so mid-cycle is settled.
    integer cycle_checks = 0;

    always @(negedge clk)
        if (checking) begin
            cycle_checks++;
            check_cycle();
        end

    // ---- dp and dl clear while sampling ------------------------------------
    integer edge_checks = 0;

    always @(clk)
        if (checking) begin
            #1;
            edge_checks++;
            if (sample !== 1'b0 && (dp !== 4'b0000 || dl !== 4'b0000))
                fail($sformatf("sample %s with dp %s and dl %s", bits(sample, 1),
                               bits(dp, 4), bits(dl, 4)));
        end

    // ---- codes and drdy ----------------------------------------------------
    // A power-down between two rises voids the 16-cycle spacing and, if it
    // falls while drdy is high, its one-cycle width.
    integer conversions = 0;
    integer read_serial = 0;
    time    rise_time   = 0;
    logic   spaced      = 1'b0;

    always @(negedge en) spaced = 1'b0;

    always @(posedge drdy)
        if (checking) begin
            logic [7:0] expected;
            time        rise;

            rise = $time;
            if (!running)
                fail("drdy rose in reset");
            else if (cycle != 14)
                fail($sformatf("drdy rose in cycle %0d", cycle));
            if (spaced && rise - rise_time != CYCLES * PERIOD_NS)
                fail($sformatf("drdy rose %0d ns after the last, expected %0d",
                               rise - rise_time, CYCLES * PERIOD_NS));
            rise_time = rise;
            spaced    = 1'b1;

            #1;
            expected = code;
            if (dout !== expected)
                fail($sformatf("code %0d read as %s", code, bits(dout, 8)));
            conversions++;
            read_serial = started;

            @(negedge drdy);
            if (en === 1'b1 && $time - rise != PERIOD_NS)
                fail($sformatf("drdy high for %0d ns, expected %0d", $time - rise, PERIOD_NS));
        end

    // ---- stimulus tasks ----------------------------------------------------
    // serial is the number that the pushed code will convert under
    task automatic queue_code(input integer value, output integer serial);
        plan.push_back(value);
        serial = started + plan.size();
    endtask

    // The limit counts cycles since the last code read, so a long batch is fine.
    task automatic wait_read(input integer serial, input integer value);
        integer idle, seen;
        idle = 0;
        seen = read_serial;
        while (read_serial < serial) begin
            if (read_serial != seen) begin
                idle = 0;
                seen = read_serial;
            end
            if (idle == READ_LIMIT) begin
                fail($sformatf("no drdy within %0d cycles while waiting for code %0d", READ_LIMIT, value));
                return;
            end
            @(posedge clk);
            idle++;
        end
    endtask

    // Icarus crashes on a queue passed as an argument, so a batch is module-wide.
    integer batch [$];

    task automatic convert_batch();
        integer serial;
        foreach (batch[i]) queue_code(batch[i], serial);
        wait_read(serial, batch[batch.size() - 1]);
    endtask

    task automatic wait_cycle(input integer serial, input integer target);
        do @(cycle_entered); while (started != serial || cycle != target);
    endtask

    task automatic release_after(input integer low_cycles);
        repeat (low_cycles) @(posedge clk);
        #(PERIOD_NS / 4);
        en = 1'b1;
    endtask

    // en falls a quarter or three quarters into the cycle, with clk high or low.
    integer power_downs = 0;

    task automatic power_down(input integer target, input integer offset,
                              input integer aborted, input integer next);
        integer serial, edges_before;
        string  where;

        queue_code(aborted, serial);
        wait_cycle(serial, target);
        #(offset);

        where        = $sformatf("en low in cycle %0d, clk %s", target, clk ? "high" : "low");
        edges_before = edges;
        en           = 1'b0;
        #1;
        if (edges != edges_before) fail($sformatf("%s, clock edge before the check", where));
        check_reset(where);
        power_downs++;

        release_after(3);
        queue_code(next, serial);
        wait_read(serial, next);
    endtask

    // The clock stops first and en falls later, so only the reset pin can act.
    task automatic power_down_stopped(input integer target, input logic level,
                                      input integer aborted, input integer next);
        integer serial, edges_before;
        string  where;

        queue_code(aborted, serial);
        wait_cycle(serial, target);
        if (!level) @(negedge clk);
        #(PERIOD_NS / 10);
        clock_on     = 1'b0;
        edges_before = edges;

        #(2 * PERIOD_NS);
        where = $sformatf("en low in cycle %0d, clk stopped %s", target, level ? "high" : "low");
        en    = 1'b0;
        #1;
        check_reset(where);
        #(5 * PERIOD_NS);
        check_reset({where, ", 5 us later"});
        if (edges != edges_before) fail($sformatf("%s, clock edge while stopped", where));
        power_downs++;

        clock_on = 1'b1;
        release_after(3);
        queue_code(next, serial);
        wait_read(serial, next);
    endtask

    // ---- main --------------------------------------------------------------
    initial begin
        // en goes from unknown to low after time 0, so its falling edge is seen
        #1 en = 1'b0;
        #1 checking = 1'b1;
        check_reset("en low at start");
        release_after(3);

        // every code centre, rising then falling
        batch = {};
        for (int k = 0; k < 256; k++) batch.push_back(k);
        for (int k = 255; k >= 0; k--) batch.push_back(k);
        convert_batch();

        // orders that show a held bit or a kept trial
        batch = {15, 0, 15, 16, 255, 0, 0, 255, 240, 15, 127, 128, 128, 127,
                 1, 254, 170, 85, 170, 85, 128, 0, 128, 255, 31, 32, 15, 0};
        convert_batch();

        // power-down from every cycle, clk high and clk low
        for (int target = 0; target < CYCLES; target++) begin
            power_down(target, PERIOD_NS / 4,     16 * target + 15, (16 * target + 16) % 256);
            power_down(target, 3 * PERIOD_NS / 4, 255 - 16 * target, 16 * target + 1);
        end

        power_down_stopped(10, 1'b1, 15, 16);
        power_down_stopped(4,  1'b0, 255, 0);

        batch = {15, 0, 201, 37};
        convert_batch();

        checking = 1'b0;
        $display("sequencer_tb: %0d conversions read, %0d cycles and %0d edges checked, %0d power-downs",
                 conversions, cycle_checks, edge_checks, power_downs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
