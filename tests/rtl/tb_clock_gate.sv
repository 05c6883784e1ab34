// Clock gate model testbench

`timescale 1ps/1ps

module tb_clock_gate;

  localparam int HALF_PERIOD = 10000;

  logic clk = 1'b0;
  logic gate = 1'b0;
  logic gclk;
  int passed = 0;
  int failed = 0;
  int rises = 0;
  int falls = 0;
  time last_rise = 0;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk), .GATE(gate), .GCLK(gclk));

  always #HALF_PERIOD clk = ~clk;

  // every gated pulse is a whole clock pulse
  always @(posedge gclk) begin
    rises++;
    last_rise = $time;
    if (!clk) begin
      failed++;
      $display("FAIL: gclk rose with clk low at %0t", $time);
    end
  end

  always @(negedge gclk) begin
    falls++;
    if ($time - last_rise != HALF_PERIOD) begin
      failed++;
      $display("FAIL: a gclk pulse of %0t ps", $time - last_rise);
    end
  end

  `include "check.svh"

  initial begin
    // closed: no edges
    repeat (4) @(posedge clk);
    check(rises == 0, "gclk ran with the gate low");

    // opened while clk is low: every edge passes from the next one
    @(negedge clk);
    #1000 gate = 1'b1;
    repeat (5) @(posedge clk);
    #1;
    check(rises == 5, $sformatf("%0d edges of 5 with the gate high", rises));

    // closed while clk is high: the pulse under way is kept, the next is stopped
    #1000 gate = 1'b0;
    @(negedge clk);
    #1;
    check(falls == 5, "the pulse under way was cut");
    repeat (3) @(posedge clk);
    #1;
    check(rises == 5, "an edge passed after the gate closed");

    // a gate pulse that rises and falls while clk is high never reaches gclk
    #1000 gate = 1'b1;
    #1000 gate = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    check(rises == 5, "a gate pulse within the high phase passed an edge");

    $display("tb_clock_gate: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
