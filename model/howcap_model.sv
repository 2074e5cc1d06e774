// Howcap real-number model

`timescale 1ns / 1ps

module howcap_model (
    input  real  inp,
    input  real  inn,
    input  real  avdd,
    output real  outp,
    output real  outn,
    input  logic clk,
    input  logic rst_n,
    output logic sample
);

    logic phi1, phi1a, phi2, phi2a, phi2h;

    real    gain;
    real    offset;
    real    tau_ns;
    real    supply;
    real    supply_gain;
    real    noise_rms;
    integer seed;

    real vout;
    real vout_held;
    real phase2_start;
    bit  amplifying;

    // Take the phases from the clock generator
    clkgen u_clkgen (
        .clk   (clk),
        .rst_n (rst_n),
        .phi1  (phi1),
        .phi1a (phi1a),
        .phi2  (phi2),
        .phi2a (phi2a),
        .phi2h (phi2h),
        .sample(sample)
    );

    // Read the fitted parameters
    // Each one must be given, because a silent default would hide a failed fit.
    initial begin
        if (!$value$plusargs("gain=%f", gain))
            $fatal(1, "howcap_model: +gain= is missing");
        if (!$value$plusargs("offset=%f", offset))
            $fatal(1, "howcap_model: +offset= is missing");
        if (!$value$plusargs("tau_ns=%f", tau_ns))
            $fatal(1, "howcap_model: +tau_ns= is missing");
        if (!$value$plusargs("supply=%f", supply))
            $fatal(1, "howcap_model: +supply= is missing");
        if (!$value$plusargs("supply_gain=%f", supply_gain))
            $fatal(1, "howcap_model: +supply_gain= is missing");
        if (!$value$plusargs("noise_rms=%f", noise_rms))
            $fatal(1, "howcap_model: +noise_rms= is missing");
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "howcap_model: +seed= is missing");
        if (tau_ns <= 0.0 || noise_rms < 0.0)
            $fatal(1, "howcap_model: tau_ns must be positive and noise_rms not negative");
    end

    // Draw one standard normal value
    function automatic real normal();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // Hold a zero differential output at the input common mode in reset
    always @(negedge rst_n) begin
        amplifying = 1'b0;
        vout = 0.0;
        outp = (inp + inn) / 2.0;
        outn = outp;
    end

    // Note the start of phase 2 and the output it starts from
    always @(posedge phi2) if (rst_n) begin
        amplifying = 1'b1;
        phase2_start = $realtime;
        vout_held = vout;
    end

    // Settle towards the gained input, one value per strobe
    // The outputs change at the fall of sample itself, so a reader must take them a
    // moment later to avoid a race with this block.
    always @(negedge sample) if (amplifying) begin
        real settled;
        settled = $exp(-($realtime - phase2_start) / tau_ns);
        vout = gain * (inp - inn + offset) * (1.0 - settled)
             + vout_held * settled
             + supply_gain * (avdd - supply)
             + gain * noise_rms * normal();
        outp = (inp + inn) / 2.0 + vout / 2.0;
        outn = (inp + inn) / 2.0 - vout / 2.0;
    end

endmodule
