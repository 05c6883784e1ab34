// Lock detector

`timescale 1ps/1ps

module lock_detect #(
  parameter int LOCK_CYCLES = 16
) (
  input  logic       refc,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [3:0] ratio,
  input  logic [4:0] cycles,
  output logic       locked,
  output logic       lost
);

  logic [4:0] run;

  // count cycles that read exactly N
  // One read of any other count drops lock at once.
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      run    <= 5'd0;
      locked <= 1'b0;
      lost   <= 1'b0;
    end else if (!enable) begin
      run    <= 5'd0;
      locked <= 1'b0;
      lost   <= 1'b0;
    end else if (cycles == {1'b0, ratio}) begin
      lost <= 1'b0;
      if (run == 5'(LOCK_CYCLES - 1))
        locked <= 1'b1;
      else
        run <= run + 5'd1;
    end else begin
      lost   <= locked;
      locked <= 1'b0;
      run    <= 5'd0;
    end
  end

endmodule
