// Sequential code multiplier

`timescale 1ps/1ps

module code_multiply #(
  parameter int A_BITS = 13,
  parameter int B_BITS = 13
) (
  input  logic                         refc,
  input  logic                         rst_n,
  input  logic                         clear,
  input  logic                         start,
  input  logic                         lift,
  input  logic [A_BITS-1:0]            a,
  input  logic [B_BITS-1:0]            b,
  output logic                         busy,
  output logic                         done,
  output logic [A_BITS+B_BITS+5:0]     product
);

  localparam int DIGITS    = B_BITS + 6;
  localparam int TOP_BITS  = A_BITS + 2;
  localparam int STEP_BITS = $clog2(DIGITS + 1);

  logic [A_BITS-1:0] held;
  logic [B_BITS-1:0] pending;
  logic [5:0] history;
  logic lifting;
  logic [STEP_BITS-1:0] steps;
  logic signed [TOP_BITS-1:0] top;
  logic signed [TOP_BITS-1:0] term;
  logic signed [TOP_BITS-1:0] sum;
  logic [DIGITS-1:0] low;
  logic up;
  logic down;

  // take one digit a cycle, least significant first
  // With lift the digits are b(j-6) - b(j), which sum to 63 b, so the
  // product is a x b x 63. Each cycle adds at most one copy of a into the
  // top of the accumulator, so no carry runs wider than a. Without lift only
  // the digits of b are taken, and the product sits six places higher.
  assign up   = lifting ? history[5] && !pending[0] : pending[0];
  assign down = lifting && pending[0] && !history[5];
  assign term = up ? $signed({2'b00, held}) : down ? -$signed({2'b00, held}) : '0;
  assign sum  = top + term;

  assign product = lifting ? {top[A_BITS-1:0], low} : {6'd0, top[A_BITS-1:0], low[DIGITS-1:6]};

  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      busy    <= 1'b0;
      done    <= 1'b0;
      held    <= '0;
      pending <= '0;
      history <= '0;
      lifting <= 1'b0;
      steps   <= '0;
      top     <= '0;
      low     <= '0;
    end else begin
      done <= 1'b0;
      if (clear) begin
        busy <= 1'b0;
      end else if (start) begin
        busy    <= 1'b1;
        held    <= a;
        pending <= b;
        history <= '0;
        lifting <= lift;
        steps   <= lift ? STEP_BITS'(DIGITS) : STEP_BITS'(B_BITS);
        top     <= '0;
        low     <= '0;
      end else if (busy) begin
        {top, low} <= {sum[TOP_BITS-1], sum, low[DIGITS-1:1]};
        pending    <= {1'b0, pending[B_BITS-1:1]};
        history    <= {history[4:0], pending[0]};
        steps      <= steps - 1'b1;
        if (steps == STEP_BITS'(1)) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
