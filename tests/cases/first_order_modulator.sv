// First-order stand-in for the modulator model, for quick tests of the trim bench.
`timescale 1ns/1ps

module boostmod_model (
  input  logic       clk,
  input  logic       test,
  input  logic [4:0] trim,
  output logic       dout
);

  real vin = 0.0;
  real ota1_offset_v, trim_step_v, vref_v;
  real state = 0.0;

  initial begin
    dout = 1'b0;
    if (!$value$plusargs("ota1_offset_v=%f", ota1_offset_v)) $fatal(1, "stand-in: +ota1_offset_v= is missing");
    if (!$value$plusargs("trim_step_v=%f", trim_step_v)) $fatal(1, "stand-in: +trim_step_v= is missing");
    if (!$value$plusargs("vref_v=%f", vref_v)) $fatal(1, "stand-in: +vref_v= is missing");
  end

  always @(posedge clk) begin
    state = state + (test ? 0.0 : vin) + ota1_offset_v + (trim[4] ? -trim_step_v : trim_step_v) * trim[3:0]
            - (dout ? vref_v : -vref_v);
    dout <= #5 (state > 0.0);
  end

endmodule
