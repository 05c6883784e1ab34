// Alignment integrator with acquisition gear

`timescale 1ps/1ps

module align_gear #(
  parameter logic [5:0] PRESET_DLY = 6'd32,
  parameter int         DEAD_BAND  = 8,
  parameter int         DWELL      = 16
) (
  input  logic       refc,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       load,
  input  logic [5:0] load_dly,
  input  logic       acquire,
  input  logic [1:0] load_gear,
  input  logic       lag,
  input  logic       hold,
  output logic [5:0] dly,
  output logic       tracking,
  output logic       stopped
);

  localparam int WIDTH = $clog2(DEAD_BAND + 1) + 1;
  localparam logic signed [WIDTH-1:0] ONE = 1;
  localparam int DWELL_BITS = $clog2(DWELL);

  logic lag_meta;
  logic lag_sync;
  logic [1:0] filled;
  logic signed [WIDTH-1:0] tally;
  logic signed [WIDTH-1:0] tally_next;

  logic [1:0] gear;
  logic [DWELL_BITS-1:0] dwell;
  logic [DWELL_BITS:0] votes;
  logic last_up;
  logic have_last;
  logic up;
  logic end_stop;
  logic [5:0] step;
  logic [6:0] raised;

  // resample lag
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      lag_meta <= 1'b0;
      lag_sync <= 1'b0;
      filled   <= 2'b00;
    end else begin
      lag_meta <= lag;
      lag_sync <= lag_meta;
      if (load || !enable)
        filled <= 2'b00;
      else
        filled <= {filled[0], 1'b1};
    end
  end

  assign tally_next = lag_sync ? tally + ONE : tally - ONE;
  assign step       = 6'd1 << gear;
  assign up         = votes > DWELL_BITS'(DWELL / 4) || (votes == DWELL_BITS'(DWELL / 4) && lag_sync);
  assign raised     = {1'b0, dly} + {1'b0, step};
  assign end_stop   = up ? dly == 6'd63 : dly == 6'd0;

  // acquire by halving steps, then track with a dead band
  // In acquisition the last half of each dwell votes, because the locked
  // edge takes several reference cycles to follow a trim step that moves
  // refx later: injection only advances edges, so the edge waits for the
  // slow ring's own drift. A vote past an end of the trim counts as a
  // reversal, so a target out of range still ends in tracking, and stopped
  // stays high until the trim next moves. hold keeps an acquisition at the
  // start of its first dwell.
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      dly       <= PRESET_DLY;
      tracking  <= 1'b1;
      tally     <= '0;
      gear      <= 2'd0;
      dwell     <= '0;
      votes     <= '0;
      last_up   <= 1'b0;
      have_last <= 1'b0;
      stopped   <= 1'b0;
    end else if (load) begin
      dly       <= load_dly;
      tracking  <= !acquire;
      tally     <= '0;
      gear      <= load_gear;
      dwell     <= '0;
      votes     <= '0;
      have_last <= 1'b0;
      stopped   <= 1'b0;
    end else if (!enable) begin
      tally <= '0;
      dwell <= '0;
      votes <= '0;
    end else if (filled[1]) begin
      if (tracking) begin
        if (tally_next == DEAD_BAND) begin
          tally   <= '0;
          stopped <= dly == 6'd63;
          if (dly != 6'd63)
            dly <= dly + 6'd1;
        end else if (tally_next == -DEAD_BAND) begin
          tally   <= '0;
          stopped <= dly == 6'd0;
          if (dly != 6'd0)
            dly <= dly - 6'd1;
        end else begin
          tally <= tally_next;
        end
      end else if (hold) begin
        dwell <= '0;
        votes <= '0;
      end else begin
        dwell <= dwell + 1'b1;
        if (dwell >= DWELL_BITS'(DWELL / 2) && lag_sync)
          votes <= votes + 1'b1;
        if (dwell == DWELL_BITS'(DWELL - 1)) begin
          votes     <= '0;
          last_up   <= up;
          have_last <= 1'b1;
          stopped   <= end_stop;
          if ((have_last && up != last_up) || end_stop) begin
            if (gear == 2'd0)
              tracking <= 1'b1;
            else
              gear <= gear - 2'd1;
          end
          if (up)
            dly <= raised[6] ? 6'd63 : raised[5:0];
          else
            dly <= (dly > step) ? dly - step : 6'd0;
        end
      end
    end
  end

endmodule
