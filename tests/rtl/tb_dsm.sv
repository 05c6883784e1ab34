// Delta-sigma testbench

`timescale 1ps/1ps

module tb_dsm;

  localparam int HALF_PERIOD = 10000;
  localparam logic [13:0] PRESET = 14'd5000;
  localparam int WINDOW = 256;

  logic refc = 1'b0;
  logic rst_n;
  logic [13:0] word = PRESET;
  logic [5:0] fine;
  int passed = 0;
  int failed = 0;
  int seed = 17;

  dsm #(.PRESET_WORD(PRESET)) modulator (
    .refc(refc), .rst_n(rst_n), .word(word), .fine(fine)
  );

  always #HALF_PERIOD refc = ~refc;

  `include "check.svh"

  // allowed span of one output for a given word
  function automatic bit in_span(input logic [13:0] value, input logic [5:0] code);
    int whole;
    int low;
    int high;
    whole = value[13:8];
    if (value[7:0] == 8'd0 || whole == 63) begin
      low = whole;
      high = whole;
    end else if (whole == 0 || whole == 62) begin
      low = whole;
      high = whole + 1;
    end else begin
      low = whole - 1;
      high = whole + 2;
    end
    return !$isunknown(code) && code >= low && code <= high;
  endfunction

  // closest average that a 6-bit code can reach
  function automatic int target(input logic [13:0] value);
    return (value[13:8] == 6'd63) ? 63 * 256 : int'(value);
  endfunction

  // apply a word, settle, then sum one window
  task automatic average(input logic [13:0] value, output int levels);
    int sum;
    int error;
    bit bounded;
    bit [63:0] seen;
    @(negedge refc);
    word = value;
    bounded = 1'b1;
    for (int i = 0; i < 40; i++) begin
      @(posedge refc);
      #1;
      bounded &= in_span(value, fine);
    end
    sum = 0;
    seen = '0;
    for (int i = 0; i < WINDOW; i++) begin
      @(posedge refc);
      #1;
      bounded &= in_span(value, fine);
      sum += fine;
      seen[fine] = 1'b1;
    end
    levels = $countones(seen);
    error = sum - target(value);
    $display("tb_dsm: word %0d (%0d + %0d/256) average %0d/256 over %0d codes, %0d/256 from the word",
             value, value[13:8], value[7:0], sum, levels, sum - int'(value));
    check(bounded, $sformatf("word %0d outputs inside their span", value));
    check(error >= -1 && error <= 1,
          $sformatf("word %0d average within 1/256 of %0d/256", value, target(value)));
  endtask

  // apply a word and require a steady code
  task automatic steady(input logic [13:0] value, input int cycles);
    bit constant;
    @(negedge refc);
    word = value;
    constant = 1'b1;
    for (int i = 0; i < cycles; i++) begin
      @(posedge refc);
      #1;
      constant &= (fine === value[13:8]);
    end
    check(constant, $sformatf("word %0d output steady at %0d", value, value[13:8]));
  endtask

  // ramp the word one LSB/256 a cycle and track the running error
  task automatic ramp(input int start, input int stop);
    int direction;
    int value;
    int running;
    int worst;
    bit bounded;
    direction = (stop > start) ? 1 : -1;
    value = start;
    running = 0;
    worst = 0;
    bounded = 1'b1;
    @(negedge refc);
    word = 14'(value);
    while (1) begin
      @(posedge refc);
      #1;
      bounded &= in_span(14'(value), fine);
      running += 256 * fine - target(14'(value));
      if (running > worst) worst = running;
      if (-running > worst) worst = -running;
      if (value == stop) break;
      @(negedge refc);
      value += direction;
      word = 14'(value);
    end
    $display("tb_dsm: ramp %0d to %0d, worst running error %0d/256 LSB cycles", start, stop, worst);
    check(bounded, $sformatf("ramp %0d to %0d outputs inside their span", start, stop));
    check(worst <= 512, $sformatf("ramp %0d to %0d running error bounded 2 LSB cycles", start, stop));
  endtask

  initial begin
    int levels;

    $display("tb_dsm: reset value");
    rst_n = 1'b1;
    #100;
    rst_n = 1'b0;
    #1;
    check(fine === PRESET[13:8], "fine equals the preset's whole part during reset");
    #(3 * HALF_PERIOD);
    @(negedge refc);
    rst_n = 1'b1;

    $display("tb_dsm: averages over %0d cycles", WINDOW);
    average(14'd1, levels);
    average(14'd128, levels);
    average(14'd255, levels);
    average(14'd257, levels);
    average(14'd300, levels);
    average(14'd511, levels);
    average(14'd2049, levels);
    average(14'd8192 + 14'd77, levels);
    check(levels >= 3, "second stage widens the output beyond two codes");
    average(14'd10000, levels);
    average(14'd61 * 14'd256 + 14'd1, levels);
    average(14'd61 * 14'd256 + 14'd255, levels);
    average(14'd62 * 14'd256 + 14'd1, levels);
    average(14'd62 * 14'd256 + 14'd200, levels);
    average(14'd62 * 14'd256 + 14'd255, levels);

    $display("tb_dsm: random words, fixed seed");
    for (int i = 0; i < 12; i++)
      average(14'($urandom(seed) % 16384), levels);

    $display("tb_dsm: clamp at the top code");
    average(14'd63 * 14'd256 + 14'd100, levels);
    average(14'h3fff, levels);

    $display("tb_dsm: steady output at a zero fraction");
    average(14'd10 * 14'd256 + 14'd77, levels);
    steady(14'd10 * 14'd256, 300);
    average(14'd0 + 14'd77, levels);
    steady(14'd0, 300);
    steady(14'd63 * 14'd256, 300);
    average(14'd62 * 14'd256 + 14'd3, levels);
    steady(14'd62 * 14'd256, 300);
    steady(14'd1 * 14'd256, 300);

    $display("tb_dsm: ramps across the whole range");
    ramp(0, 16383);
    ramp(16383, 0);
    ramp(300, 700);

    $display("tb_dsm: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "tb_dsm failed");
    $finish(0);
  end

endmodule
