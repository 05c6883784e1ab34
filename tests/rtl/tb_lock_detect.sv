// Lock detector testbench

`timescale 1ps/1ps

module tb_lock_detect;

  localparam int HALF_PERIOD = 10000;

  logic refc = 1'b0;
  logic rst_n;
  logic enable = 1'b0;
  logic warm = 1'b0;
  logic [4:0] cycles = 5'd0;
  logic locked, lost, locking, steady;
  int passed = 0;
  int failed = 0;

  lock_detect detector (
    .refc(refc), .rst_n(rst_n), .enable(enable), .warm(warm), .ratio(4'd12), .cycles(cycles),
    .locked(locked), .lost(lost), .locking(locking), .steady(steady)
  );

  always #HALF_PERIOD refc = ~refc;

  `include "check.svh"

  // feed one read a cycle, then look after the last edge
  // locking must announce, before each edge, what locked becomes at it.
  task automatic reads(input int value, input int number);
    logic announced;
    repeat (number) begin
      @(negedge refc);
      cycles = 5'(value);
      #1;
      announced = locking;
      @(posedge refc);
      #1;
      if (locked !== announced) begin
        failed++;
        $display("FAIL: locking %b before the edge, locked %b after it", announced, locked);
      end
    end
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

    // steady after four exact reads
    enable = 1'b1;
    reads(11, 1);
    reads(12, 3);
    check(!steady, "steady after three reads");
    reads(12, 1);
    check(steady, "not steady after four reads");
    enable = 1'b0;
    reads(12, 1);

    // warm: two exact reads, the partial first read aside
    warm = 1'b1;
    reads(0, 1);
    enable = 1'b1;
    reads(1, 1);
    reads(12, 1);
    check(!locked, "warm lock after one exact read");
    reads(12, 1);
    check(locked, "no warm lock after two exact reads");
    enable = 1'b0;
    reads(0, 1);

    // a slip within sixteen reads of a warm lock drops it without a loss
    enable = 1'b1;
    reads(1, 1);
    reads(12, 15);
    check(locked, "no warm lock before the slip");
    reads(13, 1);
    check(!locked && !lost, "a slip after a warm lock reported a loss or kept lock");
    reads(12, 2);
    check(!locked, "warm lock again after a slip");
    reads(12, 13);
    check(!locked, "lock before sixteen reads after a warm lock slipped");
    reads(12, 1);
    check(locked, "no lock sixteen reads after a warm lock slipped");
    enable = 1'b0;
    reads(0, 1);

    // a slip after sixteen reads of a warm lock is a loss
    enable = 1'b1;
    reads(1, 1);
    reads(12, 16);
    reads(13, 1);
    check(!locked && lost, "no loss on a slip sixteen reads after a warm lock");
    enable = 1'b0;
    reads(0, 1);

    // a slip during the warm count starts the warm count again
    enable = 1'b1;
    reads(1, 1);
    reads(12, 1);
    reads(13, 1);
    check(!locked && !lost, "lock or loss on a slip during the warm count");
    reads(12, 1);
    check(!locked, "warm lock one exact read after a slip");
    reads(12, 1);
    check(locked, "no warm lock two exact reads after a slip during the warm count");
    enable = 1'b0;
    reads(0, 1);

    // as often as it slips, each slip before two exact reads in a row
    enable = 1'b1;
    reads(1, 1);
    repeat (5) begin
      reads(12, 1);
      reads(11, 1);
    end
    check(!locked && !lost, "lock or loss with every other read slipped");
    reads(12, 2);
    check(locked, "no warm lock two exact reads after repeated slips");

    // and the lock it gives is provisional like the first
    reads(13, 1);
    check(!locked && !lost, "a slip after a retried warm lock reported a loss or kept lock");
    reads(12, 15);
    check(!locked, "lock before sixteen reads after a retried warm lock slipped");
    reads(12, 1);
    check(locked, "no lock sixteen reads after a retried warm lock slipped");
    warm = 1'b0;
    enable = 1'b0;
    reads(0, 1);

    // cold, still sixteen reads, and sixteen again after a slip
    enable = 1'b1;
    reads(12, 15);
    check(!locked, "cold lock before sixteen reads");
    reads(12, 1);
    check(locked, "no cold lock after sixteen reads");
    enable = 1'b0;
    reads(0, 1);
    enable = 1'b1;
    reads(12, 3);
    reads(13, 1);
    reads(12, 15);
    check(!locked, "cold lock before sixteen reads after a slip");
    reads(12, 1);
    check(locked, "no cold lock sixteen reads after a slip");

    $display("tb_lock_detect: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
