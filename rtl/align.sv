// Alignment integrator

`timescale 1ps/1ps

module align #(
  parameter logic [5:0] PRESET_DLY = 6'd32,
  parameter int         DEAD_BAND  = 8
) (
  input  logic       refc,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       lag,
  output logic [5:0] dly
);

  localparam int WIDTH = $clog2(DEAD_BAND + 1) + 1;
  localparam logic signed [WIDTH-1:0] ONE = 1;

  logic lag_meta;
  logic lag_sync;
  logic [1:0] filled;
  logic signed [WIDTH-1:0] tally;
  logic signed [WIDTH-1:0] tally_next;

  // resample lag
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      lag_meta <= 1'b0;
      lag_sync <= 1'b0;
      filled   <= 2'b00;
    end else begin
      lag_meta <= lag;
      lag_sync <= lag_meta;
      filled   <= {filled[0], 1'b1};
    end
  end

  // count lag decisions
  assign tally_next = lag_sync ? tally + ONE : tally - ONE;

  // step dly at the dead band edge
  // Disabling the loop clears the count, so decisions made before a freeze
  // never add to those made after it.
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      tally <= '0;
      dly   <= PRESET_DLY;
    end else if (!enable) begin
      tally <= '0;
    end else if (filled[1]) begin
      if (tally_next == DEAD_BAND) begin
        tally <= '0;
        if (dly != 6'd63)
          dly <= dly + 6'd1;
      end else if (tally_next == -DEAD_BAND) begin
        tally <= '0;
        if (dly != 6'd0)
          dly <= dly - 6'd1;
      end else begin
        tally <= tally_next;
      end
    end
  end

endmodule
