// Howcap clock generator

module clkgen (
    input  logic clk,
    input  logic rst_n,
    output logic phi1,
    output logic phi1a,
    output logic phi2,
    output logic phi2a,
    output logic phi2h,
    output logic sample
);

    logic [3:0] cycle;
    logic [3:0] cycle_next;

    assign cycle_next = cycle + 4'd1;

    // Count cycles and register every phase
    // phi2h holds R and Q on their phase-2 connection through cycle 15, so the
    // loop stays closed by C2 until phi1 returns. Reset parks the counter at
    // cycle 15 with phi1, phi1a, phi2 and phi2a high and phi2h low: P ties X to
    // vicm, and the CMFB ties vcmfb to vcmb and each output to its input pin.
    // The first rising edge that samples rst_n high starts cycle 0, where phi2
    // and phi2a fall and phi1 and phi1a stay high.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            cycle <= 4'd15;
            phi1  <= 1'b1;
            phi1a <= 1'b1;
            phi2  <= 1'b1;
            phi2a <= 1'b1;
            phi2h <= 1'b0;
        end else begin
            cycle <= cycle_next;
            phi1  <= (cycle_next <= 4'd6);
            phi1a <= (cycle_next <= 4'd5);
            phi2  <= (cycle_next >= 4'd8) && (cycle_next <= 4'd14);
            phi2a <= (cycle_next >= 4'd8) && (cycle_next <= 4'd13);
            phi2h <= (cycle_next >= 4'd8);
        end
    end

    // Strobe the ADC on the falling edge
    // sample is high from the falling edge in cycle 8 to the falling edge in
    // cycle 14, 31.25 ns before phi2 releases the CMFB's capacitors. Reset
    // clears it at the falling edge after the first reset edge, because the
    // counter then reads cycle 15.
    always_ff @(negedge clk)
        sample <= (cycle >= 4'd8) && (cycle <= 4'd13);

endmodule
