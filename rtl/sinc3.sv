// Third-order CIC decimator of boostmod's bitstream.

module sinc3 (
  input  logic               clk,
  input  logic               rst_n,  // asynchronous, active low
  input  logic               dout,
  input  logic        [1:0]  ratio,  // 64, 128, 256 or 512
  output logic signed [23:0] word,
  output logic               valid
);

  localparam int WIDTH = 28;         // 3 log2(512) + 1
  localparam logic [1:0] SETTLED = 2'd3;

  logic [WIDTH-1:0] integrator1, integrator2, integrator3;
  logic [WIDTH-1:0] delay1, delay2, delay3;
  logic [1:0]       mode;            // ratio seen at the last falling edge
  logic [8:0]       count;           // clocks to the next decimation
  logic [1:0]       combs_filled;

  // DECIMATION
  logic       restart;
  logic       decimate;
  logic [8:0] last_count;

  assign restart = ratio != mode;
  assign decimate = restart || count == '0;

  always_comb
    case (ratio)
      2'd0: last_count = 9'd63;
      2'd1: last_count = 9'd127;
      2'd2: last_count = 9'd255;
      default: last_count = 9'd511;
    endcase

  // COMBS
  logic [WIDTH-1:0] comb1, comb2, comb3;

  assign comb1 = integrator3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  // OUTPUT FORMAT
  // comb3 is the sinc3 sum S of the bits, from 0 to R^3, and the word is S 2^(24 - 3 log2 R) - 2^23. The scaled
  // sum runs from 0 to 2^24, so the subtraction inverts bit 23 and only all ones saturates.
  logic [24:0] scaled;
  logic [23:0] formatted;

  assign scaled = mode == 2'd0 ? {comb3[18:0], 6'd0}
                : mode == 2'd1 ? {comb3[21:0], 3'd0}
                : mode == 2'd2 ? comb3[24:0]
                : comb3[27:3];

  assign formatted = scaled[24] ? 24'h7fffff : {~scaled[23], scaled[22:0]};

  // Registers run on the falling edge of clk, where dout has settled. A change of ratio is taken as a
  // decimation that restarts the count and the comb history, and the combs hold a whole word again only
  // after three more decimations at the new spacing.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      mode <= 2'd0;
      count <= '0;
      combs_filled <= '0;
      word <= '0;
      valid <= 1'b0;
    end else begin
      integrator1 <= integrator1 + {{(WIDTH - 1){1'b0}}, dout};
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
      mode <= ratio;
      valid <= 1'b0;

      if (decimate) begin
        count <= last_count;
        delay1 <= integrator3;
        delay2 <= comb1;
        delay3 <= comb2;
        if (restart)
          combs_filled <= 2'd1;
        else if (combs_filled != SETTLED)
          combs_filled <= combs_filled + 2'd1;
        if (!restart && combs_filled == SETTLED) begin
          word <= formatted;
          valid <= 1'b1;
        end
      end else begin
        count <= count - 9'd1;
      end
    end
  end

endmodule
