// Alignment testbench

`timescale 1ps/1ps

module tb_align;

  localparam int HALF_PERIOD = 10000;
  localparam logic [5:0] PRESET = 6'd32;
  localparam int DEAD_BAND = 8;
  localparam int MAX_DECISIONS = 1024;

  logic refc = 1'b0;
  logic rst_n;
  logic enable = 1'b0;
  logic lag = 1'b0;
  logic [5:0] dly;
  logic [5:0] dly_narrow;
  logic pattern [MAX_DECISIONS];
  int step_at [$];
  int step_sign [$];
  int passed = 0;
  int failed = 0;

  align #(.PRESET_DLY(PRESET), .DEAD_BAND(DEAD_BAND)) wide (
    .refc(refc), .rst_n(rst_n), .enable(enable), .lag(lag), .dly(dly)
  );

  align #(.PRESET_DLY(PRESET), .DEAD_BAND(3)) narrow (
    .refc(refc), .rst_n(rst_n), .enable(enable), .lag(lag), .dly(dly_narrow)
  );

  always #HALF_PERIOD refc = ~refc;

  `include "check.svh"

  // count exactly the given decisions
  // Enable rises two cycles after the first decision and falls two cycles
  // after the last, so the resampling flops deliver only these decisions.
  task automatic drive(input int length);
    logic [5:0] previous;
    step_at.delete();
    step_sign.delete();
    for (int i = 0; i < length + 2; i++) begin
      @(negedge refc);
      if (i < length)
        lag = pattern[i];
      if (i == 2)
        enable = 1'b1;
      previous = dly;
      @(posedge refc);
      #1;
      if (dly != previous) begin
        step_at.push_back(i - 2);
        step_sign.push_back(int'(dly) - int'(previous));
      end
    end
    @(negedge refc);
    enable = 1'b0;
    @(posedge refc);
    #1;
  endtask

  // fill the pattern with runs of equal decisions
  function automatic int runs(input int first_length, input logic first_value,
                              input int run_length, input int count);
    int length;
    logic value;
    length = 0;
    value = first_value;
    for (int k = 0; k < count; k++) begin
      for (int i = 0; i < ((k == 0) ? first_length : run_length); i++) begin
        pattern[length] = value;
        length++;
      end
      value = ~value;
    end
    return length;
  endfunction

  initial begin
    int length;
    logic [5:0] start;

    $display("tb_align: reset value");
    rst_n = 1'b1;
    #100;
    rst_n = 1'b0;
    #1;
    check(dly === PRESET, "dly equals the preset during reset");

    $display("tb_align: latency after reset");
    @(negedge refc);
    rst_n = 1'b1;
    enable = 1'b1;
    lag = 1'b1;
    for (int edge_count = 1; edge_count <= 26; edge_count++) begin
      @(posedge refc);
      #1;
      check(dly === PRESET + 6'((edge_count >= 10) + (edge_count >= 18) + (edge_count >= 26)),
            $sformatf("dly after edge %0d follows two fill edges and steps of %0d", edge_count, DEAD_BAND));
      check(dly_narrow === PRESET + 6'((edge_count >= 5) ? (edge_count - 5) / 3 + 1 : 0),
            $sformatf("narrow dly after edge %0d steps every 3 decisions", edge_count));
    end
    @(negedge refc);
    enable = 1'b0;
    @(posedge refc);

    $display("tb_align: one step after %0d leading decisions", DEAD_BAND);
    start = dly;
    length = runs(DEAD_BAND, 1'b1, 0, 1);
    drive(length);
    check(step_at.size() == 1 && step_at[0] == DEAD_BAND - 1 && step_sign[0] == 1,
          "lag high steps dly up once, on the last decision");
    check(dly === start + 6'd1, "dly rose by one");

    $display("tb_align: one step after %0d lagging decisions", DEAD_BAND);
    start = dly;
    length = runs(DEAD_BAND, 1'b0, 0, 1);
    drive(length);
    check(step_at.size() == 1 && step_at[0] == DEAD_BAND - 1 && step_sign[0] == -1,
          "lag low steps dly down once, on the last decision");
    check(dly === start - 6'd1, "dly fell by one");

    $display("tb_align: no step inside the dead band");
    length = runs(DEAD_BAND - 1, 1'b1, 0, 1);
    drive(length);
    check(step_at.size() == 0, "seven leading decisions give no step");
    length = runs(DEAD_BAND - 1, 1'b1, 2 * (DEAD_BAND - 1), 4);
    drive(length);
    check(step_at.size() == 0, "swings between +7 and -7 give no step");
    length = runs(1, 1'b1, 1, 200);
    drive(length);
    check(step_at.size() == 0, "alternating decisions give no step");

    $display("tb_align: restart after each step");
    start = dly;
    length = runs(3 * DEAD_BAND, 1'b1, 0, 1);
    drive(length);
    check(step_at.size() == 3, "24 leading decisions give three steps");
    if (step_at.size() == 3)
      check(step_at[0] == 7 && step_at[1] == 15 && step_at[2] == 23, "steps fall on decisions 7, 15 and 23");
    check(dly === start + 6'd3, "dly rose by three");

    $display("tb_align: disabling clears the count");
    start = dly;
    length = runs(DEAD_BAND - 3, 1'b1, 0, 1);
    drive(length);
    drive(length);
    check(step_at.size() == 0 && dly === start, "two separate runs of five give no step");

    $display("tb_align: hold while disabled");
    start = dly;
    for (int i = 0; i < 40; i++) begin
      @(negedge refc);
      lag = i[2];
      @(posedge refc);
      #1;
      check(dly === start, $sformatf("dly holds while disabled, cycle %0d", i));
    end

    $display("tb_align: saturation at both ends");
    length = runs(80 * DEAD_BAND, 1'b1, 0, 1);
    drive(length);
    check(dly === 6'd63, "dly saturates at 63");
    foreach (step_sign[i])
      check(step_sign[i] == 1, "no wrap on the way up");
    length = runs(80 * DEAD_BAND, 1'b0, 0, 1);
    drive(length);
    check(dly === 6'd0, "dly saturates at 0");
    foreach (step_sign[i])
      check(step_sign[i] == -1, "no wrap on the way down");
    check(step_sign.size() == 63, "63 steps from 63 down to 0");

    $display("tb_align: asynchronous reset");
    #(HALF_PERIOD / 3);
    rst_n = 1'b0;
    #1;
    check(dly === PRESET && dly_narrow === PRESET, "dly returns to the preset without a clock edge");

    $display("tb_align: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "tb_align failed");
    $finish(0);
  end

endmodule
