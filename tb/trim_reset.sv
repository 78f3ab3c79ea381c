// Reset test of the trim engine.
`timescale 1ns/1ps

module trim_reset;

  localparam real PERIOD_NS = 500.0;
  localparam int  MAX_CLOCKS = 8 * 32769;  // seven counts and their decisions, with room to spare
  localparam int  RESET_AGAIN = 100000;    // a second reset in the middle of the search

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'bx;
  logic       dout = 1'bx;
  logic       test;
  logic [4:0] trim;
  logic       done;

  trim_engine engine (.clk(clk), .rst_n(rst_n), .start(start), .dout(dout), .test(test), .trim(trim),
                      .done(done));

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // UNKNOWN OUTPUTS
  logic [6:0] outputs;
  logic [6:0] unknown_after_reset = '0;
  logic [6:0] unknown_later = '0;
  bit         checking = 1'b0;
  string      names [7] = '{"test", "done", "trim[0]", "trim[1]", "trim[2]", "trim[3]", "trim[4]"};

  assign outputs = {trim, done, test};

  always @(outputs or posedge clk)
    if (checking && $isunknown(outputs))
      for (int i = 0; i < 7; i++)
        if ($isunknown(outputs[i])) unknown_later[i] = 1'b1;

  // Bits from a 16-bit LFSR, about three in five ones, so the search takes the negative side.
  logic [15:0] lfsr = 16'hACE1;

  always @(posedge clk)
    if (checking) begin
      lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      dout <= #5 (lfsr[3:0] < 4'd10);
    end

  task automatic pulse_reset();
    @(negedge clk);
    #100 rst_n = 1'b0;
    start = 1'b0;
    repeat (3) @(posedge clk);
    for (int i = 0; i < 7; i++)
      if ($isunknown(outputs[i])) unknown_after_reset[i] = 1'b1;
    #100 rst_n = 1'b1;
  endtask

  initial begin
    int clocks;
    int unknown;

    // Inputs and registers start unknown for four clocks.
    repeat (4) @(posedge clk);
    pulse_reset();
    checking = 1'b1;

    @(posedge clk) start = 1'b1;
    @(posedge clk) start = 1'b0;
    repeat (RESET_AGAIN) @(posedge clk);
    if (done) $fatal(1, "trim_reset: done rose before the second reset");
    pulse_reset();

    @(posedge clk) start = 1'b1;
    @(posedge clk) start = 1'b0;
    clocks = 0;
    while (!done && clocks < MAX_CLOCKS) begin
      @(posedge clk);
      clocks++;
    end
    if (!done) $fatal(1, "trim_reset: done never rose in %0d clocks", MAX_CLOCKS);
    repeat (10) @(posedge clk);
    $display("trim_reset: done after %0d clocks, code trim[4] = %0d, magnitude %0d", clocks, trim[4], trim[3:0]);

    unknown = 0;
    for (int i = 0; i < 7; i++) begin
      if (unknown_after_reset[i]) $display("trim_reset: unknown after reset: %s", names[i]);
      if (unknown_later[i]) $display("trim_reset: unknown later in the run: %s", names[i]);
      if (unknown_after_reset[i] || unknown_later[i]) unknown++;
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
