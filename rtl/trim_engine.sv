// Offset trim engine of boostmod's first OTA.

module trim_engine (
  input  logic       clk,
  input  logic       rst_n,  // asynchronous, active low
  input  logic       start,
  input  logic       dout,
  output logic       test,
  output logic [4:0] trim,
  output logic       done
);

  localparam logic [14:0] LAST_CLOCK = 15'd32767;
  localparam logic [15:0] HALF = 16'd16384;

  typedef enum logic [1:0] {IDLE, COUNT, DECIDE, FINISHED} state_t;
  typedef enum logic [1:0] {ZERO, SEARCH, KEPT, NEIGHBOUR} step_t;

  state_t      state;
  step_t       step;
  logic [14:0] clocks;
  logic [15:0] ones;
  logic [3:0]  bit_under_test;
  logic [15:0] kept_distance;

  // DECISION ON THE LAST COUNT
  logic        positive;
  logic        same_side;
  logic [15:0] distance;
  logic [3:0]  kept_magnitude;

  assign positive = ones > HALF;
  assign same_side = positive == trim[4];
  assign distance = positive ? ones - HALF : HALF - ones;
  assign kept_magnitude = same_side ? trim[3:0] : trim[3:0] & ~bit_under_test;

  // Every register runs on the falling edge of clk, because dout settles within 20 ns of the rising edge and the
  // macro samples test and trim at the rising edge, so each side has half a period.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      step <= ZERO;
      clocks <= '0;
      ones <= '0;
      bit_under_test <= '0;
      kept_distance <= '0;
      test <= 1'b0;
      trim <= '0;
      done <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            state <= COUNT;
            step <= ZERO;
            clocks <= '0;
            ones <= '0;
            test <= 1'b1;
            trim <= '0;
          end
        end

        COUNT: begin
          ones <= ones + {15'd0, dout};
          clocks <= clocks + 15'd1;
          if (clocks == LAST_CLOCK)
            state <= DECIDE;
        end

        DECIDE: begin
          state <= COUNT;
          ones <= '0;
          case (step)
            ZERO: begin
              step <= SEARCH;
              bit_under_test <= 4'b1000;
              trim <= {positive, 4'b1000};
            end

            SEARCH: begin
              bit_under_test <= bit_under_test >> 1;
              trim[3:0] <= kept_magnitude | (bit_under_test >> 1);
              if (bit_under_test[0])
                step <= KEPT;
            end

            KEPT: begin
              kept_distance <= distance;
              if (trim[3:0] == 4'd15) begin
                state <= FINISHED;
                test <= 1'b0;
                done <= 1'b1;
              end else begin
                step <= NEIGHBOUR;
                trim[3:0] <= trim[3:0] + 4'd1;
              end
            end

            NEIGHBOUR: begin
              state <= FINISHED;
              test <= 1'b0;
              done <= 1'b1;
              if (distance >= kept_distance)
                trim[3:0] <= trim[3:0] - 4'd1;
            end
          endcase
        end

        FINISHED: ;
      endcase
    end
  end

endmodule
