// Standby request and refresh timer

`timescale 1ps/1ps

module standby_ctrl #(
  parameter int REFRESH_CYCLES = 50000
) (
  input  logic refc,
  input  logic rst_n,
  input  logic standby,
  input  logic parked,
  output logic request,
  output logic refresh_due
);

  localparam int TIMER_BITS = $clog2(REFRESH_CYCLES + 1);

  logic meta;
  logic [TIMER_BITS-1:0] timer;

  // resample the request
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      meta    <= 1'b0;
      request <= 1'b0;
    end else begin
      meta    <= standby;
      request <= meta;
    end
  end

  // time the refresh while the ring is parked
  // 1 degree C a ms moves the ring about 0.05 % a ms, a third of a fine code,
  // so one refresh a ms keeps the drift at wake well inside the hold range.
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      timer       <= '0;
      refresh_due <= 1'b0;
    end else if (!parked) begin
      timer       <= '0;
      refresh_due <= 1'b0;
    end else if (timer == TIMER_BITS'(REFRESH_CYCLES - 1)) begin
      timer       <= '0;
      refresh_due <= 1'b1;
    end else begin
      timer       <= timer + 1'b1;
      refresh_due <= 1'b0;
    end
  end

endmodule
