// Howcap real-number model

`timescale 1ns / 1ps

module howcap_model (
    input  real        inp,
    input  real        inn,
    input  real        avdd,
    output real        outp,
    output real        outn,
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] gain,
    output logic       sample
);

    localparam int MODES = 3;

    logic phi1, phi1a, phi2, phi2a, phi2h, mode2, mode8;

    real    mode_gain[MODES];
    real    mode_offset[MODES];
    real    mode_tau_ns[MODES];
    real    supply;
    real    supply_gain;
    real    noise_rms;
    integer seed;

    real vout;
    real vout_held;
    real phase2_start;
    bit  amplifying;
    int  mode;

    // Take the phases and the mode bits from the clock generator
    clkgen u_clkgen (
        .clk   (clk),
        .rst_n (rst_n),
        .gain  (gain),
        .phi1  (phi1),
        .phi1a (phi1a),
        .phi2  (phi2),
        .phi2a (phi2a),
        .phi2h (phi2h),
        .sample(sample),
        .mode2 (mode2),
        .mode8 (mode8)
    );

    function automatic int gain_of_mode(input int index);
        return 2 << index;
    endfunction

    // Read one real parameter
    // Each one must be given and be a number alone, because a silent default or
    // a half-read value would hide a failed fit.
    function automatic real required(input string name);
        string text;
        string rest;
        real value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "howcap_model: +%s= is missing", name);
        if ($sscanf(text, "%f%s", value, rest) != 1)
            $fatal(1, "howcap_model: +%s=%s is not a number", name, text);
        if (value != value || value - value != 0.0)
            $fatal(1, "howcap_model: +%s= is not a finite number", name);
        return value;
    endfunction

    // Read the fitted parameters of each mode
    initial begin
        for (int index = 0; index < MODES; index++) begin
            mode_gain[index] = required($sformatf("gain_%0d", gain_of_mode(index)));
            mode_offset[index] = required($sformatf("offset_%0d", gain_of_mode(index)));
            mode_tau_ns[index] = required($sformatf("tau_ns_%0d", gain_of_mode(index)));
            if (mode_gain[index] <= 0.0 || mode_tau_ns[index] <= 0.0)
                $fatal(1, "howcap_model: gain_%0d and tau_ns_%0d must be positive",
                       gain_of_mode(index), gain_of_mode(index));
        end
        supply = required("supply");
        supply_gain = required("supply_gain");
        noise_rms = required("noise_rms");
        seed = $rtoi(required("seed"));
        if (seed != required("seed"))
            $fatal(1, "howcap_model: +seed= must be a whole number");
        if (noise_rms < 0.0)
            $fatal(1, "howcap_model: noise_rms must not be negative");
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

    // Note the start of phase 2, the mode and the output it starts from
    // phi2 also runs in reset, where the model holds its output.
    always @(posedge phi2) if (rst_n) begin
        if ($isunknown(mode2) || $isunknown(mode8) || (mode2 && mode8))
            $fatal(1, "howcap_model: mode bits %b%b at phase 2", mode8, mode2);
        mode = mode2 ? 0 : mode8 ? 2 : 1;
        amplifying = 1'b1;
        phase2_start = $realtime;
        vout_held = vout;
    end

    // Settle towards the gained input, one value per strobe
    // The outputs change at the fall of sample itself, so a reader must take them a
    // moment later to avoid a race with this block.
    always @(negedge sample) if (amplifying) begin
        real settled;
        settled = $exp(-($realtime - phase2_start) / mode_tau_ns[mode]);
        vout = mode_gain[mode] * (inp - inn + mode_offset[mode]) * (1.0 - settled)
             + vout_held * settled
             + supply_gain * (avdd - supply)
             + mode_gain[mode] * noise_rms * normal();
        outp = (inp + inn) / 2.0 + vout / 2.0;
        outn = (inp + inn) / 2.0 - vout / 2.0;
    end

endmodule
