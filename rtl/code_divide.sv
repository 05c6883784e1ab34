// Sequential code divider

`timescale 1ps/1ps

module code_divide #(
  parameter int NUM_BITS      = 40,
  parameter int DEN_BITS      = 26,
  parameter int QUOTIENT_BITS = 15
) (
  input  logic                     refc,
  input  logic                     rst_n,
  input  logic                     clear,
  input  logic                     start,
  input  logic [NUM_BITS-1:0]      numerator,
  input  logic [DEN_BITS-1:0]      denominator,
  output logic                     busy,
  output logic                     done,
  output logic [QUOTIENT_BITS-1:0] quotient
);

  localparam int HIGH_BITS = NUM_BITS - QUOTIENT_BITS;
  localparam int STEP_BITS = $clog2(QUOTIENT_BITS + 1);

  logic [DEN_BITS:0] remainder;
  logic [DEN_BITS:0] trial;
  logic [QUOTIENT_BITS-1:0] low_bits;
  logic [STEP_BITS-1:0] steps;
  logic [HIGH_BITS:0] high_part;

  assign trial     = {remainder[DEN_BITS-1:0], low_bits[QUOTIENT_BITS-1]};
  assign high_part = {1'b0, numerator[NUM_BITS-1:QUOTIENT_BITS]};

  // restoring division, one quotient bit a cycle
  // A quotient too wide for QUOTIENT_BITS saturates at once. clear drops a
  // division under way without a result.
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      steps     <= '0;
      remainder <= '0;
      low_bits  <= '0;
      quotient  <= '0;
    end else begin
      done <= 1'b0;
      if (clear) begin
        busy <= 1'b0;
      end else if (start) begin
        if ({{DEN_BITS{1'b0}}, high_part} >= {{(HIGH_BITS + 1){1'b0}}, denominator} || denominator == '0) begin
          quotient <= '1;
          done     <= 1'b1;
        end else begin
          busy      <= 1'b1;
          steps     <= STEP_BITS'(QUOTIENT_BITS);
          remainder <= (DEN_BITS + 1)'(high_part);
          low_bits  <= numerator[QUOTIENT_BITS-1:0];
        end
      end else if (busy) begin
        low_bits <= {low_bits[QUOTIENT_BITS-2:0], 1'b0};
        if (trial >= {1'b0, denominator}) begin
          remainder <= trial - {1'b0, denominator};
          quotient  <= {quotient[QUOTIENT_BITS-2:0], 1'b1};
        end else begin
          remainder <= trial;
          quotient  <= {quotient[QUOTIENT_BITS-2:0], 1'b0};
        end
        steps <= steps - 1'b1;
        if (steps == STEP_BITS'(1)) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
