// Self-checking testbench of the trim engine around the modulator model.
`timescale 1ns/1ps

module trim_bench;

  localparam real PERIOD_NS = 500.0;
  localparam real CLOCK_HZ = 2.0e6;
  localparam int  COUNT_CLOCKS = 32768;
  localparam int  MAX_CLOCKS = 8 * (COUNT_CLOCKS + 1);
  localparam real INPUT_V = 0.3;          // removed by the test pin during the search
  localparam real Y1_SWING_V = 0.116;     // integrator 1 peak per side, DC up to 0.9 FS
  localparam real FLICKER_LOW_HZ = 1.0;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.14159265358979;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       dout;
  logic       test;
  logic [4:0] trim;
  logic       done;

  boostmod_model dut (.clk(clk), .test(test), .trim(trim), .dout(dout));
  trim_engine engine (.clk(clk), .rst_n(rst_n), .start(start), .dout(dout), .test(test), .trim(trim),
                      .done(done));

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // CASE AND MODEL PARAMETERS
  string case_name;
  real   offset_v, step_v, vref_v, cs1_f, ci1_f, temp_c, white_v2hz, flicker_v2, unity_hz;

  task automatic need(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "trim_bench: plusarg +%s= is missing", name);
  endtask

  function automatic real residual(input bit sign, input int magnitude);
    return offset_v + (sign ? -step_v : step_v) * magnitude;
  endfunction

  function automatic real magnitude_of(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // COUNTS SEEN BY THE BENCH
  // Ones are tallied for each stretch of one trim code in test mode and compared with the ideal count for
  // the residual at that code. Only codes within two steps of the zero are compared, because the model's
  // small gain error (Cg/Cs1 and finite A0) grows with the residual without moving the zero. The figure is
  // printed, not judged.
  int  run_clocks = 0, run_ones = 0;
  real worst_count_error = 0.0;
  bit  searching = 1'b0;
  bit  test_dropped = 1'b0;
  string codes = "";

  task automatic close_run(input logic [4:0] code);
    real ideal, error;
    if (run_clocks == 0) return;
    ideal = run_clocks / 2.0 * (1.0 + residual(code[4], code[3:0]) / vref_v);
    error = magnitude_of(run_ones - ideal) * COUNT_CLOCKS / run_clocks;
    if (magnitude_of(residual(code[4], code[3:0])) < 2.0 * step_v && error > worst_count_error)
      worst_count_error = error;
    codes = {codes, $sformatf(" %0d/%0d", code[4], code[3:0])};
    run_clocks = 0;
    run_ones = 0;
  endtask

  logic [4:0] last_trim;

  always @(negedge clk)
    if (searching) begin
      if (!test) test_dropped = 1'b1;
      if (run_clocks > 0 && trim !== last_trim) close_run(last_trim);
      run_clocks++;
      run_ones += dout;
      last_trim = trim;
    end

  initial begin
    bit    ideal_sign, fused_sign;
    int    ideal_magnitude, fused_magnitude, clocks;
    real   quantization_v, thermal_v2, count_noise_v, limit_v, fused_residual_v, ideal_residual_v;
    string reason, verdict;

    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "trim_bench: plusarg +case= is missing");
    need("ota1_offset_v", offset_v);
    need("trim_step_v", step_v);
    need("vref_v", vref_v);
    need("cs1_f", cs1_f);
    need("ci1_f", ci1_f);
    need("temp_c", temp_c);
    need("ota1_white_v2hz", white_v2hz);
    need("ota1_flicker_v2", flicker_v2);
    need("ota1_unity_hz", unity_hz);
    if (!(step_v > 0.0) || !(vref_v > 0.0)) $fatal(1, "trim_bench: trim_step_v and vref_v must be positive");

    // IDEAL CODE
    ideal_sign = offset_v > 0.0;
    ideal_magnitude = $rtoi(magnitude_of(offset_v) / step_v + 0.5);
    if (ideal_magnitude > 15) ideal_magnitude = 15;
    ideal_residual_v = residual(ideal_sign, ideal_magnitude);

    // COUNT NOISE BOUND
    // A count differs from its ideal by Ci1/Cs1 times the change of integrator 1 over the count, divided by
    // the count length. That change is at most twice the differential swing. Four standard deviations of
    // the averaged kT/C, OTA1 white and OTA1 1/f noise are added, the 1/f part taken from 1 Hz up to the
    // count rate.
    quantization_v = ci1_f / cs1_f * 2.0 * (2.0 * Y1_SWING_V) / COUNT_CLOCKS;
    thermal_v2 = (4.0 * BOLTZMANN * (temp_c + 273.15) / cs1_f + white_v2hz * PI / 2.0 * unity_hz) / COUNT_CLOCKS
                 + flicker_v2 * $ln(CLOCK_HZ / COUNT_CLOCKS / FLICKER_LOW_HZ);
    count_noise_v = quantization_v + 4.0 * $sqrt(thermal_v2);
    limit_v = ((magnitude_of(ideal_residual_v) > step_v / 2.0) ? magnitude_of(ideal_residual_v) : step_v / 2.0)
              + count_noise_v;

    // SEARCH
    dut.vin = INPUT_V;
    repeat (3) @(negedge clk);
    #100 rst_n = 1'b1;
    @(posedge clk) start = 1'b1;
    @(posedge clk) start = 1'b0;
    searching = 1'b1;
    clocks = 0;
    while (!done && clocks < MAX_CLOCKS) begin
      @(posedge clk);
      clocks++;
    end
    searching = 1'b0;
    close_run(last_trim);

    // VERDICT
    reason = "";
    fused_sign = trim[4];
    fused_magnitude = trim[3:0];
    fused_residual_v = residual(fused_sign, fused_magnitude);
    if (!done) reason = "done_never_rose";
    else if ($isunknown(trim)) reason = "trim_unknown";
    else if (test_dropped) reason = "test_dropped_during_search";
    else if (test !== 1'b0) reason = "test_held_after_done";
    else if (magnitude_of(fused_residual_v) > limit_v) reason = "residual_over_limit";

    $display("trim_bench: codes counted (trim[4]/magnitude):%s", codes);
    verdict = "PASS";
    if (reason != "") verdict = "FAIL";
    else reason = "none";
    $display("result case=%s offset_mv=%.4f step_mv=%.4f ideal=%0d/%0d fused=%0d/%0d residual_mv=%.4f limit_mv=%.4f clocks=%0d count_error=%.2f noise_bound=%.2f verdict=%s reason=%s",
             case_name, offset_v * 1e3, step_v * 1e3, ideal_sign, ideal_magnitude, fused_sign, fused_magnitude,
             fused_residual_v * 1e3, limit_v * 1e3, clocks, worst_count_error,
             count_noise_v * COUNT_CLOCKS / (2.0 * vref_v), verdict, reason);
    $finish;
  end

endmodule
