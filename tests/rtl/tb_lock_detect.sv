// Lock detector testbench

`timescale 1ps/1ps

module tb_lock_detect;

  localparam int HALF_PERIOD = 10000;

  logic refc = 1'b0;
  logic rst_n;
  logic enable = 1'b0;
  logic [4:0] cycles = 5'd0;
  logic locked, lost;
  int passed = 0;
  int failed = 0;

  lock_detect detector (
    .refc(refc), .rst_n(rst_n), .enable(enable), .ratio(4'd12), .cycles(cycles), .locked(locked), .lost(lost)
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

  // feed one read a cycle, then look after the last edge
  task automatic reads(input int value, input int number);
    repeat (number) begin
      @(negedge refc);
      cycles = 5'(value);
    end
    @(posedge refc);
    #1;
  endtask

  initial begin
    rst_n = 1'b0;
    #(3 * HALF_PERIOD);
    rst_n = 1'b1;

    // no lock while disabled
    reads(12, 20);
    check(!locked, "locked while disabled");

    // lock after 16 reads of exactly N, not after 15
    enable = 1'b1;
    reads(12, 15);
    check(!locked, "locked after 15 reads");
    reads(12, 1);
    check(locked, "no lock after 16 reads");

    // one read of N + 1 or N - 1 drops lock and reports the loss once
    reads(13, 1);
    check(!locked && lost, "lock kept on a read of N + 1");
    reads(12, 1);
    check(!lost, "loss reported twice");
    reads(12, 16);
    check(locked, "no lock again after 16 reads");
    reads(11, 1);
    check(!locked && lost, "lock kept on a read of N - 1");

    // a slip inside the count restarts it
    reads(12, 10);
    reads(13, 1);
    reads(12, 15);
    check(!locked, "a slip did not restart the count");
    reads(12, 1);
    check(locked, "no lock 16 reads after the slip");

    // disabling drops lock without a loss
    enable = 1'b0;
    reads(12, 1);
    check(!locked && !lost, "lock or loss while disabled");

    $display("tb_lock_detect: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
