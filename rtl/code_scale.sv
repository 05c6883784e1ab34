// Sequential scaling of a code by a ratio of steps

`timescale 1ps/1ps

module code_scale #(
  parameter int VALUE_BITS = 15,
  parameter int STEP_BITS  = 14
) (
  input  logic                  refc,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic [VALUE_BITS-1:0] value,
  input  logic [STEP_BITS-1:0]  step_to,
  input  logic [STEP_BITS-1:0]  step_from,
  output logic                  busy,
  output logic                  done,
  output logic [VALUE_BITS:0]   scaled
);

  localparam int COUNT_BITS = $clog2(VALUE_BITS + 1);
  localparam int REST_BITS  = STEP_BITS + 3;

  logic [VALUE_BITS-1:0] bits;
  logic [STEP_BITS-1:0]  to_held;
  logic [STEP_BITS-1:0]  from_held;
  logic [STEP_BITS-1:0]  remainder;
  logic [COUNT_BITS-1:0] left;
  logic [REST_BITS-1:0]  sum;
  logic [REST_BITS-1:0]  once;
  logic [REST_BITS-1:0]  twice;
  logic [REST_BITS-1:0]  thrice;
  logic [1:0]            digit;
  logic [REST_BITS-1:0]  rest;

  // take one bit of the value, most significant first
  // Each cycle keeps value prefix x step_to = scaled x step_from + remainder.
  // With step_to below twice step_from the partial sum stays under four
  // times step_from, so one digit of 0 to 3 settles it.
  assign sum    = {remainder, 1'b0} + (bits[VALUE_BITS-1] ? REST_BITS'(to_held) : '0);
  assign once   = REST_BITS'(from_held);
  assign twice  = {once[REST_BITS-2:0], 1'b0};
  assign thrice = twice + once;

  always_comb begin
    if (sum >= thrice) begin
      digit = 2'd3;
      rest  = sum - thrice;
    end else if (sum >= twice) begin
      digit = 2'd2;
      rest  = sum - twice;
    end else if (sum >= once) begin
      digit = 2'd1;
      rest  = sum - once;
    end else begin
      digit = 2'd0;
      rest  = sum;
    end
  end

  // scale by step_to / step_from, rounding down
  // A ratio outside 0 to 2, or a step of zero, leaves the value unscaled.
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      bits      <= '0;
      to_held   <= '0;
      from_held <= '0;
      remainder <= '0;
      left      <= '0;
      scaled    <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        if (step_from == '0 || {1'b0, step_to} >= {step_from, 1'b0}) begin
          scaled <= {1'b0, value};
          done   <= 1'b1;
        end else begin
          busy      <= 1'b1;
          bits      <= value;
          to_held   <= step_to;
          from_held <= step_from;
          remainder <= '0;
          left      <= COUNT_BITS'(VALUE_BITS);
          scaled    <= '0;
        end
      end else if (busy) begin
        bits      <= {bits[VALUE_BITS-2:0], 1'b0};
        remainder <= rest[STEP_BITS-1:0];
        scaled    <= {scaled[VALUE_BITS-1:0], 1'b0} + {{(VALUE_BITS - 1){1'b0}}, digit};
        left      <= left - 1'b1;
        if (left == COUNT_BITS'(1)) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
