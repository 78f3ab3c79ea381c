// Test probe of the modulator model: its noise generator, its settling function and its loop states.
`timescale 1ns/1ps

module model_probe_tb;

    logic       clk = 1'b0;
    logic       test = 1'b0;
    logic [4:0] trim = 5'd0;
    logic       dout;

    string  mode, out_path;
    integer count, out_file;
    real    probe_vin, probe_tau, probe_slew, step;

    boostmod_model dut (.clk(clk), .test(test), .trim(trim), .dout(dout));

    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_probe_tb: +mode= is missing");
        if (!$value$plusargs("count=%d", count)) $fatal(1, "model_probe_tb: +count= is missing");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_probe_tb: +out= is missing");
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "model_probe_tb: cannot write %s", out_path);
        #1;

        // GAUSSIAN DRAWS
        // An if chain, because Icarus does not take a string as a case expression.
        if (mode == "noise") begin
            for (int n = 0; n < count; n++)
                $fwrite(out_file, "%.17g\n", dut.next_gaussian());
        end

        // SETTLED PART OF STEPS FROM -COUNT TO +COUNT CENTIVOLTS
        else if (mode == "settle") begin
            if (!$value$plusargs("probe_tau=%f", probe_tau)) $fatal(1, "model_probe_tb: +probe_tau= is missing");
            if (!$value$plusargs("probe_slew=%f", probe_slew)) $fatal(1, "model_probe_tb: +probe_slew= is missing");
            for (int n = -count; n <= count; n++) begin
                step = 0.01 * n;
                $fwrite(out_file, "%.17g %.17g\n", step, dut.settle(step, probe_tau, probe_slew, $exp(-dut.phase_s / probe_tau)));
            end
        end

        // LOOP STATES AFTER EACH CLOCK AT A FIXED INPUT
        else if (mode == "trace") begin
            if (!$value$plusargs("probe_vin=%f", probe_vin)) $fatal(1, "model_probe_tb: +probe_vin= is missing");
            dut.vin = probe_vin;
            for (int n = 0; n < count; n++) begin
                #249 clk = 1'b1;
                #250 clk = 1'b0;
                $fwrite(out_file, "%0d %.17g %.17g\n", dout, dut.y1, dut.y2);
                #1;
            end
        end

        else
            $fatal(1, "model_probe_tb: unknown mode %s", mode);

        $fclose(out_file);
        $finish;
    end

endmodule
