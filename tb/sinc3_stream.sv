// Decimates a recorded bitstream through the sinc3 decimator and writes each valid word.
`timescale 1ns/1ps

module sinc3_stream;

  localparam real PERIOD_NS = 500.0;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               dout = 1'b0;
  logic [1:0]         ratio;
  logic signed [23:0] word;
  logic               valid;

  sinc3 decimator (.clk(clk), .rst_n(rst_n), .dout(dout), .ratio(ratio), .word(word), .valid(valid));

  // PLUSARGS
  string  bits_path, words_path;
  integer ratio_code, bits_file, words_file;

  initial begin
    if (!$value$plusargs("bits_file=%s", bits_path)) $fatal(1, "sinc3_stream: +bits_file= is missing");
    if (!$value$plusargs("words_file=%s", words_path)) $fatal(1, "sinc3_stream: +words_file= is missing");
    if (!$value$plusargs("ratio=%d", ratio_code)) $fatal(1, "sinc3_stream: +ratio= is missing");
    if (ratio_code < 0 || ratio_code > 3) $fatal(1, "sinc3_stream: ratio must be 0 to 3, not %0d", ratio_code);
    ratio = ratio_code[1:0];
    bits_file = $fopen(bits_path, "r");
    if (bits_file == 0) $fatal(1, "sinc3_stream: cannot read %s", bits_path);
    words_file = $fopen(words_path, "w");
    if (words_file == 0) $fatal(1, "sinc3_stream: cannot write %s", words_path);
  end

  // WORDS
  // A strobe lasts from one falling edge to the next, so each word is taken at the rising edge between.
  always @(posedge clk)
    if (rst_n && valid) begin
      if ($isunknown(word)) $fatal(1, "sinc3_stream: a valid word is unknown");
      $fwrite(words_file, "%0d\n", word);
    end

  // BITS
  // Each bit is driven 5 ns after the rising edge, as the comparator's latch presents dout, and the
  // decimator takes it at the falling edge. Reset is released at a falling edge before the first bit.
  initial begin
    integer character;
    int     bits;
    #1;
    #(PERIOD_NS / 2.0) clk = 1'b1;
    #(PERIOD_NS / 2.0) clk = 1'b0;
    #(PERIOD_NS / 4.0) rst_n = 1'b1;
    bits = 0;
    forever begin
      character = $fgetc(bits_file);
      if (character == -1) break;
      if (character == "\n" || character == "\r") continue;
      if (character != "0" && character != "1")
        $fatal(1, "sinc3_stream: %s holds a character other than 0 and 1 after %0d bits", bits_path, bits);
      #(PERIOD_NS / 4.0) clk = 1'b1;
      #5 dout = (character == "1");
      #(PERIOD_NS / 2.0 - 5.0) clk = 1'b0;
      #(PERIOD_NS / 4.0);
      bits++;
    end
    if (bits == 0) $fatal(1, "sinc3_stream: %s holds no bits", bits_path);

    // A word holds the bits up to three falling edges before its strobe, so three more edges, with the last bit
    // held, bring out every word whose bits were all in the file.
    repeat (3) begin
      #(PERIOD_NS / 4.0) clk = 1'b1;
      #(PERIOD_NS / 2.0) clk = 1'b0;
      #(PERIOD_NS / 4.0);
    end
    #(PERIOD_NS / 4.0) clk = 1'b1;
    #1 $fclose(words_file);
    $display("sinc3_stream: bits %0d", bits);
    $finish;
  end

endmodule
