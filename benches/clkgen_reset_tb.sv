// Clock generator reset test

`timescale 1ns / 1ps

module clkgen_reset_tb;

    localparam real HALF_PERIOD = 31.25;
    localparam real CHECK_LEAD = 5.0;
    localparam int OUTPUTS = 6;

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

    // Look for x and z before every clock edge
    logic checking = 1'b0;
    logic [OUTPUTS-1:0] unknown = '0;
    int checks = 0;

    always @(clk) begin
        #(HALF_PERIOD - CHECK_LEAD);
        if (checking) begin
            checks++;
            for (int row = 0; row < OUTPUTS; row++)
                if ($isunknown(observed[row]) && !unknown[row]) begin
                    unknown[row] = 1'b1;
                    $display("unknown at %0.2f ns: %s is %b", $realtime, output_name(row), observed[row]);
                end
        end
    end

    initial begin
        // Hold reset from power-up
        // Every register starts unknown. The strobe is defined only after the
        // falling edge that follows the first rising edge in reset.
        $display("clkgen_reset_tb: rst_n low from power-up, with every register unknown");
        @(posedge clk);
        @(negedge clk);
        checking = 1'b1;
        repeat (40) @(posedge clk);

        // Release reset and run three samples
        #(HALF_PERIOD / 2);
        rst_n = 1'b1;
        $display("clkgen_reset_tb: rst_n released at %0.2f ns", $realtime);
        repeat (48) @(posedge clk);
        #(HALF_PERIOD);

        $display("clkgen_reset_tb: %0d checks of %0d outputs", checks, OUTPUTS);
        $display("reset_unknowns = %0d", $countones(unknown) + (checks == 0 ? OUTPUTS : 0));
        $finish;
    end

endmodule
