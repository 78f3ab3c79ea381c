// Stimulus for the modulator model: a DC level plus a sine, bits to a file.
`timescale 1ns/1ps

module boostmod_tb;

    localparam real PERIOD_NS = 500.0;
    localparam real PI = 3.14159265358979;

    logic       clk = 1'b0;
    logic       test = 1'b0;
    logic [4:0] trim = 5'd0;
    logic       dout;

    real    dc_v, amplitude_v, tone_hz;
    integer clocks, settle, test_level, trim_code, bits_file;
    string  bits_path;

    boostmod_model dut (.clk(clk), .test(test), .trim(trim), .dout(dout));

    // PLUSARGS
    initial begin
        if (!$value$plusargs("dc_v=%f", dc_v)) $fatal(1, "boostmod_tb: +dc_v= is missing");
        if (!$value$plusargs("amplitude_v=%f", amplitude_v)) $fatal(1, "boostmod_tb: +amplitude_v= is missing");
        if (!$value$plusargs("tone_hz=%f", tone_hz)) $fatal(1, "boostmod_tb: +tone_hz= is missing");
        if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "boostmod_tb: +clocks= is missing");
        if (!$value$plusargs("settle=%d", settle)) $fatal(1, "boostmod_tb: +settle= is missing");
        if (!$value$plusargs("bits_file=%s", bits_path)) $fatal(1, "boostmod_tb: +bits_file= is missing");
        if (!$value$plusargs("test=%d", test_level)) test_level = 0;
        if (!$value$plusargs("trim=%d", trim_code)) trim_code = 0;
        if (clocks < 1 || settle < 0) $fatal(1, "boostmod_tb: clocks must be positive and settle not negative");
        if (trim_code < 0 || trim_code > 31) $fatal(1, "boostmod_tb: trim must be 0 to 31");

        test = (test_level != 0);
        trim = trim_code[4:0];
        bits_file = $fopen(bits_path, "w");
        if (bits_file == 0) $fatal(1, "boostmod_tb: cannot write %s", bits_path);
    end

    // CLOCK AND INPUT
    // The input for clock n is set at the falling edge before it, and every bit is written at the falling
    // edge that follows its decision, as the digital side reads dout.
    initial begin
        #1;
        for (int n = 0; n < settle + clocks; n++) begin
            dut.vin = dc_v + amplitude_v * $sin(2.0 * PI * tone_hz * n * PERIOD_NS * 1.0e-9);
            #(PERIOD_NS / 2.0 - 1.0) clk = 1'b1;
            #(PERIOD_NS / 2.0) clk = 1'b0;
            $fwrite(bits_file, "%b", dout);
            #1;
        end
        $fclose(bits_file);
        $finish;
    end

endmodule
