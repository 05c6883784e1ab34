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
  input  logic       early,
  output logic       locked,
  output logic       lost,
  output logic       locking,
  output logic       steady
);

  logic [4:0] run;
  logic       exact;
  logic       warm_left;
  logic       seen_early;
  logic       seen_late;
  logic       enough;
  logic       balanced;

  // judge the read of the cycle that ends at this edge
  // The counter and the early sampler change only at refs, several ns after
  // the refc edge, and hold until the next refs, so both are taken here as
  // they stand, a cycle earlier than through the counter's own flop.
  assign exact    = cycles == {1'b0, ratio};
  assign balanced = (seen_early || early) && (seen_late || !early);
  assign enough   = warm_left ? (run >= 5'(WARM_CYCLES - 1) && balanced) : run >= 5'(LOCK_CYCLES - 1);
  assign locking  = enable && exact && (locked || enough);
  assign steady   = run >= 5'd4;

  // count cycles that read exactly N
  // One read of any other count drops lock at once. A warm count also needs
  // early balanced, read both ways since the enable: a restart lands late of
  // the lock point, so an early read shows that injection has pulled the
  // edge in. It is allowed only until the first slip after the first exact
  // read, so a restart that slips waits for the full count.
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      run        <= 5'd0;
      locked     <= 1'b0;
      lost       <= 1'b0;
      warm_left  <= 1'b0;
      seen_early <= 1'b0;
      seen_late  <= 1'b0;
    end else if (!enable) begin
      run        <= 5'd0;
      locked     <= 1'b0;
      lost       <= 1'b0;
      warm_left  <= warm;
      seen_early <= 1'b0;
      seen_late  <= 1'b0;
    end else begin
      if (early)
        seen_early <= 1'b1;
      else
        seen_late <= 1'b1;
      locked     <= locking;
      lost       <= locked && !exact;
      if (!exact) begin
        run <= 5'd0;
        if (run != 5'd0)
          warm_left <= 1'b0;
      end else if (run != 5'd31) begin
        run <= run + 5'd1;
      end
    end
  end

endmodule
