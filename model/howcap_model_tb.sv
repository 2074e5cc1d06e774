// Howcap model testbench

`timescale 1ns / 1ps

module howcap_model_tb;

    real  inp, inn, avdd, outp, outn;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [1:0] gain;
    logic sample;

    real    common;
    real    inputs[$];
    real    value;
    integer count;
    integer file;
    integer index;
    string  path;
    string  code;

    howcap_model dut (.*);

    // Run the master clock at 16 MHz
    always #31.25 clk = ~clk;

    // Read the input of every sample
    initial begin
        if (!$value$plusargs("stimulus=%s", path) || !$value$plusargs("count=%d", count)
            || !$value$plusargs("common=%f", common) || !$value$plusargs("supply=%f", avdd))
            $fatal(1, "howcap_model_tb: +stimulus=, +count=, +common= and +supply= are needed");
        void'($value$plusargs("avdd=%f", avdd));

        // Set the gain pins from two binary digits
        if (!$value$plusargs("code=%s", code))
            $fatal(1, "howcap_model_tb: +code= is needed");
        if (code.len() != 2 || (code[0] != "0" && code[0] != "1") || (code[1] != "0" && code[1] != "1"))
            $fatal(1, "howcap_model_tb: +code=%s is not two binary digits", code);
        gain = {code[0] == "1", code[1] == "1"};
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "howcap_model_tb: cannot open %s", path);
        while ($fscanf(file, "%f", value) == 1)
            inputs.push_back(value);
        $fclose(file);
        if (inputs.size() != count)
            $fatal(1, "howcap_model_tb: %0d inputs in %s, expected %0d", inputs.size(), path, count);
        $display("howcap_model_tb: %0d samples", count);
    end

    // Apply the first input and release reset after two samples
    initial begin
        #0.001;
        inp = common + inputs[0] / 2.0;
        inn = common - inputs[0] / 2.0;
        #2000.0 rst_n = 1'b1;
    end

    // Read each strobe and apply the next input during phase 1
    initial begin
        index = 0;
        wait (rst_n);
        while (index < count) begin
            @(negedge sample);
            #1.0;
            $display("sample: index=%0d vin=%.12e vout=%.12e vcm=%.12e",
                     index + 1, inp - inn, outp - outn, (outp + outn) / 2.0);
            index = index + 1;
            if (index < count) begin
                inp = common + inputs[index] / 2.0;
                inn = common - inputs[index] / 2.0;
            end
        end
        $finish;
    end

endmodule
