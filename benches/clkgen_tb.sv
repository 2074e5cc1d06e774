// Clock generator testbench

`timescale 1ns / 1ps

module clkgen_tb;

    localparam real HALF_PERIOD = 31.25;
    localparam real CHECK_LEAD = 5.0;
    localparam int SAMPLE_CYCLES = 16;
    localparam int OUTPUTS = 6;
    localparam int SEED = 20261224;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    wire phi1, phi1a, phi2, phi2a, phi2h, sample;
    wire [OUTPUTS-1:0] observed = {sample, phi2h, phi2a, phi2, phi1a, phi1};

    clkgen dut (
        .clk(clk),
        .rst_n(rst_n),
        .phi1(phi1),
        .phi1a(phi1a),
        .phi2(phi2),
        .phi2a(phi2a),
        .phi2h(phi2h),
        .sample(sample)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // Clocking table
    // Row 5 is the ADC strobe, whose cycles count falling edges: it rises at
    // the fall in cycle 8 and falls at the fall in cycle 14.
    function automatic logic table_level(input int row, input int cycle, input logic in_reset);
        int first;
        int last;
        logic reset_level;
        case (row)
            0: begin first = 0; last = 6;  reset_level = 1'b1; end
            1: begin first = 0; last = 5;  reset_level = 1'b1; end
            2: begin first = 8; last = 14; reset_level = 1'b1; end
            3: begin first = 8; last = 13; reset_level = 1'b1; end
            4: begin first = 8; last = 15; reset_level = 1'b0; end
            default: begin first = 8; last = 13; reset_level = 1'b0; end
        endcase
        return in_reset ? reset_level : (cycle >= first && cycle <= last);
    endfunction

    function automatic string output_name(input int row);
        case (row)
            0: return "phi1";
            1: return "phi1a";
            2: return "phi2";
            3: return "phi2a";
            4: return "phi2h";
            default: return "sample";
        endcase
    endfunction

    // Reference model
    // Cycle 0 begins at the first rising edge that samples rst_n high.
    int model_cycle = 0;
    logic model_reset = 1'b1;
    logic phases_known = 1'b0;
    logic strobe_known = 1'b0;
    logic strobe_cycle_reset = 1'b1;
    int strobe_cycle = 0;

    always @(posedge clk) begin
        if (!rst_n)
            model_reset = 1'b1;
        else if (model_reset) begin
            model_reset = 1'b0;
            model_cycle = 0;
        end else
            model_cycle = (model_cycle + 1) % SAMPLE_CYCLES;
        phases_known = 1'b1;
    end

    always @(negedge clk) begin
        if (phases_known) begin
            strobe_cycle = model_cycle;
            strobe_cycle_reset = model_reset;
            strobe_known = 1'b1;
        end
    end

    function automatic string state_name();
        if (model_reset)
            return "reset";
        return $sformatf("cycle %0d", model_cycle);
    endfunction

    // Compare every output before each clock edge
    int checks = 0;
    int failures = 0;
    logic [OUTPUTS-1:0] seen_low = '0;
    logic [OUTPUTS-1:0] seen_high = '0;

    task automatic check_outputs;
        logic expected;
        for (int row = 0; row < OUTPUTS; row++) begin
            if (row == OUTPUTS - 1) begin
                if (!strobe_known)
                    continue;
                expected = table_level(row, strobe_cycle, strobe_cycle_reset);
            end else begin
                if (!phases_known)
                    continue;
                expected = table_level(row, model_cycle, model_reset);
            end
            checks++;
            if (expected)
                seen_high[row] = 1'b1;
            else
                seen_low[row] = 1'b1;
            if (observed[row] !== expected) begin
                failures++;
                if (failures <= 20)
                    $display("mismatch at %0.2f ns: %s is %b, expected %b in %s", $realtime,
                             output_name(row), observed[row], expected, state_name());
            end
        end
    endtask

    always @(clk) begin
        #(HALF_PERIOD - CHECK_LEAD);
        check_outputs();
    end

    // Stimulus helpers
    // rst_n moves a quarter period after the rising edge, well clear of both edges.
    task automatic next_cycles(input int count);
        repeat (count) @(posedge clk);
        #(HALF_PERIOD / 2);
    endtask

    logic [SAMPLE_CYCLES-1:0] reset_cycles_hit = '0;
    int strobe_resets = 0;

    task automatic pulse_reset(input int edges);
        if (!model_reset) begin
            reset_cycles_hit[model_cycle] = 1'b1;
            if (strobe_known && table_level(OUTPUTS - 1, strobe_cycle, strobe_cycle_reset))
                strobe_resets++;
        end
        rst_n = 1'b0;
        next_cycles(edges);
        rst_n = 1'b1;
    endtask

    task automatic wait_for_cycle(input int cycle);
        while (model_reset || model_cycle != cycle)
            next_cycles(1);
    endtask

    int holds[3] = '{1, 2, 5};
    int random_state = SEED;
    int coverage_misses = 0;

    initial begin
        // Hold reset from power-up
        $display("clkgen_tb: reset held for 40 cycles from power-up");
        next_cycles(40);
        rst_n = 1'b1;
        next_cycles(3 * SAMPLE_CYCLES);

        // Assert reset in every cycle of the sample
        for (int hold = 0; hold < 3; hold++) begin
            $display("clkgen_tb: reset for %0d edges in each cycle of the sample", holds[hold]);
            for (int cycle = 0; cycle < SAMPLE_CYCLES; cycle++) begin
                wait_for_cycle(cycle);
                pulse_reset(holds[hold]);
                next_cycles(SAMPLE_CYCLES + 4);
            end
        end

        // Assert reset at random
        $display("clkgen_tb: random resets over 2000 cycles, seed %0d", SEED);
        for (int step = 0; step < 2000; step++) begin
            if ($unsigned($random(random_state)) % 40 == 0)
                pulse_reset(1 + $unsigned($random(random_state)) % 24);
            else
                next_cycles(1);
        end
        next_cycles(2 * SAMPLE_CYCLES);

        // Check coverage
        for (int row = 0; row < OUTPUTS; row++)
            if (!seen_low[row] || !seen_high[row]) begin
                coverage_misses++;
                $display("coverage: %s was never checked at both levels", output_name(row));
            end
        for (int cycle = 0; cycle < SAMPLE_CYCLES; cycle++)
            if (!reset_cycles_hit[cycle]) begin
                coverage_misses++;
                $display("coverage: reset was never asserted in cycle %0d", cycle);
            end
        if (strobe_resets == 0) begin
            coverage_misses++;
            $display("coverage: reset was never asserted with sample high");
        end

        $display("clkgen_tb: %0d checks, %0d mismatches, %0d resets with sample high", checks, failures,
                 strobe_resets);
        $display("bench_failures = %0d", failures + coverage_misses);
        $finish;
    end

endmodule
