// Reset synchroniser

`timescale 1ps/1ps

module reset_sync (
  input  logic refc,
  input  logic rst_n,
  output logic rst_sync_n
);

  logic meta;

  // assert at once, release on the second edge
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      meta       <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      meta       <= 1'b1;
      rst_sync_n <= meta;
    end
  end

endmodule
