// Lock detector

`timescale 1ps/1ps

module lock_detect #(
  parameter int LOCK_CYCLES = 16,
  parameter int WARM_CYCLES = 2
) (
  input  logic       refc,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       warm,
  input  logic [3:0] ratio,
  input  logic [4:0] cycles,
  output logic       locked,
  output logic       lost,
  output logic       locking,
  output logic       steady
);

  logic [4:0] run;
  logic       exact;
  logic       warm_left;
  logic       enough;
  logic       provisional;

  // judge the read of the cycle that ends at this edge
  // The counter's read changes only half an output period after refs,
  // several ns after the refc edge, and holds until the next, so it is taken
  // here as it stands, a cycle earlier than through the counter's own flop.
  assign exact    = cycles == {1'b0, ratio};
  assign enough   = warm_left ? run >= 5'(WARM_CYCLES - 1) : run >= 5'(LOCK_CYCLES - 1);
  assign locking  = enable && exact && (locked || enough);
  assign steady   = run >= 5'd4;

  // hold a short-count lock as provisional until the full count
  // A slip before LOCK_CYCLES exact reads drops lock without a loss, so the
  // loop keeps tracking and counts the full run again, because a restart
  // that is still being pulled in can pass two exact reads and then slip.
  assign provisional = locked && warm_left && run < 5'(LOCK_CYCLES);

  // count cycles that read exactly N
  // One read of any other count drops lock at once. A slip before the short
  // warm count is reached starts the short count again, because a restart
  // still being pulled in can read a cycle off before it settles, and the
  // full count would then miss the wake's 8 cycles. Only a slip after a
  // short-count lock voids the short count, so lock then waits for 16 reads.
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      run        <= 5'd0;
      locked     <= 1'b0;
      lost       <= 1'b0;
      warm_left  <= 1'b0;
    end else if (!enable) begin
      run        <= 5'd0;
      locked     <= 1'b0;
      lost       <= 1'b0;
      warm_left  <= warm;
    end else begin
      locked     <= locking;
      lost       <= locked && !exact && !provisional;
      if (!exact) begin
        run <= 5'd0;
        if (locked)
          warm_left <= 1'b0;
      end else if (run != 5'd31) begin
        run <= run + 5'd1;
      end
    end
  end

endmodule
