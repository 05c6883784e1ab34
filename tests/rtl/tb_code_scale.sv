// Step-ratio scaling testbench

`timescale 1ps/1ps

module tb_code_scale;

  localparam int HALF_PERIOD = 10000;

  logic refc = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic [14:0] value;
  logic [13:0] step_to, step_from;
  logic busy, done;
  logic [15:0] scaled;
  int passed = 0;
  int failed = 0;
  int seed = 5;

  code_scale scaler (
    .refc(refc), .rst_n(rst_n), .start(start), .value(value), .step_to(step_to), .step_from(step_from),
    .busy(busy), .done(done), .scaled(scaled)
  );

  always #HALF_PERIOD refc = ~refc;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  // run one scaling and return the result and its cycles
  task automatic scale(input int a, input int b, input int c, output int result, output int taken);
    @(negedge refc);
    value = 15'(a);
    step_to = 14'(b);
    step_from = 14'(c);
    start = 1'b1;
    @(negedge refc);
    start = 1'b0;
    taken = 1;
    while (!done && taken < 40) begin
      @(negedge refc);
      taken++;
    end
    result = scaled;
  endtask

  initial begin
    int result, taken, expected;
    rst_n = 1'b0;
    #(3 * HALF_PERIOD);
    rst_n = 1'b1;

    // known ratios, both ways
    scale(1000, 12800, 10240, result, taken);
    check(result == 1250, $sformatf("1000 x 50/40 codes gave %0d", result));
    check(taken <= 17, $sformatf("scaling took %0d cycles", taken));
    scale(1000, 10240, 12800, result, taken);
    check(result == 800, $sformatf("1000 x 40/50 codes gave %0d", result));
    scale(32767, 16383, 8192, result, taken);
    check(result == 65530, $sformatf("full value at a ratio near 2 gave %0d", result));
    scale(0, 12000, 11000, result, taken);
    check(result == 0, $sformatf("zero gave %0d", result));

    // random values against the exact quotient
    for (int trial = 0; trial < 300; trial++) begin
      int a, b, c;
      a = $urandom(seed) % 32768;
      c = 4096 + $urandom(seed) % 12288;
      b = c / 2 + $urandom(seed) % c;
      if (b >= 2 * c || b > 16383)
        b = c;
      scale(a, b, c, result, taken);
      expected = (longint'(a) * b) / c;
      check(result == expected, $sformatf("%0d x %0d / %0d gave %0d, not %0d", a, b, c, result, expected));
    end

    // a step of zero or a ratio of 2 or more leaves the value
    scale(1234, 12000, 0, result, taken);
    check(result == 1234, $sformatf("a zero step gave %0d", result));
    scale(1234, 12000, 6000, result, taken);
    check(result == 1234, $sformatf("a ratio of 2 gave %0d", result));

    $display("tb_code_scale: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
