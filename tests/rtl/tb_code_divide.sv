// Code divider testbench

`timescale 1ps/1ps

module tb_code_divide;

  localparam int HALF_PERIOD = 10000;

  logic refc = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic [39:0] numerator;
  logic [25:0] denominator;
  logic busy, done;
  logic [14:0] quotient;
  int passed = 0;
  int failed = 0;

  code_divide #(.NUM_BITS(40), .DEN_BITS(26), .QUOTIENT_BITS(15)) divider (
    .refc(refc), .rst_n(rst_n), .clear(1'b0), .start(start), .numerator(numerator), .denominator(denominator),
    .busy(busy), .done(done), .quotient(quotient)
  );

  always #HALF_PERIOD refc = ~refc;

  `include "check.svh"

  // divide once and wait for the result
  task automatic divide(input longint top, input longint bottom, input longint expected);
    int waited;
    @(negedge refc);
    numerator   = 40'(top);
    denominator = 26'(bottom);
    start       = 1'b1;
    @(negedge refc);
    start  = 1'b0;
    waited = 0;
    while (!done && waited < 40) begin
      @(negedge refc);
      waited++;
    end
    check(done, $sformatf("%0d / %0d never finished", top, bottom));
    check(quotient == 15'(expected), $sformatf("%0d / %0d gave %0d, not %0d", top, bottom, quotient, expected));
  endtask

  initial begin
    rst_n = 1'b0;
    numerator = '0;
    denominator = 26'd1;
    #(3 * HALF_PERIOD);
    rst_n = 1'b1;

    // exact, rounded down, large and small
    divide(40'd1000, 26'd10, 100);
    divide(40'd999, 26'd10, 99);
    divide(64'd16128 * 64'd1000 * 64'd1200, 64'd1000000, 19353 > 32767 ? 32767 : 19353);
    divide(40'd5, 26'd7, 0);
    divide(64'd32767 * 64'd3000000, 26'd3000000, 32767);

    // saturate a quotient too wide, and a zero divisor
    divide(64'd32768 * 64'd3000000, 26'd3000000, 32767);
    divide(40'd12345, 26'd0, 32767);

    $display("tb_code_divide: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
