// Howcap clock generator

module clkgen (
    input  logic clk,
    input  logic rst_n,
    output logic phi1,
    output logic phi1a,
    output logic phi2,
    output logic phi2a,
    output logic sample
);

    logic [3:0] cycle;
    logic [3:0] cycle_next;

    assign cycle_next = cycle + 4'd1;

    // Count cycles and register every phase
    // Reset parks the counter at cycle 15 with phi1, phi1a and phi2a high and
    // phi2 low, so the plates sit on vicm. The first rising edge that samples
    // rst_n high starts cycle 0: phi1 and phi1a stay high and phi2a falls.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            cycle <= 4'd15;
            phi1  <= 1'b1;
            phi1a <= 1'b1;
            phi2  <= 1'b0;
            phi2a <= 1'b1;
        end else begin
            cycle <= cycle_next;
            phi1  <= (cycle_next <= 4'd6);
            phi1a <= (cycle_next <= 4'd5);
            phi2  <= (cycle_next >= 4'd8) && (cycle_next <= 4'd14);
            phi2a <= (cycle_next >= 4'd8) && (cycle_next <= 4'd13);
        end
    end

    // Strobe the ADC on the falling edge
    // sample is high from the falling edge in cycle 8 to the falling edge in
    // cycle 14, so the ADC samples 31.25 ns before phi2 opens the loop. Reset
    // clears it at the falling edge after the first reset edge, because the
    // counter then reads cycle 15.
    always_ff @(negedge clk)
        sample <= (cycle >= 4'd8) && (cycle <= 4'd13);

endmodule
