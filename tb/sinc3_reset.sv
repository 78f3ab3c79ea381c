// Reset test of the sinc3 decimator.
`timescale 1ns/1ps

module sinc3_reset;

  localparam real PERIOD_NS = 500.0;
  localparam int  OUTPUTS = 25;
  localparam int  RESET_AGAIN = 1000;  // a second reset in the middle of the run
  localparam int  MODE_CLOCKS = 5000;  // clocks at each ratio after the second reset

  logic               clk = 1'b0;
  logic               rst_n = 1'bx;
  logic        [1:0]  ratio = 2'bxx;
  logic               dout = 1'bx;
  logic signed [23:0] word;
  logic               valid;

  sinc3 decimator (.clk(clk), .rst_n(rst_n), .dout(dout), .ratio(ratio), .word(word), .valid(valid));

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // UNKNOWN OUTPUTS
  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] unknown_after_reset = '0;
  logic [OUTPUTS-1:0] unknown_later = '0;
  bit                 checking = 1'b0;
  bit                 driving = 1'b0;
  int                 strobes = 0;

  assign outputs = {word, valid};

  function automatic string name_of(input int index);
    if (index == 0) return "valid";
    return $sformatf("word[%0d]", index - 1);
  endfunction

  always @(outputs or posedge clk)
    if (checking && $isunknown(outputs))
      for (int i = 0; i < OUTPUTS; i++)
        if ($isunknown(outputs[i])) unknown_later[i] = 1'b1;

  always @(negedge clk)
    if (checking && valid === 1'b1) strobes++;

  // Bits from a 16-bit LFSR, about three in five ones. They start with the first reset, because an unknown bit
  // taken after it would stay in the integrators until the next one.
  logic [15:0] lfsr = 16'hACE1;

  always @(posedge clk)
    if (driving) begin
      lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      dout <= #5 (lfsr[3:0] < 4'd10);
    end

  task automatic pulse_reset();
    @(negedge clk);
    #100 rst_n = 1'b0;
    driving = 1'b1;
    repeat (3) @(posedge clk);
    for (int i = 0; i < OUTPUTS; i++)
      if ($isunknown(outputs[i])) unknown_after_reset[i] = 1'b1;
    #100 rst_n = 1'b1;
  endtask

  initial begin
    int unknown;
    int first_strobes;

    // Inputs and registers start unknown for four clocks.
    repeat (4) @(posedge clk);
    ratio = 2'd0;
    pulse_reset();
    checking = 1'b1;

    repeat (RESET_AGAIN) @(posedge clk);
    first_strobes = strobes;
    if (first_strobes == 0) $fatal(1, "sinc3_reset: no word before the second reset");
    pulse_reset();

    for (int code = 0; code < 4; code++) begin
      @(posedge clk) ratio <= code[1:0];
      repeat (MODE_CLOCKS) @(posedge clk);
    end
    if (strobes == first_strobes) $fatal(1, "sinc3_reset: no word after the second reset");
    $display("sinc3_reset: %0d words before the second reset and %0d after it", first_strobes,
             strobes - first_strobes);

    unknown = 0;
    for (int i = 0; i < OUTPUTS; i++) begin
      if (unknown_after_reset[i]) $display("sinc3_reset: unknown after reset: %s", name_of(i));
      if (unknown_later[i]) $display("sinc3_reset: unknown later in the run: %s", name_of(i));
      if (unknown_after_reset[i] || unknown_later[i]) unknown++;
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
