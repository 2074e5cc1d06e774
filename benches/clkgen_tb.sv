// Clock generator testbench

`timescale 1ns / 1ps

module clkgen_tb;

    localparam real HALF_PERIOD = 31.25;
    localparam real CHECK_LEAD = 5.0;
    localparam int SAMPLE_CYCLES = 16;
    localparam int OUTPUTS = 8;
    localparam int STROBE = 5;
    localparam int MODE2 = 6;
    localparam int MODE8 = 7;
    localparam int SEED = 20261224;

    // Levels of an output in reset
    localparam int LOW = 0;
    localparam int HIGH = 1;
    localparam int RUNS = 2;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [1:0] gain = 2'b00;
    wire phi1, phi1a, phi2, phi2a, phi2h, sample, mode2, mode8;
    wire [OUTPUTS-1:0] observed = {mode8, mode2, sample, phi2h, phi2a, phi2, phi1a, phi1};

    clkgen dut (
        .clk(clk),
        .rst_n(rst_n),
        .gain(gain),
        .phi1(phi1),
        .phi1a(phi1a),
        .phi2(phi2),
        .phi2a(phi2a),
        .phi2h(phi2h),
        .sample(sample),
        .mode2(mode2),
        .mode8(mode8)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // Clocking table
    // The strobe's cycles count falling edges: it rises at the fall in cycle 8
    // and falls at the fall in cycle 14. In reset phi2 follows the running count.
    function automatic logic table_level(input int row, input int cycle, input logic in_reset);
        int first;
        int last;
        int reset_level;
        case (row)
            0: begin first = 0; last = 6;  reset_level = HIGH; end
            1: begin first = 0; last = 5;  reset_level = HIGH; end
            2: begin first = 8; last = 14; reset_level = RUNS; end
            3: begin first = 8; last = 13; reset_level = HIGH; end
            4: begin first = 8; last = 15; reset_level = LOW;  end
            default: begin first = 8; last = 13; reset_level = LOW; end
        endcase
        if (in_reset && reset_level != RUNS)
            return reset_level == HIGH;
        return cycle >= first && cycle <= last;
    endfunction

    // Gain table
    function automatic logic [1:0] mode_bits(input logic [1:0] code);
        case (code)
            2'b01: return 2'b01;
            2'b10: return 2'b10;
            default: return 2'b00;
        endcase
    endfunction

    function automatic int gain_of(input logic [1:0] bits);
        case (bits)
            2'b01: return 2;
            2'b10: return 8;
            default: return 4;
        endcase
    endfunction

    function automatic string output_name(input int row);
        case (row)
            0: return "phi1";
            1: return "phi1a";
            2: return "phi2";
            3: return "phi2a";
            4: return "phi2h";
            5: return "sample";
            6: return "mode2";
            default: return "mode8";
        endcase
    endfunction

    // Reference model
    // Cycle 0 begins at the first rising edge that samples rst_n high, and the
    // count runs on through reset. The count is unknown until the first release.
    int model_cycle = 0;
    logic model_reset = 1'b1;
    logic count_known = 1'b0;
    logic phases_known = 1'b0;
    logic strobe_known = 1'b0;
    logic strobe_cycle_reset = 1'b1;
    int strobe_cycle = 0;
    logic [1:0] model_code = 2'b00;
    logic [1:0] model_mode = 2'b00;
    logic code_known = 1'b0;
    logic mode_known = 1'b0;

    logic [3:0] codes_applied = '0;
    logic [8:0] changes_applied = '0;

    // Record a change of the mode bits in operation
    task automatic note_applied(input logic [1:0] earlier, input logic [1:0] later,
                              input logic [1:0] code);
        codes_applied[code] = 1'b1;
        if (earlier != later)
            changes_applied[3 * earlier + later] = 1'b1;
    endtask

    always @(posedge clk) begin
        logic [1:0] previous;
        previous = model_mode;
        if (!rst_n) begin
            model_reset = 1'b1;
            if (count_known)
                model_cycle = (model_cycle + 1) % SAMPLE_CYCLES;
            model_mode = mode_bits(model_code);
            mode_known = code_known;
            model_code = gain;
            code_known = 1'b1;
        end else begin
            if (model_reset) begin
                model_reset = 1'b0;
                model_cycle = 0;
                count_known = 1'b1;
            end else
                model_cycle = (model_cycle + 1) % SAMPLE_CYCLES;
            if (model_cycle == 0)
                model_code = gain;
            if (model_cycle == 2 && code_known) begin
                model_mode = mode_bits(model_code);
                if (mode_known)
                    note_applied(previous, model_mode, model_code);
                mode_known = 1'b1;
            end
        end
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
        if (!count_known)
            return "reset, count unknown";
        if (model_reset)
            return $sformatf("reset, running cycle %0d", model_cycle);
        return $sformatf("cycle %0d", model_cycle);
    endfunction

    // Compare every output before each clock edge
    int checks = 0;
    int failures = 0;
    logic [OUTPUTS-1:0] seen_low = '0;
    logic [OUTPUTS-1:0] seen_high = '0;
    logic [1:0] phi2_reset_seen = '0;

    task automatic report(input string text);
        failures++;
        if (failures <= 20)
            $display("mismatch at %0.2f ns: %s", $realtime, text);
    endtask

    task automatic check_outputs;
        logic expected;
        for (int row = 0; row < OUTPUTS; row++) begin
            if (row == STROBE) begin
                if (!strobe_known)
                    continue;
                expected = table_level(row, strobe_cycle, strobe_cycle_reset);
            end else if (row == MODE2 || row == MODE8) begin
                if (!mode_known)
                    continue;
                expected = model_mode[row - MODE2];
            end else begin
                if (!phases_known || (row == 2 && !count_known))
                    continue;
                expected = table_level(row, model_cycle, model_reset);
                if (row == 2 && model_reset)
                    phi2_reset_seen[expected] = 1'b1;
            end
            checks++;
            if (expected)
                seen_high[row] = 1'b1;
            else
                seen_low[row] = 1'b1;
            if (observed[row] !== expected)
                report($sformatf("%s is %b, expected %b in %s (gain pins %b)", output_name(row),
                                 observed[row], expected, state_name(), gain));
        end
    endtask

    always @(clk) begin
        #(HALF_PERIOD - CHECK_LEAD);
        check_outputs();
    end

    // Watch the mode bits between checks
    always @(mode2 or mode8)
        if (mode2 === 1'b1 && mode8 === 1'b1)
            report("mode2 and mode8 are both high");

    // Stimulus helpers
    // rst_n and the gain pins move a quarter period after the rising edge.
    task automatic next_cycles(input int count);
        repeat (count) @(posedge clk);
        #(HALF_PERIOD / 2);
    endtask

    logic [SAMPLE_CYCLES-1:0] reset_cycles_hit = '0;
    logic [SAMPLE_CYCLES-1:0] change_cycles_hit = '0;
    int strobe_resets = 0;
    int reset_changes = 0;

    task automatic set_gain(input logic [1:0] code);
        if (code == gain)
            return;
        if (!rst_n || model_reset)
            reset_changes++;
        else
            change_cycles_hit[model_cycle] = 1'b1;
        gain = code;
    endtask

    int random_state = SEED;

    function automatic int random_below(input int limit);
        return $unsigned($random(random_state)) % limit;
    endfunction

    // Hold reset, moving the gain pins at random edges
    task automatic pulse_reset(input int edges);
        if (!model_reset) begin
            reset_cycles_hit[model_cycle] = 1'b1;
            if (strobe_known && table_level(STROBE, strobe_cycle, strobe_cycle_reset))
                strobe_resets++;
        end
        rst_n = 1'b0;
        for (int edge_count = 0; edge_count < edges; edge_count++) begin
            next_cycles(1);
            if (random_below(3) == 0)
                set_gain(random_below(4));
        end
        rst_n = 1'b1;
    endtask

    task automatic wait_for_cycle(input int cycle);
        while (model_reset || model_cycle != cycle)
            next_cycles(1);
    endtask

    // Code sequence with every ordered pair of unequal codes
    localparam int TOUR = 13;
    logic [1:0] tour[TOUR] = '{2'd0, 2'd1, 2'd0, 2'd2, 2'd0, 2'd3, 2'd1, 2'd2, 2'd1, 2'd3, 2'd2, 2'd3, 2'd0};
    int holds[3] = '{1, 2, 5};
    int coverage_misses = 0;

    task automatic need(input logic reached, input string what);
        if (!reached) begin
            coverage_misses++;
            $display("coverage: %s", what);
        end
    endtask

    initial begin
        // Hold reset from power-up
        $display("clkgen_tb: reset held for 40 cycles from power-up, gain pins moving");
        for (int step = 0; step < 40; step++) begin
            next_cycles(1);
            if (step % 3 == 2)
                set_gain(gain + 2'd1);
        end
        set_gain(2'b01);
        next_cycles(1);
        rst_n = 1'b1;
        next_cycles(3 * SAMPLE_CYCLES);

        // Change the gain pins in every cycle of the sample
        $display("clkgen_tb: gain pins changed in each cycle of the sample, every ordered pair of codes");
        for (int cycle = 0; cycle < SAMPLE_CYCLES; cycle++)
            for (int step = 0; step < TOUR; step++) begin
                wait_for_cycle(cycle);
                set_gain(tour[step]);
                next_cycles(1);
            end
        next_cycles(2 * SAMPLE_CYCLES);

        // Assert reset in every cycle of the sample
        for (int hold = 0; hold < 3; hold++) begin
            $display("clkgen_tb: reset for %0d edges in each cycle of the sample", holds[hold]);
            for (int cycle = 0; cycle < SAMPLE_CYCLES; cycle++) begin
                wait_for_cycle(cycle);
                pulse_reset(holds[hold]);
                next_cycles(SAMPLE_CYCLES + 4);
            end
        end

        // Assert reset and move the pins at random
        $display("clkgen_tb: random resets and gain changes over 4000 cycles, seed %0d", SEED);
        for (int step = 0; step < 4000; step++) begin
            if (random_below(40) == 0)
                pulse_reset(1 + random_below(24));
            else begin
                if (random_below(12) == 0)
                    set_gain(random_below(4));
                next_cycles(1);
            end
        end
        next_cycles(2 * SAMPLE_CYCLES);

        // Check coverage
        for (int row = 0; row < OUTPUTS; row++)
            need(seen_low[row] && seen_high[row], $sformatf("%s was never checked at both levels",
                                                            output_name(row)));
        need(phi2_reset_seen == 2'b11, "phi2 was never checked at both levels in reset");
        for (int cycle = 0; cycle < SAMPLE_CYCLES; cycle++) begin
            need(reset_cycles_hit[cycle], $sformatf("reset was never asserted in cycle %0d", cycle));
            need(change_cycles_hit[cycle], $sformatf("the gain pins never changed in cycle %0d", cycle));
        end
        need(strobe_resets > 0, "reset was never asserted with sample high");
        need(reset_changes > 0, "the gain pins never changed in reset");
        for (int code = 0; code < 4; code++)
            need(codes_applied[code], $sformatf("code %b never reached the mode bits", code[1:0]));
        for (int earlier = 0; earlier < 3; earlier++)
            for (int later = 0; later < 3; later++)
                if (earlier != later)
                    need(changes_applied[3 * earlier + later],
                         $sformatf("gain %0d never changed to gain %0d", gain_of(earlier), gain_of(later)));

        $display("clkgen_tb: %0d checks, %0d mismatches, %0d resets with sample high, %0d pin changes in reset",
                 checks, failures, strobe_resets, reset_changes);
        $display("bench_failures = %0d", failures + coverage_misses);
        $finish;
    end

endmodule
