// Clock generator reset test

`timescale 1ns / 1ps

module clkgen_reset_tb;

    localparam real HALF_PERIOD = 31.25;
    localparam real CHECK_LEAD = 5.0;
    localparam int OUTPUTS = 8;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [1:0] gain = 2'b10;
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

    // Look for x and z before every clock edge
    // Only the outputs in checked are looked at.
    logic [OUTPUTS-1:0] checked = '0;
    logic [OUTPUTS-1:0] unknown = '0;
    int checks = 0;

    always @(clk) begin
        #(HALF_PERIOD - CHECK_LEAD);
        if (checked != '0) begin
            checks++;
            for (int row = 0; row < OUTPUTS; row++)
                if (checked[row] && $isunknown(observed[row]) && !unknown[row]) begin
                    unknown[row] = 1'b1;
                    $display("unknown at %0.2f ns: %s is %b", $realtime, output_name(row), observed[row]);
                end
        end
    end

    initial begin
        // Hold reset from power-up
        // Every register starts unknown. The held phases and the strobe are
        // defined from the falling edge that follows the first rising edge in
        // reset, and the mode bits from the second rising edge. phi2 follows a
        // count that runs on through reset from its power-up value, so it is
        // defined only from the release.
        $display("clkgen_reset_tb: rst_n low from power-up, with every register unknown");
        @(posedge clk);
        @(negedge clk);
        checked = 8'b0011_1011;
        @(posedge clk);
        #(HALF_PERIOD / 2);
        checked = 8'b1111_1011;
        repeat (39) @(posedge clk);

        // Release reset and run three samples
        #(HALF_PERIOD / 2);
        rst_n = 1'b1;
        $display("clkgen_reset_tb: rst_n released at %0.2f ns", $realtime);
        @(posedge clk);
        #(HALF_PERIOD / 2);
        checked = '1;
        repeat (47) @(posedge clk);

        // Reset again with the count defined
        #(HALF_PERIOD / 2);
        rst_n = 1'b0;
        gain = 2'b01;
        $display("clkgen_reset_tb: rst_n low again at %0.2f ns", $realtime);
        repeat (40) @(posedge clk);
        #(HALF_PERIOD / 2);
        rst_n = 1'b1;
        repeat (16) @(posedge clk);
        #(HALF_PERIOD);

        $display("clkgen_reset_tb: %0d checks of %0d outputs", checks, OUTPUTS);
        $display("reset_unknowns = %0d", $countones(unknown) + (checks == 0 ? OUTPUTS : 0));
        $finish;
    end

endmodule
