// Self-checking testbench of the sinc3 decimator on the modulator model's bitstream.
`timescale 1ns/1ps

module sinc3_bench;

  localparam real PERIOD_NS = 500.0;
  localparam real CLOCK_HZ = 2.0e6;
  localparam int  LATENCY = 3;            // falling edges from a word's last bit to its strobe
  localparam int  HISTORY = 2048;         // bits kept, at least 3 R - 2 + LATENCY at R = 512
  localparam int  LONGEST = 3 * 512 - 2;
  localparam int  CHANGE_DELAY = 37;      // clocks from the last strobe to a change of ratio
  localparam int  PRINTED = 10;
  localparam real FULL_SCALE = 8388608.0; // 2^23
  localparam real Y1_SWING_V = 0.116;     // integrator 1 peak per side, DC up to 0.9 FS
  localparam real Y2_SWING_V = 0.1;       // integrator 2 peak per side, DC up to 0.9 FS
  localparam real FLICKER_LOW_HZ = 1.0;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.14159265358979;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic        [1:0]  ratio;
  logic               dout;
  logic signed [23:0] word;
  logic               valid;

  boostmod_model dut (.clk(clk), .test(1'b0), .trim(5'd0), .dout(dout));
  sinc3 decimator (.clk(clk), .rst_n(rst_n), .dout(dout), .ratio(ratio), .word(word), .valid(valid));

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // CASE AND MODEL PARAMETERS
  string case_name;
  int    first_ratio, first_words, second_ratio, second_words;
  real   vin_fs, amplitude_fs, tone_hz;
  real   vref_v, cs1_f, ci1_f, cg_f, temp_c, white_v2hz, flicker_v2, unity_hz;

  task automatic need_real(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "sinc3_bench: plusarg +%s= is missing", name);
  endtask

  task automatic need_int(input string name, output int value);
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "sinc3_bench: plusarg +%s= is missing", name);
  endtask

  function automatic logic [1:0] code_of(input int decimation);
    case (decimation)
      64: return 2'd0;
      128: return 2'd1;
      256: return 2'd2;
      512: return 2'd3;
      default: $fatal(1, "sinc3_bench: %0d is not a decimation ratio", decimation);
    endcase
  endfunction

  // IMPULSE RESPONSE
  // Tap k of (1 + z^-1 + ... + z^-(R-1))^3 is the sum over j of (-1)^j C(3, j) C(k - j R + 2, 2).
  longint taps [LONGEST];
  int     decimation = 0;
  int     length = 0;

  function automatic longint pairs(input longint n);
    return (n >= 2) ? n * (n - 1) / 2 : 0;
  endfunction

  task automatic load_taps(input int new_decimation);
    decimation = new_decimation;
    length = 3 * decimation - 2;
    for (int k = 0; k < length; k++)
      taps[k] = pairs(k + 2) - 3 * pairs(k - decimation + 2) + 3 * pairs(k - 2 * decimation + 2)
                - pairs(k - 3 * decimation + 2);
  endtask

  // EXPECTED WORD
  // The mean of the bits taken as +/-1 over the response, times 2^23 and rounded down. Every step is exact in
  // double precision, because R^3 is a power of two and the sum stays below 2^52.
  bit history [HISTORY];

  function automatic int expected_word(input longint edge_number);
    longint sum;
    real    cube, scaled;
    sum = 0;
    for (int k = 0; k < length; k++)
      if (history[(edge_number - LATENCY - k) % HISTORY]) sum += taps[k];
    cube = 1.0 * decimation * decimation * decimation;
    scaled = $floor((2.0 * sum - cube) * FULL_SCALE / cube);
    if (scaled > FULL_SCALE - 1.0) scaled = FULL_SCALE - 1.0;
    return $rtoi(scaled);
  endfunction

  // CHECKS AT EVERY FALLING EDGE
  // Edges count from the first one after reset. The decimation count restarts there and at the edge that
  // sees a new ratio, and a word is due R, 2R, ... edges later once its whole response lies after the restart.
  longint      edge_number = -1;
  longint      restart_edge = 0;
  logic [1:0]  ratio_seen;
  int          failures = 0, strobes = 0, due_words = 0, mean_words = 0;
  real         word_sum = 0.0, word_clocks = 0.0;
  logic [23:0] last_word = '0;
  bit          running = 1'b0;

  task automatic fail(input string what);
    failures++;
    if (failures <= PRINTED)
      $display("sinc3_bench: case %s edge %0d R %0d: %s", case_name, edge_number, decimation, what);
  endtask

  always @(negedge clk)
    if (running) begin
      bit due, aligned;
      int expected;

      edge_number++;
      if (edge_number == 0 || ratio !== ratio_seen) begin
        restart_edge = edge_number;
        case (ratio)
          2'd0: load_taps(64);
          2'd1: load_taps(128);
          2'd2: load_taps(256);
          default: load_taps(512);
        endcase
      end
      ratio_seen = ratio;
      history[edge_number % HISTORY] = dout;
      dut.vin = vref_v * (vin_fs + amplitude_fs * $sin(2.0 * PI * tone_hz * (edge_number + 1) / CLOCK_HZ));

      aligned = (edge_number - restart_edge) % decimation == 0;
      due = aligned && edge_number - LATENCY - (length - 1) >= restart_edge;

      #1;
      if (due) due_words++;
      if ($isunknown(valid)) fail("valid is unknown");
      else if (valid) strobes++;
      if (due && valid !== 1'b1) fail("settled word not strobed");
      else if (!due && valid === 1'b1) fail(aligned ? "strobe before the word settled" : "strobe between decimations");
      if (due && valid === 1'b1) begin
        expected = expected_word(edge_number);
        if (word !== expected[23:0]) fail($sformatf("word %0d, expected %0d", word, expected));
        word_sum += word;
        word_clocks += decimation;
        mean_words++;
      end
      if (valid !== 1'b1 && word !== last_word) fail($sformatf("word changed to %0d without a strobe", word));
      last_word = word;
    end

  task automatic run_words(input int count);
    int target;
    target = due_words + count;
    while (due_words < target) @(posedge clk);
  endtask

  initial begin
    real   mean_error_fs, quantization_fs, thermal_v2, bound_fs;
    bit    dc_case;
    string verdict, mean_text, bound_text;

    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "sinc3_bench: plusarg +case= is missing");
    need_int("ratio", first_ratio);
    need_int("words", first_words);
    need_int("second_ratio", second_ratio);
    need_int("second_words", second_words);
    need_real("vin_fs", vin_fs);
    need_real("amplitude_fs", amplitude_fs);
    need_real("tone_hz", tone_hz);
    need_real("vref_v", vref_v);
    need_real("cs1_f", cs1_f);
    need_real("ci1_f", ci1_f);
    need_real("cg_f", cg_f);
    need_real("temp_c", temp_c);
    need_real("ota1_white_v2hz", white_v2hz);
    need_real("ota1_flicker_v2", flicker_v2);
    need_real("ota1_unity_hz", unity_hz);
    if (first_words < 1 || second_words < 0) $fatal(1, "sinc3_bench: words must be positive");
    dc_case = amplitude_fs == 0.0;

    // FIRST RATIO
    ratio = code_of(first_ratio);
    dut.vin = vref_v * vin_fs;
    repeat (3) @(negedge clk);
    #100 rst_n = 1'b1;
    running = 1'b1;
    run_words(first_words);

    // SECOND RATIO
    if (second_words > 0) begin
      repeat (CHANGE_DELAY) @(posedge clk);
      #10 ratio = code_of(second_ratio);
      run_words(second_words);
    end
    repeat (decimation + LATENCY) @(posedge clk);
    running = 1'b0;
    if (strobes != due_words) fail($sformatf("%0d strobes for %0d settled words", strobes, due_words));

    // MEAN AT A DC INPUT
    // The model's DC level moves by Cg/Cs1 times the mean of integrator 2 through the resonator and a little more
    // through ota1's finite gain, together about 0.09 % FS at 0.9 FS. The bound allows Cg/Cs1 times the differential
    // peak of integrator 2 (0.31 % FS) for both. The mean of N words weighs the bits with a flat top of 1 / (N R),
    // so the quantization adds at most Ci1/Cs1 times twice the differential swing of integrator 1 over N R clocks.
    // Four standard deviations of the averaged kT/C, OTA1 white and OTA1 1/f noise come on top.
    mean_text = "none";
    bound_text = "none";
    if (dc_case) begin
      if (mean_words == 0) $fatal(1, "sinc3_bench: no settled word to average");
      mean_error_fs = word_sum / mean_words / FULL_SCALE - vin_fs;
      quantization_fs = ci1_f / cs1_f * 2.0 * (2.0 * Y1_SWING_V) / word_clocks / vref_v;
      thermal_v2 = (4.0 * BOLTZMANN * (temp_c + 273.15) / cs1_f + white_v2hz * PI / 2.0 * unity_hz) / word_clocks
                   + flicker_v2 * $ln(CLOCK_HZ / word_clocks / FLICKER_LOW_HZ);
      bound_fs = cg_f / cs1_f * 2.0 * Y2_SWING_V / vref_v + quantization_fs + 4.0 * $sqrt(thermal_v2) / vref_v;
      mean_text = $sformatf("%.6f", mean_error_fs * 100.0);
      bound_text = $sformatf("%.6f", bound_fs * 100.0);
      if ((mean_error_fs < 0.0 ? -mean_error_fs : mean_error_fs) > bound_fs)
        fail($sformatf("mean of the words is %.6f FS against %.6f FS", mean_error_fs + vin_fs, vin_fs));
    end

    verdict = (failures == 0) ? "PASS" : "FAIL";
    $display("result case=%s ratio=%0d second_ratio=%0d words=%0d strobes=%0d failures=%0d mean_error_pct=%s bound_pct=%s verdict=%s",
             case_name, first_ratio, second_words > 0 ? second_ratio : 0, due_words, strobes, failures, mean_text,
             bound_text, verdict);
    $finish;
  end

endmodule
