// FTL testbench

`timescale 1ps/1ps

module tb_ftl;

  localparam int HALF_PERIOD = 10000;
  localparam logic [13:0] PRESET = 14'd8192;

  logic refc = 1'b0;
  logic rst_n;
  logic enable = 1'b0;
  logic early = 1'b0;
  logic early_bottom = 1'b1;
  logic early_top = 1'b0;
  logic [13:0] word;
  logic [13:0] word_bottom;
  logic [13:0] word_top;
  logic [13:0] previous;
  int passed = 0;
  int failed = 0;

  ftl #(.PRESET_WORD(PRESET)) middle (
    .refc(refc), .rst_n(rst_n), .enable(enable), .early(early), .word(word)
  );

  ftl #(.PRESET_WORD(14'd3)) bottom (
    .refc(refc), .rst_n(rst_n), .enable(enable), .early(early_bottom), .word(word_bottom)
  );

  ftl #(.PRESET_WORD(14'd16380)) top (
    .refc(refc), .rst_n(rst_n), .enable(enable), .early(early_top), .word(word_top)
  );

  always #HALF_PERIOD refc = ~refc;

  `include "check.svh"

  task automatic tick();
    @(posedge refc);
    #1;
  endtask

  initial begin
    $display("tb_ftl: reset value");
    rst_n = 1'b1;
    #100;
    rst_n = 1'b0;
    #1;
    check(word === PRESET, "word equals the preset during reset");
    check(word_bottom === 14'd3 && word_top === 14'd16380, "saturation instances hold their presets");

    $display("tb_ftl: synchroniser fill after reset");
    @(negedge refc);
    rst_n = 1'b1;
    enable = 1'b1;
    early = 1'b0;
    tick();
    check(word === PRESET, "no step on the first edge after reset");
    tick();
    check(word === PRESET, "no step on the second edge after reset");
    tick();
    check(word === PRESET + 14'd1, "first step on the third edge after reset");

    $display("tb_ftl: step up by one LSB/256 a cycle while early is low");
    for (int i = 0; i < 20; i++) begin
      previous = word;
      tick();
      check(word === previous + 14'd1, $sformatf("up step %0d is +1", i));
    end

    $display("tb_ftl: two-flop latency from early to the word");
    @(negedge refc);
    early = 1'b1;
    previous = word;
    tick();
    check(word === previous + 14'd1, "edge 1 after early rises still steps up");
    tick();
    check(word === previous + 14'd2, "edge 2 after early rises still steps up");
    tick();
    check(word === previous + 14'd1, "edge 3 after early rises steps down");

    $display("tb_ftl: step down by one LSB/256 a cycle while early is high");
    for (int i = 0; i < 20; i++) begin
      previous = word;
      tick();
      check(word === previous - 14'd1, $sformatf("down step %0d is -1", i));
    end

    $display("tb_ftl: hold while disabled");
    @(negedge refc);
    enable = 1'b0;
    previous = word;
    for (int i = 0; i < 12; i++) begin
      @(negedge refc);
      early = i[0];
      tick();
      check(word === previous, $sformatf("word holds while disabled, cycle %0d", i));
    end

    $display("tb_ftl: resume from the resampled early");
    @(negedge refc);
    early = 1'b0;
    enable = 1'b1;
    previous = word;
    tick();
    check(word === previous + 14'd1, "first enabled step uses early from two edges before");
    tick();
    check(word === previous, "second enabled step uses the last early seen while disabled");
    tick();
    check(word === previous + 14'd1, "third enabled step uses early from the enabling edge");

    $display("tb_ftl: saturation at both ends");
    for (int i = 0; i < 8; i++) tick();
    check(word_bottom === 14'd0, "bottom instance reaches 0");
    check(word_top === 14'h3fff, "top instance reaches 63 + 255/256");
    for (int i = 0; i < 10; i++) begin
      tick();
      check(word_bottom === 14'd0, $sformatf("word holds at 0, cycle %0d", i));
      check(word_top === 14'h3fff, $sformatf("word holds at full scale, cycle %0d", i));
    end

    $display("tb_ftl: leave saturation");
    @(negedge refc);
    early_bottom = 1'b0;
    early_top = 1'b1;
    tick();
    tick();
    check(word_bottom === 14'd0 && word_top === 14'h3fff, "ends hold during the latency");
    tick();
    check(word_bottom === 14'd1, "bottom instance steps up from 0");
    check(word_top === 14'h3ffe, "top instance steps down from full scale");

    $display("tb_ftl: asynchronous reset");
    #(HALF_PERIOD / 3);
    rst_n = 1'b0;
    #1;
    check(word === PRESET, "word returns to the preset without a clock edge");
    #(4 * HALF_PERIOD);
    rst_n = 1'b1;

    $display("tb_ftl: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "tb_ftl failed");
    $finish(0);
  end

endmodule
