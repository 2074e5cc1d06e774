// Howcap clock generator

module clkgen (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] gain,
    output logic       phi1,
    output logic       phi1a,
    output logic       phi2,
    output logic       phi2a,
    output logic       phi2h,
    output logic       sample,
    output logic       mode2,
    output logic       mode8
);

    logic [3:0] cycle;
    logic [3:0] cycle_next;
    logic       running;
    logic [1:0] code;
    logic       mode2_state;
    logic       mode8_state;

    // Restart the count at the first edge out of reset
    // The counter runs on through reset, so that phi2 keeps the CMFB's
    // capacitors on the input common mode once a sample.
    assign cycle_next = (rst_n && !running) ? 4'd0 : cycle + 4'd1;

    // Count cycles and register every phase
    // phi2h holds R and Q on their phase-2 connection through cycle 15, so the
    // loop stays closed by C2 until phi1 returns. Reset holds phi1, phi1a and
    // phi2a high and phi2h low: P ties X to vicm, and the switch drivers short
    // the outputs while phi1a and phi2a are both high.
    always_ff @(posedge clk) begin
        running <= rst_n;
        cycle   <= cycle_next;
        phi2    <= (cycle_next >= 4'd8) && (cycle_next <= 4'd14);
        if (!rst_n) begin
            phi1  <= 1'b1;
            phi1a <= 1'b1;
            phi2a <= 1'b1;
            phi2h <= 1'b0;
        end else begin
            phi1  <= (cycle_next <= 4'd6);
            phi1a <= (cycle_next <= 4'd5);
            phi2a <= (cycle_next >= 4'd8) && (cycle_next <= 4'd13);
            phi2h <= (cycle_next >= 4'd8);
        end
    end

    // Register the gain pins, then apply the code two cycles later
    // The code is taken at the edge that begins cycle 0 and reaches the mode
    // bits at the edge that begins cycle 2, once R and Q have settled on vicm.
    // In reset both registers load at every edge.
    always_ff @(posedge clk) begin
        if (!rst_n || cycle_next == 4'd0)
            code <= gain;
        if (!rst_n || cycle_next == 4'd2) begin
            mode2_state <= (code == 2'b01);
            mode8_state <= (code == 2'b10);
        end
    end

    // Interlock the mode bits
    // A direct change between gains 2 and 8 swaps both registers at one edge.
    // Each bit is gated by the other register, so the falling bit goes low a
    // gate delay before the rising one goes high.
    assign mode2 = mode2_state && !mode8_state;
    assign mode8 = mode8_state && !mode2_state;

    // Strobe the ADC on the falling edge
    // sample is high from the falling edge in cycle 8 to the falling edge in
    // cycle 14, 31.25 ns before phi2 releases the CMFB's capacitors. Reset
    // clears it at the falling edge after the first reset edge.
    always_ff @(negedge clk)
        sample <= running && (cycle >= 4'd8) && (cycle <= 4'd13);

endmodule
