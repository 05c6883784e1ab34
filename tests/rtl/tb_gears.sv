// Acquisition gear testbench

`timescale 1ps/1ps

module tb_gears;

  localparam int HALF_PERIOD = 10000;
  localparam int GEAR_CYCLES = 12;
  localparam int DWELL = 16;

  logic refc = 1'b0;
  logic rst_n;
  int passed = 0;
  int failed = 0;

  logic ftl_load = 1'b0;
  logic early = 1'b0;
  logic [13:0] word;
  logic [3:0] gear;
  logic balanced, mixed, crossed;
  logic slip_fast = 1'b0;

  logic align_load = 1'b0;
  logic lag = 1'b0;
  logic [4:0] dly;
  logic tracking, stopped;
  logic hold = 1'b0;

  ftl_gear #(.GEAR_CYCLES(GEAR_CYCLES)) frequency_loop (
    .refc(refc), .rst_n(rst_n), .enable(1'b1), .load(ftl_load), .load_word(14'd8192), .load_gear(4'd4),
    .early(early), .slip_slow(1'b0), .slip_fast(slip_fast), .word(word), .gear(gear), .balanced(balanced),
    .mixed(mixed), .crossed(crossed)
  );

  align_gear #(.DWELL(DWELL)) alignment (
    .refc(refc), .rst_n(rst_n), .enable(1'b1), .load(align_load), .load_dly(5'd16), .acquire(1'b1),
    .load_gear(2'd2), .lag(lag), .hold(hold), .dly(dly), .tracking(tracking), .stopped(stopped)
  );

  always #HALF_PERIOD refc = ~refc;

  `include "check.svh"

  // load the FTL, then give one early decision a cycle from the pattern
  // The first three decisions after the load are masked, and an f is a
  // late decision with a fast slip on the counter.
  int drops [$];
  logic [3:0] gear_before;
  logic [13:0] words [$];
  task automatic run_ftl(input string pattern);
    ftl_load = 1'b1;
    @(negedge refc);
    ftl_load = 1'b0;
    drops.delete();
    words.delete();
    for (int i = 0; i < pattern.len() + 3; i++) begin
      if (i < pattern.len()) begin
        early     = pattern[i] == "1";
        slip_fast = pattern[i] == "f";
      end else begin
        slip_fast = 1'b0;
      end
      gear_before = gear;
      @(negedge refc);
      words.push_back(word);
      if (gear != gear_before)
        drops.push_back(i);
    end
  endtask

  function automatic string repeated(input string text, input int count);
    string result;
    result = "";
    for (int i = 0; i < count; i++)
      result = {result, text};
    return result;
  endfunction

  // load the alignment and hold lag for a number of cycles
  task automatic run_align(input logic level, input int number, output int tracked);
    align_load = 1'b1;
    @(negedge refc);
    align_load = 1'b0;
    lag = level;
    tracked = -1;
    for (int i = 0; i < number; i++) begin
      @(negedge refc);
      if (tracking && tracked < 0)
        tracked = i;
    end
  endtask

  initial begin
    int tracked;
    rst_n = 1'b0;
    repeat (2) @(negedge refc);
    rst_n = 1'b1;
    @(negedge refc);

    // a reversal in the masked decisions leaves the slewing gear
    $display("ftl gear: masked reversal, then 80 decisions one way");
    run_ftl({"011", repeated("1", 80)});
    check(gear == 4'd4 && drops.size() == 0, $sformatf("gear %0d after a masked reversal and one-way decisions", gear));

    // a dwell without a reversal keeps its gear
    $display("ftl gear: one reversal, then 60 decisions one way");
    run_ftl({"111", repeated("1", 10), repeated("0", 60)});
    check(gear == 4'd3 && drops.size() == 1, $sformatf("gear %0d after %0d drops on one reversal", gear, drops.size()));

    // a reversal in every dwell drops a gear at each dwell's end
    $display("ftl gear: alternating decisions");
    run_ftl({"111", repeated("01", 40)});
    check(gear == 4'd0 && drops.size() == 4, $sformatf("gear %0d after %0d drops on alternating decisions", gear,
                                                      drops.size()));
    if (drops.size() == 4)
      check(drops[1] - drops[0] == GEAR_CYCLES && drops[3] - drops[2] == GEAR_CYCLES,
            $sformatf("drops %0d cycles apart, not %0d", drops[1] - drops[0], GEAR_CYCLES));

    // a slip's wrong-side decisions neither step the word nor count
    $display("ftl gear: a fast slip, six late decisions, then early again");
    run_ftl({"111", repeated("1", 10), "f", repeated("0", 6), repeated("1", 20)});
    check(gear == 4'd4 && drops.size() == 0 && !crossed,
          $sformatf("gear %0d, crossed %0d after %0d drops around a slip", gear, crossed, drops.size()));
    check(words[22] == words[16], $sformatf("word moved from %0d to %0d on the slip's late decisions", words[16],
                                            words[22]));

    // a reversal after the slip's ride counts
    $display("ftl gear: a fast slip, then a true reversal");
    run_ftl({"111", repeated("1", 10), "f", repeated("0", 6), repeated("1", 8), repeated("0", 40)});
    check(crossed && gear == 4'd3 && drops.size() == 1,
          $sformatf("gear %0d, crossed %0d after %0d drops on a reversal past a slip", gear, crossed, drops.size()));

    // hold keeps an acquisition at its start
    $display("align gear: lag high from trim 16, held");
    hold = 1'b1;
    run_align(1'b1, 4 * DWELL, tracked);
    check(dly == 5'd16 && !tracking, $sformatf("trim %0d, tracking %0d while held", dly, tracking));
    hold = 1'b0;

    // a target past the top of the trim ends on the end stop
    $display("align gear: lag high from trim 16");
    run_align(1'b1, 12 * DWELL, tracked);
    check(tracking && tracked >= 0 && dly == 5'd31 && stopped,
          $sformatf("tracking %0d after %0d cycles, trim %0d, stopped %0d with lag high", tracking, tracked, dly,
                    stopped));
    repeat (40) @(negedge refc);
    check(dly == 5'd31 && stopped, $sformatf("trim %0d, stopped %0d, tracking on the top end", dly, stopped));

    // the trim leaving the end clears the stop
    lag = 1'b0;
    repeat (12) @(negedge refc);
    check(dly == 5'd30 && !stopped, $sformatf("trim %0d, stopped %0d after lag fell", dly, stopped));

    // a target past the bottom of the trim ends on the end stop
    $display("align gear: lag low from trim 16");
    run_align(1'b0, 12 * DWELL, tracked);
    check(tracking && tracked >= 0 && dly == 5'd0 && stopped,
          $sformatf("tracking %0d after %0d cycles, trim %0d, stopped %0d with lag low", tracking, tracked, dly,
                    stopped));

    // an in-range target reverses and leaves no stop
    $display("align gear: lag alternating by dwell");
    align_load = 1'b1;
    @(negedge refc);
    align_load = 1'b0;
    for (int i = 0; i < 12 * DWELL; i++) begin
      lag = (i / DWELL) % 2 == 0;
      @(negedge refc);
    end
    check(tracking && !stopped && dly != 5'd0 && dly != 5'd31,
          $sformatf("tracking %0d, trim %0d, stopped %0d with lag alternating", tracking, dly, stopped));

    $display("tb_gears: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
