// Code multiplier testbench

`timescale 1ps/1ps

module tb_code_multiply;

  localparam int HALF_PERIOD = 10000;

  logic refc = 1'b0;
  logic rst_n;
  logic clear = 1'b0;
  logic start = 1'b0;
  logic lift = 1'b0;
  logic [12:0] a;
  logic [12:0] b;
  logic busy, done;
  logic [31:0] product;
  int passed = 0;
  int failed = 0;

  code_multiply #(.A_BITS(13), .B_BITS(13)) multiplier (
    .refc(refc), .rst_n(rst_n), .clear(clear), .start(start), .lift(lift), .a(a), .b(b),
    .busy(busy), .done(done), .product(product)
  );

  always #HALF_PERIOD refc = ~refc;

  `include "check.svh"

  // multiply once and wait for the result
  task automatic multiply(input int left, input int right, input bit times63);
    int waited;
    longint expected;
    expected = longint'(left) * longint'(right) * (times63 ? 63 : 1);
    @(negedge refc);
    a     = 13'(left);
    b     = 13'(right);
    lift  = times63;
    start = 1'b1;
    @(negedge refc);
    start = 1'b0;
    a     = '0;
    b     = '0;
    waited = 1;
    while (!done && waited < 40) begin
      @(negedge refc);
      waited++;
    end
    check(done, $sformatf("%0d x %0d never finished", left, right));
    check(waited == (times63 ? 20 : 14), $sformatf("%0d x %0d took %0d cycles", left, right, waited));
    check(product == 32'(expected),
          $sformatf("%0d x %0d%s gave %0d, not %0d", left, right, times63 ? " x 63" : "", product, expected));
  endtask

  initial begin
    rst_n = 1'b0;
    a = '0;
    b = '0;
    #(3 * HALF_PERIOD);
    rst_n = 1'b1;

    // plain and lifted products, each operand order, the extremes
    multiply(1000, 37, 1'b0);
    multiply(37, 1000, 1'b0);
    multiply(1000, 37, 1'b1);
    multiply(37, 1000, 1'b1);
    multiply(8191, 8191, 1'b0);
    multiply(8191, 8191, 1'b1);
    multiply(0, 4095, 1'b1);
    multiply(4095, 0, 1'b1);
    multiply(1, 1, 1'b1);
    multiply(5461, 2730, 1'b1);

    // a product dropped by clear gives no result
    @(negedge refc);
    a = 13'd3;
    b = 13'd5;
    start = 1'b1;
    @(negedge refc);
    start = 1'b0;
    repeat (5) @(negedge refc);
    clear = 1'b1;
    @(negedge refc);
    clear = 1'b0;
    repeat (30) begin
      @(negedge refc);
      check(!done, "a cleared product still finished");
    end
    check(!busy, "busy after clear");

    $display("tb_code_multiply: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
